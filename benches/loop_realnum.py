"""Bench loop's real-number model: the model that makes the rows relock and cold_start
(model/*.sv with the logic's RTL, model/run_model.py), run beside the transistor loop
and given the same reference step, for the row model_agreement.

1. The parameter set (parameter_set) from what bench loop measured at this corner,
   channel and gain code (benches/loop.py, loop_model and preset; kept in the run's
   model_stage.json): the chosen band's ring with every real load at the preset's
   points (ring_band_only: the other bands are not measured and not read), the gain
   code's G_t (gt_code_only) and the main path's settled charge a reference cycle
   against the ring's offset from refd over the span of the start and the step
   (qmain_*: saturation, the capture's edges and the lock offset are in it), the charge
   of a cycle with the ring stopped at that code and control voltage (q_stopped_c,
   q_stopped_code: the cycles of S_RESTART and S_REALIGN), the pump
   pulse's width and centre, the divider's delay after its trigger edge at this
   channel's ring frequency, the filter's elements with the wire loads and the extra
   node capacitances of the sampled model (model/loop_gain.py, C_ICP_EXTRA and
   C_VCTL_EXTRA), the aid path's dead zones, PFD and pump current, each side's first
   width, lost width and catch width (aid_w0_s, aid_wp_s, gate_w_s and the _dn_ names), refd's delay after
   ref_buf and the ring's start after ren measured in the transistor run itself. Not
   measured here and not read by this run: the precharge (the bench starts with
   CTRL.hold, so pen stays low; no prechg_v_* is written), the other bands and codes.
   The control window is the preset's (VCTL_LO - 0.05 to VCTL_HI + 0.05 V, the range
   its secant may take): the model asserts if vctl leaves it.
2. The run (model_run): the model's reference is the transistor run's own ref_buf
   edges (measured), and where the transistors' run ends before cycle model_last (the
   step's cycle plus the cycles after the step that the sampled loop model's counts
   give: the driven run ends a few cycles after it has settled again), more at the
   reference's period past its last edge to that cycle, so that the model's settling
   is judged over the span that the counts give after the step; the register writes
   those of the bench (the same edges), rst_n at the same time; the model's logic then
   starts the loop as the transistors' did (its ren must rise on the same reference
   edge). Half a reference period before the
   step's first refd edge (a quiet instant: the pump pulse of the cycle before has
   ended) the model's state is set to the transistors' (handover): the filter's three
   nodes (icp, n1, vctl) and the ring's next rising edge, so that the model starts
   where the transistors are, their offset and their frequency error (through vctl)
   included, and takes the same step at the same edge. The logic's state is the
   model's own at that instant; both are printed (model_handover_state, the sequencer's
   state code; the transistors' from STATUS).
3. The comparison (compare): the model's offset from the same lock point as the
   transistors' (the chain's lock offset at this gain code) at every refd edge from
   the step on, its settling time by loop_measure.settle_time (the same 10 ps band, the
   same rule), settle_err_pct = |model - transistors| / transistors.
"""

import numpy as np

import loop_measure
import spice

T_REF = 4e-9
# The control window written for the model: the range that the preset's secant may
# take (benches/loop.py, VCTL_LO - 0.05 to VCTL_HI + 0.05 V).
WINDOW = (0.20, 0.50)


class ModelRunError(spice.SimulationError):
    """The model could not be run beside the transistors, or gave no usable trace."""


def strictly_rising(points, what):
    """points [(x, y)] sorted by x, one point a distinct x (equal x within 1e-15 relative merged by their mean y)."""
    pts = sorted((float(x), float(y)) for x, y in points)
    if len(pts) < 2:
        raise ModelRunError(f"{what}: {len(pts)} points, at least 2 needed")
    out = []
    for x, y in pts:
        if not (np.isfinite(x) and np.isfinite(y)):
            raise ModelRunError(f"{what}: a point that is not a number ({x}, {y})")
        if out and abs(x - out[-1][0]) <= 1e-15 * max(1.0, abs(x)):
            out[-1] = (out[-1][0], (out[-1][1] + y) / 2)
        else:
            out.append((x, y))
    if len(out) < 2:
        raise ModelRunError(f"{what}: fewer than 2 distinct points")
    return out


