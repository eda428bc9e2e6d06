"""Writes the model's synthetic parameter sets (tests/cases/*.params).

The sets span the spread of Eclap's corners as the blocks' header comments give it
(analog/ring.sp, prechg.sp, pfd.sp, dzc.sp, pump2.sp, lpf.sp; schematic figures of
benches vco, bias, aid, window and pacpump). They are typed-in estimates for testing
the logic and the model, not block-bench results; the model bench writes the real
sets from block simulations at each corner.

    python3 tests/cases/make_cases.py      # rewrites the .params files beside it

What each set takes from where:
  filter    analog/lpf.sp's element values (model/loop_gain.py, read_filter), R and C
            scaled by the corner's rscale and cscale (1.15 at ss, 0.85 at ff).
  G_t       by code, the loop's own T_d: bench pacpump's gt_na_ps_gK (bench T_d
            1.04 ns) as analog/lpf.sp's header gives them, interpolated over the codes
            by model/loop_gain.py's gain_by_code, scaled by T_d / 1.04 ns. tt:
            loop_gain.GT_TT_NA_PS (`signoff sim signoff/eclap.toml pacpump --corner
            tt`); ff: GT_FF_NA_PS below (pacpump --corner ff); ss: codes 0, 16 and 31
            of a run stopped by its time-out (pacpump --corner ss, PRELIMINARY), the
            other codes from tt's shape (their ratio to tt interpolated over the PAC
            current between the measured codes, each half of the code range apart).
  T_d, tau  bench window (td_ratio; the pulse centre after refd): 1.026 / 1.180 /
            0.949 ns and 0.742 / 0.853 / 0.684 ns at tt / ss / ff (analog/lpf.sp's
            header).
  ring      synthetic bands (bands_k), nine points over 0.20 to 0.50 V, S-shaped (BEND);
            each band's local slope at the middle of the control window follows K_VCO, linear in frequency between the values at
            5.0 and 7.0 GHz: tt 3.9 to 5.3, ss 2.8 to 4.2, ff 4.4 to 6.1 GHz/V (bench
            vco's local slopes at the lock point, analog/lpf.sp's header); the sets
            low_kvco and high_kvco take ss's and ff's slopes with tt's gain, so that the
            sets span 2.8 to 6.1 GHz/V and the corners' G_t x T_d x R1 spread
            (spread() prints it: 0.66 to 0.80 at ff and 1.07 to 1.34 at ss of tt's
            over codes 0, 16 and 31).
  precharge the levels of analog/prechg.sp's header (bench bias) at each corner, and
            the gain trim's current steps at code 7 there (prechg_step_up_v,
            prechg_step_dn_v).
  APD, PFD  the first APD (apd_outside_up 1: +q_sat_c for a ring edge outside the
            capture on either side) and the first aid PFD (pfd_rst_s 45 ps, pfd_offset_s 0
            at tt), written out so that the sets keep their meaning when the model's
            defaults follow today's blocks; repaired_apd takes the APD whose output
            outside the capture has the error's sign (apd_outside_up 0).
"""

import math
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT / "model"))

import loop_gain as lg  # noqa: E402

VCTL = [0.20 + 0.0375 * k for k in range(9)]
# The curves' bend: the slope falls to 1 - BEND / 4 of its middle value at either end
# of the window (a tuning curve's S shape; with it K_local / K_chord between the trim's
# precharge levels is about 1.06 near the middle, as bench vco's curves at tt give).
BEND = 1.0
PRE_TT = [0.201, 0.221, 0.241, 0.261, 0.281, 0.301, 0.321, 0.341,
          0.361, 0.381, 0.401, 0.421, 0.441, 0.461, 0.481, 0.501]
PRE_SS = [0.191, 0.210, 0.229, 0.247, 0.266, 0.285, 0.304, 0.322,
          0.341, 0.360, 0.379, 0.397, 0.416, 0.435, 0.454, 0.472]
PRE_FF = [0.211, 0.232, 0.253, 0.274, 0.295, 0.317, 0.338, 0.359,
          0.380, 0.401, 0.422, 0.444, 0.465, 0.486, 0.507, 0.528]
# the gain trim's current steps up and down at code 7 (analog/prechg.sp's header, bench
# bias's prechg_ts_up_mv and prechg_ts_dn_mv at each corner, runs
# build/signoff/trim30_bias2_tt, _ss, _ff)
STEP_UP_V = {"tt": 0.06064, "ss": 0.07074, "ff": 0.04999}
STEP_DN_V = {"tt": 0.06355, "ss": 0.07966, "ff": 0.05071}

