"""Writes the model's synthetic parameter sets (tests/cases/*.params).

The sets span the spread of Eclap's corners as the blocks' header comments give it
(analog/ring.sp, prechg.sp, pfd.sp, dzc.sp, pump2.sp, lpf.sp; schematic figures of
benches vco, bias and aid) and the oscillator gains of 2.5 to 5.3 GHz/V. They are
typed-in estimates for testing the logic and the model, not block-bench results;
the model bench writes the real sets from block simulations at each corner.

    python3 tests/cases/make_cases.py      # rewrites the .params files beside it
"""

from pathlib import Path

HERE = Path(__file__).resolve().parent
VCTL = [0.20, 0.275, 0.35, 0.425, 0.50]
PRE_TT = [0.201, 0.221, 0.241, 0.261, 0.281, 0.301, 0.321, 0.341,
          0.361, 0.381, 0.401, 0.421, 0.441, 0.461, 0.481, 0.501]
PRE_SS = [0.191, 0.210, 0.229, 0.247, 0.266, 0.285, 0.304, 0.322,
          0.341, 0.360, 0.379, 0.397, 0.416, 0.435, 0.454, 0.472]
PRE_FF = [0.211, 0.232, 0.253, 0.274, 0.295, 0.317, 0.338, 0.359,
          0.380, 0.401, 0.422, 0.444, 0.465, 0.486, 0.507, 0.528]


def rel_gain(code):
    """The PAC's current in units: (1 + g4) x (16 + g[3:0])."""
    return (1 + (code >> 4)) * (16 + (code & 15))


def bands(f_top0, step, span0, span15):
    """f[b][k]: band b's bottom frequency f_top0 x step^b, its span over the window
    span0 (band 0) to span15 (band 15) of the bottom, slightly concave."""
    table = []
    for b in range(16):
        f0 = f_top0 * step ** b
        span = span0 + (span15 - span0) * b / 15
        row = []
        for v in VCTL:
            u = (v - VCTL[0]) / (VCTL[-1] - VCTL[0])
            row.append(f0 * (1 + span * (1.1 * u - 0.1 * u * u)))
        table.append(row)
    return table


def write(name, about, ring, gt0, pre, filt, extra):
    lines = [f"# {name}: {about}",
             "# Synthetic set written by tests/cases/make_cases.py from the blocks' header",
             "# figures (schematic), for the logic's bench; not a block-bench result.",
             f"ring_points {len(VCTL)}"]
    lines += [f"ring_vctl_v_{k} {v:.4f}" for k, v in enumerate(VCTL)]
    for b, row in enumerate(ring):
        lines += [f"ring_f_hz_{b}_{k} {f:.6e}" for k, f in enumerate(row)]
    lines += ["vctl_min_v 0.20", "vctl_max_v 0.50"]
    lines += [f"gt_a_per_s_{c} {gt0 * rel_gain(c) / 16:.6e}" for c in range(32)]
    lines += [f"prechg_v_{p} {v:.4f}" for p, v in enumerate(pre)]
    r, c = filt
    lines += [f"r1_ohm {16.5e3 * r:.6e}", f"c1_f {16e-12 * c:.6e}", f"c2_f {0.3e-12 * c:.6e}",
              f"r2_ohm {13e3 * r:.6e}", f"c3_f {0.2e-12 * c:.6e}"]
    lines += [f"{k} {v}" for k, v in extra.items()]
    (HERE / f"{name}.params").write_text("\n".join(lines) + "\n")


TT = {"q_sat_c": "1.5e-15", "capture_early_s": "-40e-12", "capture_late_s": "32e-12",
      "window_early_s": "-45e-12", "window_late_s": "48e-12", "pump_delay_s": "0.8e-9",
      "td_s": "1.04e-9", "dead_zone_s": "78e-12", "aid_i_a": "18e-6",
      "div_delay_s": "63.5e-12", "prechg_r_ohm": "6.0e3"}
SS = dict(TT, capture_early_s="-48e-12", capture_late_s="40e-12", window_early_s="-55e-12",
          window_late_s="58e-12", dead_zone_s="95e-12", aid_i_a="17e-6", div_delay_s="89.5e-12",
          prechg_r_ohm="7.5e3", pfd_offset_s="-2.3e-12")
FF = dict(TT, capture_early_s="-36e-12", capture_late_s="29e-12", window_early_s="-40e-12",
          window_late_s="43e-12", dead_zone_s="85e-12", div_delay_s="46.6e-12",
          prechg_r_ohm="5.0e3", pfd_offset_s="4.2e-12")

if __name__ == "__main__":
    write("tt_nominal", "typical: bands 9.45 to 3.10 GHz at the window's bottom, spans 17 to 24 %",
          bands(9.45e9, (3.10 / 9.45) ** (1 / 15), 0.17, 0.24), 1.9e3, PRE_TT, (1.0, 1.0), TT)
    write("ss_slow", "slow corner: every band 0.69 times typical, R and C +15 %",
          bands(0.69 * 9.45e9, (3.10 / 9.45) ** (1 / 15), 0.17, 0.24), 1.9e3 / 1.15, PRE_SS,
          (1.15, 1.15), SS)
    write("ff_fast", "fast corner: every band 1.52 times typical, R and C -15 %",
          bands(1.52 * 9.45e9, (3.10 / 9.45) ** (1 / 15), 0.17, 0.24), 1.9e3 / 0.85, PRE_FF,
          (0.85, 0.85), FF)
    write("low_kvco", "low oscillator gain: spans 15 to 19 %, about 2.5 GHz/V at 5 GHz",
          bands(9.0e9, (3.3 / 9.0) ** (1 / 15), 0.15, 0.19), 1.9e3, PRE_TT, (1.0, 1.0), TT)
    write("high_kvco", "high oscillator gain: spans 21 to 28 %, about 5.3 GHz/V at 7 GHz",
          bands(9.45e9, (3.0 / 9.45) ** (1 / 15), 0.21, 0.28), 1.9e3, PRE_TT, (1.0, 1.0), TT)
    write("coarse_bands", "large band steps (12 % a band) and a higher pump gain",
          bands(8.6e9, 0.88, 0.17, 0.24), 2.6e3, PRE_TT, (1.0, 1.0), TT)
    write("repaired_apd", "typical, with the aid path's repairs of Review of the first loop, section 2: a 50 ps "
          "dead zone and an APD whose output outside the capture has the error's sign",
          bands(9.45e9, (3.10 / 9.45) ** (1 / 15), 0.17, 0.24), 1.9e3, PRE_TT, (1.0, 1.0),
          dict(TT, dead_zone_s="50e-12", apd_outside_up="0"))
    write("unreachable", "no band reaches 7.0 GHz: every band 0.55 times typical (top 6.1 GHz)",
          bands(0.55 * 9.45e9, (3.10 / 9.45) ** (1 / 15), 0.17, 0.24), 1.9e3, PRE_TT,
          (1.0, 1.0), TT)