def parameter_set(stage, refd_delay, ring_start):
    """The model's parameters {name: SI value} from bench loop's stage (model_stage.json's
    dict), refd's delay after ref_buf (s) and the ring's first rising edge after ren
    from refd (s), both measured in the transistor run."""
    try:
        band, code = int(stage["band"]), int(stage["code"])
        ring = strictly_rising(stage["ring_points"], "the ring's points")
        qmain = strictly_rising(stage["qmain"], "the main path's charge table")
        pul = stage["timing"]["pul"]
        filt, wires, aid = stage["filter"], stage["wires"], stage["aid"]
        c_icp_extra, c_vctl_extra = float(stage["c_icp_extra"]), float(stage["c_vctl_extra"])
        p = {"ring_points": len(ring), "ring_band_only": band}
        for k, (v, _) in enumerate(ring):
            p[f"ring_vctl_v_{k}"] = v
        for k, (_, f) in enumerate(ring):
            p[f"ring_f_hz_{band}_{k}"] = f
        p["vctl_min_v"], p["vctl_max_v"] = WINDOW
        p["gt_code_only"] = code
        p[f"gt_a_per_s_{code}"] = float(stage["gt_a_per_s"])
        p["qmain_code"] = code
        p["qmain_points"] = len(qmain)
        for k, (dt, _) in enumerate(qmain):
            p[f"qmain_dt_s_{k}"] = dt
        for k, (_, q) in enumerate(qmain):
            p[f"qmain_c_{k}"] = q
        p["q_stopped_code"] = code
        p["q_stopped_c"] = float(stage["q_stopped"])
        p["pump_delay_s"] = (float(pul[0]) + float(pul[1])) / 2
        p["td_s"] = float(pul[1]) - float(pul[0])
        p["dead_zone_s"] = float(aid["dz_up"])
        p["dead_zone_dn_s"] = float(aid["dz_dn"])
        p["aid_i_a"] = (float(aid["i_up"]) + float(aid["i_dn"])) / 2
        # each side's first width, lost width and catch width (bench model's names,
        # benches/model.py aid_width_parameters)
        sides = aid["sides"]
        for name, key in (("aid_w0", "w0"), ("aid_wp", "wp"), ("gate_w", "gw")):
            p[f"{name}_s"] = float(sides["up"][key])
            p[f"{name}_dn_s"] = float(sides["dn"][key])
        p["div_delay_s"] = float(stage["div_delay"])
        p["r1_ohm"] = float(filt["r1"])
        p["c1_f"] = float(filt["c1"]) + float(wires.get("n1", 0.0))
        p["c2_f"] = float(filt["c2"]) + c_icp_extra + float(wires.get("icp", 0.0))
        p["r2_ohm"] = float(filt["r2"])
        p["c3_f"] = float(filt["c3"]) + c_vctl_extra + float(wires.get("vctl", 0.0))
        p["ring_start_s"] = float(ring_start)
        p["pfd_offset_s"] = float(aid["pfd_offset"])
        p["pfd_rst_s"] = float(aid["pfd_rst"])
        p["vctl_init_v"] = float(stage["v0"])
        p["refd_delay_s"] = float(refd_delay)
    except (KeyError, TypeError, ValueError, IndexError) as error:
        raise ModelRunError(f"the model's parameters: bench loop's stage lacks or garbles {error}") from None
    bad = [k for k, v in p.items() if not np.isfinite(v)]
    if bad:
        raise ModelRunError("the model's parameters are not numbers: " + ", ".join(bad))
    return p


def rises(time, volts, vdd, after):
    """Rising vdd/2 crossings (s) after `after`."""
    t = spice.crossings(time, volts, vdd / 2, rising=True)
    return t[t > after]