# bench pacpump's gt_na_ps_gK (nA/ps at its T_d of 1.04 ns), analog/lpf.sp's header
GT_FF_NA_PS = {0: 2.625, 8: 4.853, 12: 6.105, 15: 7.061, 16: 7.035, 20: 9.385, 24: 11.467,
               31: 14.331}
GT_SS_NA_PS = {0: 3.153, 16: 7.396, 31: 11.471}       # preliminary (a run stopped by its time-out)
# bench window's T_d and pulse centre after refd (s)
TIMING = {"tt": (1.026e-9, 0.742e-9), "ss": (1.180e-9, 0.853e-9), "ff": (0.949e-9, 0.684e-9)}
SCALE = {"tt": 1.0, "ss": 1.15, "ff": 0.85}            # rscale = cscale
KVCO = {"tt": (3.9e9, 5.3e9), "ss": (2.8e9, 4.2e9), "ff": (4.4e9, 6.1e9)}   # at 5.0 and 7.0 GHz


def gains_na_ps(corner):
    """G_t of the 32 codes (nA/ps at bench pacpump's T_d) at a corner."""
    if corner == "tt":
        return lg.gain_by_code(lg.GT_TT_NA_PS)
    if corner == "ff":
        return lg.gain_by_code(GT_FF_NA_PS)
    if corner == "ss":
        tt = lg.gain_by_code(lg.GT_TT_NA_PS)
        out = []
        for lo, hi in ((0, 16), (16, 31)):
            ends = [math.log(lg.pac_units(c)) for c in (lo, hi)]
            ratios = [math.log(GT_SS_NA_PS[c] / tt[c]) for c in (lo, hi)]
            codes = range(0, 16) if lo == 0 else range(16, 32)
            for c in codes:
                r = np.interp(math.log(lg.pac_units(c)), ends, ratios)
                out.append(tt[c] * math.exp(r))
        return out
    raise ValueError(corner)


def loop_gt(corner, factor=1.0):
    """G_t (A/s) of the 32 codes with the corner's own T_d."""
    td = TIMING[corner][0]
    return [g * 1e3 * td / lg.TD_PACPUMP * factor for g in gains_na_ps(corner)]


def kvco_at(f, k5, k7):
    return k5 + (k7 - k5) * (f - 5.0e9) / 2.0e9


def shape(u):
    """The curves' shape over the window (u = 0 to 1): slope 1 - BEND (u - 0.5)^2, 1 at the middle."""
    return u - BEND * ((u - 0.5) ** 3 + 0.125) / 3


def bands_k(f_bottom0, step, k5, k7):
    """f[b][k]: band b's bottom frequency f_bottom0 x step^b and a span over the window
    that gives the local slope K_VCO(f) at the window's middle (0.35 V), K_VCO linear in
    frequency from k5 at 5.0 GHz to k7 at 7.0 GHz; the slope falls off to both ends."""
    table = []
    width = VCTL[-1] - VCTL[0]
    for b in range(16):
        f0 = f_bottom0 * step ** b
        span = 0.2
        for _ in range(50):
            f_mid = f0 * (1 + span * shape(0.5))
            span = kvco_at(f_mid, k5, k7) * width / f0       # slope at u = 0.5: f0 span / width
        table.append([f0 * (1 + span * shape((v - VCTL[0]) / width)) for v in VCTL])
    return table


def filter_values(scale):
    f = lg.read_filter(cwire=0.0, c_icp=0.0, c_vctl=0.0)
    return [("r1_ohm", f.r1 * scale), ("c1_f", f.c1 * scale), ("c2_f", f.c2 * scale),
            ("r2_ohm", f.r2 * scale), ("c3_f", f.c3 * scale)]


def write(name, about, ring, gt, pre, corner, extra):
    td, tau = TIMING[corner]
    lines = [f"# {name}: {about}",
             "# Synthetic set written by tests/cases/make_cases.py from the blocks' header",
             "# figures (schematic), for the logic's bench; not a block-bench result.",
             f"ring_points {len(VCTL)}"]
    lines += [f"ring_vctl_v_{k} {v:.5f}" for k, v in enumerate(VCTL)]
    for b, row in enumerate(ring):
        lines += [f"ring_f_hz_{b}_{k} {f:.6e}" for k, f in enumerate(row)]
    lines += ["vctl_min_v 0.20", "vctl_max_v 0.50"]
    lines += [f"gt_a_per_s_{c} {g:.6e}" for c, g in enumerate(gt)]
    lines += [f"prechg_v_{p} {v:.4f}" for p, v in enumerate(pre)]
    lines += [f"prechg_step_up_v {STEP_UP_V[corner]:.5f}", f"prechg_step_dn_v {STEP_DN_V[corner]:.5f}"]
    lines += [f"{k} {v:.6e}" for k, v in filter_values(SCALE[corner])]
    lines += [f"td_s {td:.4e}", f"pump_delay_s {tau:.4e}"]
    lines += [f"{k} {v}" for k, v in extra.items()]
    (HERE / f"{name}.params").write_text("\n".join(lines) + "\n")


def spread():
    """G_t x T_d x R1 at ss and ff against tt, codes 0, 16, 31 (T_d is in the loop's G_t)."""
    tt = loop_gt("tt")
    out = {}
    for corner in ("ss", "ff"):
        g = loop_gt(corner)
        out[corner] = [g[c] * SCALE[corner] / tt[c] for c in (0, 16, 31)]
    return out


TT = {"q_sat_c": "1.5e-15", "capture_early_s": "-40e-12", "capture_late_s": "32e-12",
      "window_early_s": "-45e-12", "window_late_s": "48e-12",
      "dead_zone_s": "78e-12", "aid_i_a": "18e-6",
      "div_delay_s": "63.5e-12", "prechg_r_ohm": "6.0e3", "apd_outside_up": "1",
      "pfd_offset_s": "0", "pfd_rst_s": "45e-12"}
SS = dict(TT, capture_early_s="-48e-12", capture_late_s="40e-12", window_early_s="-55e-12",
          window_late_s="58e-12", dead_zone_s="95e-12", aid_i_a="17e-6", div_delay_s="89.5e-12",
          prechg_r_ohm="7.5e3", pfd_offset_s="-2.3e-12")
FF = dict(TT, capture_early_s="-36e-12", capture_late_s="29e-12", window_early_s="-40e-12",
          window_late_s="43e-12", dead_zone_s="85e-12", div_delay_s="46.6e-12",
          prechg_r_ohm="5.0e3", pfd_offset_s="4.2e-12")
STEP = (3.10 / 9.45) ** (1 / 15)
# bench_tt28: typical's ring, G_t, precharge and filter with today's APD and aid path at
# tt as bench model measured them in run m3 (commit e24929c; schematic), typed in and
# rounded: the APD's output outside the capture with the error's sign, unequal dead
# zones, today's pump2 current, refd's delay; and the filter preset at the control
# voltage where the band nearest 7.0 GHz at 0.35 V runs at 7.0 GHz (vctl_init_v), as
# benches/loop.py presets it, for the model's scenario bench (tests/test_model_bench.py).
BENCH = dict(TT, q_sat_c="1.24e-15", capture_early_s="-41e-12", capture_late_s="41e-12",
             dead_zone_s="16e-12", dead_zone_dn_s="28e-12", aid_i_a="71e-6",
             apd_outside_up="0", pfd_offset_s="-1.2e-12", pfd_rst_s="46e-12",
             refd_delay_s="70e-12")
BENCH_N = 28
# bench_ss28, bench_ff28: bench_tt28's recipe at ss and ff (N = 28), with today's aid
# path at the corner. From analog/dzc.sp's Figures (the schematic in the top's context,
# studies/aid_zone.py, runs build/aid_zone/{ss,ff}_ring_F28, the working tree after commit
# d06b474), at N = 28: the dead zone's up and down edges (dead_zone_s, dead_zone_dn_s),
# the creator's balance as the aid PFD's balance point (pfd_offset_s), and the capture
# edges as those edges plus the table's "inside capture" margins (capture_late_s,
# capture_early_s; at tt the same sum gives +41.4 / -41.6 ps, bench_tt28's +-41 ps).
# From analog/pump2.sp's Figures (bench aidzone, runs build/signoff/aidzone_ss and
# aidzone_ff, commit 6a6cc96; schematic): today's aid pump current i2_ua (aid_i_a), where
# ss_slow and ff_fast carry the first design's two-unit pump (17 and 18 uA).
# apd_outside_up 0: today's APD, as in bench_tt28 (a property of the circuit, not a
# corner's figure). Bench model's run m3, bench_tt28's source for q_sat_c, pfd_rst_s and
# refd_delay_s, is not written down at ss and ff: those and every other value (ring, G_t,
# precharge levels, filter, T_d, window, div_delay_s, prechg_r_ohm) are ss_slow's and
# ff_fast's (SS and FF above; refd_delay_s not given there, so the model's 55 ps).
BENCH_SS = dict(SS, capture_early_s="-55.4e-12", capture_late_s="53.3e-12",
                dead_zone_s="16.0e-12", dead_zone_dn_s="30.1e-12", aid_i_a="65.8e-6",
                apd_outside_up="0", pfd_offset_s="-6.43e-12")