def ring_start(time, data, vdd, t_ren_ref, refd_delay):
    """The ring's first rising edge after ren's rise, from the refd edge that follows the
    ref_buf edge t_ren_ref on which the logic raised ren (s): ring_start_s."""
    ren = rises(time, data["v(ren)"], vdd, t_ren_ref - 0.5 * T_REF)
    if ren.size == 0:
        raise ModelRunError("ren never rose in the transistor run")
    ring = rises(time, data["v(xdut.ring)"], vdd, ren[0])
    if ring.size == 0:
        raise ModelRunError("the ring gave no rising edge after ren")
    return float(ring[0] - (t_ren_ref + refd_delay))


def handover_state(time, data, vdd, t_h):
    """The transistors' state at t_h (s): the filter's nodes (V) and the ring's next rising edge (s)."""
    if not time[0] < t_h < time[-1]:
        raise ModelRunError(f"the handover at {t_h * 1e9:.3f} ns lies outside the run")
    state = {}
    for key, name in (("icp_v", "v(xdut.icp)"), ("n1_v", "v(xdut.xlpf.n1)"), ("vctl_v", "v(xdut.vctl)")):
        state[key] = float(np.interp(t_h, time, data[name]))
    nxt = rises(time, data["v(xdut.ring)"], vdd, t_h)
    if nxt.size == 0:
        raise ModelRunError("the ring has no rising edge after the handover")
    state["t_ps"] = t_h * 1e12
    state["next_edge_ps"] = float(nxt[0]) * 1e12
    return state


def model_offsets(rows, step_refd, count):
    """The model's dt (s, ring edge nearest refd minus refd) at its refd edges from the
    one nearest step_refd (s) on, `count` of them; rows: the trace's rows (dicts with
    refd_ps and dt_ps)."""
    try:
        t = np.array([float(r["refd_ps"]) for r in rows]) * 1e-12
        dt = np.array([float(r["dt_ps"]) for r in rows]) * 1e-12
    except (KeyError, TypeError, ValueError) as error:
        raise ModelRunError(f"the model's trace lacks or garbles {error}") from None
    if t.size == 0:
        raise ModelRunError("the model's trace is empty")
    k0 = int(np.argmin(np.abs(t - step_refd)))
    if abs(t[k0] - step_refd) > 0.25 * T_REF:
        raise ModelRunError(f"the model has no refd edge near the step's ({step_refd * 1e9:.3f} ns)")
    if t.size - k0 < count:
        raise ModelRunError(f"the model's trace ends {t.size - k0} cycles after the step, not {count}")
    return t[k0:k0 + count], dt[k0:k0 + count]


def settle_error_pct(settle_model, settle_transistors):
    """|model - transistors| / transistors, in per cent (both s, transistors > 0)."""
    if not (settle_transistors > 0 and np.isfinite(settle_transistors) and np.isfinite(settle_model)
            and settle_model >= 0):
        raise ModelRunError(f"settling times {settle_model} (model) and {settle_transistors} (transistors) "
                            "are not usable")
    return abs(settle_model - settle_transistors) / settle_transistors * 100


def ring_frequency_at(time, data, vdd, t, periods=4):
    """The ring's mean frequency (Hz) over `periods` ring periods that begin at its first rising edge after t."""
    r = rises(time, data["v(xdut.ring)"], vdd, t)
    if r.size < periods + 1:
        raise ModelRunError(f"the ring has fewer than {periods + 1} rising edges after {t * 1e9:.3f} ns")
    return periods / float(r[periods] - r[0])