BENCH_FF = dict(FF, capture_early_s="-34.6e-12", capture_late_s="34.2e-12",
                dead_zone_s="17.7e-12", dead_zone_dn_s="24.2e-12", aid_i_a="71.4e-6",
                apd_outside_up="0", pfd_offset_s="-2.89e-12")


def lock_band(ring, n):
    """The band nearest N x 250 MHz at 0.35 V and the control voltage (V) where it runs
    at N x 250 MHz, linear between the table's points as the model reads it."""
    target = n * 250e6
    mid = [np.interp(0.35, VCTL, row) for row in ring]
    band = int(np.argmin([abs(f - target) for f in mid]))
    return band, float(np.interp(target, ring[band], VCTL))

if __name__ == "__main__":
    write("tt_nominal", "typical: band bottoms 9.45 to 3.10 GHz, K_VCO 3.9 (5 GHz) to 5.3 GHz/V (7 GHz)",
          bands_k(9.45e9, STEP, *KVCO["tt"]), loop_gt("tt"), PRE_TT, "tt", TT)
    write("ss_slow", "slow corner: every band 0.69 times typical, K_VCO 2.8 to 4.2 GHz/V, "
          "R and C +15 %, G_t preliminary",
          bands_k(0.69 * 9.45e9, STEP, *KVCO["ss"]), loop_gt("ss"), PRE_SS, "ss", SS)
    write("ff_fast", "fast corner: every band 1.52 times typical, K_VCO 4.4 to 6.1 GHz/V, R and C -15 %",
          bands_k(1.52 * 9.45e9, STEP, *KVCO["ff"]), loop_gt("ff"), PRE_FF, "ff", FF)
    write("low_kvco", "typical with the slow corner's oscillator gain: K_VCO 2.8 to 4.2 GHz/V",
          bands_k(9.0e9, (3.3 / 9.0) ** (1 / 15), *KVCO["ss"]), loop_gt("tt"), PRE_TT, "tt", TT)
    write("high_kvco", "typical with the fast corner's oscillator gain: K_VCO 4.4 to 6.1 GHz/V",
          bands_k(9.45e9, (3.0 / 9.45) ** (1 / 15), *KVCO["ff"]), loop_gt("tt"), PRE_TT, "tt", TT)
    write("coarse_bands", "large band steps (12 % a band) and the slow corner's higher pump gain "
          "(typical's G_t x 1.2)",
          bands_k(8.6e9, 0.88, *KVCO["tt"]), loop_gt("tt", 1.2), PRE_TT, "tt", TT)
    write("repaired_apd", "typical, with the aid path's repairs of Review of the first loop, section 2: a 50 ps "
          "dead zone and an APD whose output outside the capture has the error's sign",
          bands_k(9.45e9, STEP, *KVCO["tt"]), loop_gt("tt"), PRE_TT, "tt",
          dict(TT, dead_zone_s="50e-12", apd_outside_up="0"))
    write("unreachable", "no band reaches 7.0 GHz: every band 0.55 times typical (top 6.1 GHz)",
          bands_k(0.55 * 9.45e9, STEP, *KVCO["tt"]), loop_gt("tt"), PRE_TT, "tt", TT)
    ring = bands_k(9.45e9, STEP, *KVCO["tt"])
    band, v_lock = lock_band(ring, BENCH_N)
    write("bench_tt28", f"typical with today's APD and aid path, the filter preset for N = {BENCH_N} "
          f"in band {band} ({v_lock:.5f} V), for the model's scenario bench",
          ring, loop_gt("tt"), PRE_TT, "tt", dict(BENCH, vctl_init_v=f"{v_lock:.5f}"))
    for name, src, corner, scale, pre, extra in (
            ("bench_ss28", "ss_slow", "ss", 0.69, PRE_SS, BENCH_SS),
            ("bench_ff28", "ff_fast", "ff", 1.52, PRE_FF, BENCH_FF)):
        ring = bands_k(scale * 9.45e9, STEP, *KVCO[corner])
        band, v_lock = lock_band(ring, BENCH_N)
        write(name, f"{src}'s ring, G_t, precharge and filter with today's aid path at {corner} "
              f"(analog/dzc.sp's and pump2.sp's Figures) and today's APD, the filter preset for "
              f"N = {BENCH_N} in band {band} ({v_lock:.5f} V); the other values {src}'s "
              f"(tests/cases/make_cases.py, BENCH_{corner.upper()})",
              ring, loop_gt(corner), pre, corner, dict(extra, vctl_init_v=f"{v_lock:.5f}"))
    for corner, ratios in spread().items():
        print(f"{corner}: G_t x T_d x R1 / tt's at codes 0, 16, 31: " + ", ".join(f"{r:.3f}" for r in ratios))