def compare(folder, data, vdd, n, stage, edges, dev, centre, lock_offset, step_cycle, e_ren, writes,
            first_write, rst_at, t_min, runner, model_last=None):
    """The real-number model beside the transistor run, the same step; returns its figures.

    data: the transistor run's probes; edges, dev: the transistors' reference edges
    (ref_buf, s) from the first paired one and their offsets from the lock point (s);
    centre: refd's delay after ref_buf in the run; step_cycle: the index in edges of
    the step's first edge; e_ren: the ref_buf edge (counted from the run's first) on
    which the transistors' logic raised ren; writes: [(address, data)] taken by
    reference edges first_write, first_write + 1, ...; rst_at: rst_n's rise (s);
    t_min: ref_buf edges before it are the power-up's, not the reference's.
    runner(params_path, n, refs_ps, writes, rst_ps, handover, folder) -> (figures, rows):
    the model's run (model/run_model.py, run_bench). model_last: the last cycle (index
    in edges' count) that the model runs to, past the transistors' last where it is
    larger (None: the transistors' last). Raises ModelRunError (or the model's own
    error) when the model can't run or gives no settling.
    """
    if stage.get("errors"):
        raise ModelRunError("its parameters were not all measured: " + "; ".join(stage["errors"]))
    time = data["time"]
    refs = rises(time, data["v(ref_buf)"], vdd, t_min)
    if refs.size <= e_ren or refs.size < edges.size:
        raise ModelRunError(f"the run holds {refs.size} ref_buf edges: too few for the model's reference")
    start = ring_start(time, data, vdd, float(refs[e_ren]), centre)
    params = parameter_set(stage, centre, start)
    path = folder / "model_params.txt"
    import model_measure
    model_measure.write_params(path, params)
    t_step = float(edges[step_cycle]) + centre          # the step's first refd edge
    state = handover_state(time, data, vdd, t_step - T_REF / 2)
    f_t = ring_frequency_at(time, data, vdd, t_step - T_REF / 2)
    bus = [(first_write + i, addr, value) for i, (addr, value) in enumerate(writes)]
    # past the transistors' last reference edge the model's reference goes on at the
    # reference's own period (it is periodic after the step), to cycle model_last
    extra = 0 if model_last is None else max(0, int(model_last) - (edges.size - 1))
    refs = refs[:np.searchsorted(refs, float(edges[-1]) + 0.5 * T_REF)]
    refs = np.concatenate([refs, refs[-1] + T_REF * np.arange(1, extra + 1)])
    figures, rows = runner(path, n, list(refs * 1e12), bus, rst_at * 1e12, state, folder / "model")
    if int(figures.get("ren_edge", -1)) != e_ren:
        raise ModelRunError(f"the model's logic raised ren on reference edge {figures.get('ren_edge')}, "
                            f"the transistors' on {e_ren}")
    t_all, dt_all = model_offsets(rows, float(edges[0]) + centre, edges.size + extra)
    t_m, dt_m = t_all[:edges.size], dt_all[:edges.size]
    if np.any(np.abs(t_m - (edges + centre)) > 0.25 * T_REF):
        raise ModelRunError("the model's refd edges are not the transistors'")
    dev_m = dt_m - lock_offset
    # the step's record with the model's column, whether the model settles or not
    loop_measure.write_step_csv(folder / "step.csv", edges, dev, dev_m, step_cycle)
    settle_t = loop_measure.settle_time(edges[step_cycle:], dev[step_cycle:])
    try:
        settle_m = loop_measure.settle_time(t_all[step_cycle:], dt_all[step_cycle:] - lock_offset)
    except spice.SimulationError as error:
        raise ModelRunError(f"the model's settling: {error}") from None
    out = {"settle_model_ns": settle_m * 1e9, "settle_err_pct": settle_error_pct(settle_m, settle_t),
           "model_offset_end_ps": dev_m[-1] * 1e12,
           "model_step_ps": (dev_m[step_cycle] - dev_m[step_cycle - 1]) * 1e12,
           "model_offset_handover_ps": dev_m[step_cycle - 1] * 1e12,
           "offset_handover_ps": dev[step_cycle - 1] * 1e12,
           "handover_freq_err_ppm": (f_t / (n / T_REF) - 1) * 1e6,
           "model_ren_edge": int(figures["ren_edge"]),
           "model_ring_start_ps": start * 1e12}
    for key in ("handover_shift_ps", "handover_state", "handover_model_vctl_v"):
        if key in figures:
            out[f"model_{key}" if not key.startswith("handover_model") else key] = figures[key]
    # the model's ring frequency in the cycle after the handover, from its trace
    k_h = int(np.argmin(np.abs(np.array([float(r["refd_ps"]) for r in rows]) * 1e-12 - t_step)))
    if "f_ghz" in rows[k_h]:
        out["model_handover_freq_err_ppm"] = (float(rows[k_h]["f_ghz"]) * 1e9 / (n / T_REF) - 1) * 1e6
    return out
