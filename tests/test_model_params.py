"""The parameter file's optional names (model/README.md, "Parameter file"): each read by
the model (a known answer) and each refused when garbled or when a value that it needs is
missing. Driven by the block benches tests/apd_tb.sv (the main path's charge a cycle),
tests/ring_tb.sv, tests/div_tb.sv and tests/prechg_tb.sv under Verilator.

The base set: tests/cases/tt_nominal.params with apd_outside_up 0 (today's APD): G_t
7881.456 A/s at code 16 and 13938.31 A/s at code 31, q_sat_c 1.5 fC, capture -40 to
+32 ps, td_s 1.026 ns centred 742 ps after refd, div_delay_s 63.5 ps, T_ref 4 ns.
"""

import re
import subprocess
from pathlib import Path

import pytest

import model_tb

ROOT = Path(__file__).resolve().parent.parent
BASE = ROOT / "tests" / "cases" / "tt_nominal.params"
G16, G31 = 7881.456, 13938.31
Q = 4e-9 * 1e-12 * 1e15          # fC for 1 A/s x 1 ps over T_ref
QSAT = 1.5


@pytest.fixture(scope="module")
def apd(tmp_path_factory):
    return model_tb.shared(tmp_path_factory, "apd_tb", "apd_pump_model.sv", "APD model")


@pytest.fixture(scope="module")
def ring(tmp_path_factory):
    return model_tb.shared(tmp_path_factory, "ring_tb", "ring_model.sv", "ring model")


@pytest.fixture(scope="module")
def div(tmp_path_factory):
    return model_tb.shared(tmp_path_factory, "div_tb", "div_model.sv", "divider model")


@pytest.fixture(scope="module")
def pre(tmp_path_factory):
    return model_tb.shared(tmp_path_factory, "prechg_tb", "prechg_model.sv", "precharge model")


_COUNT = [0]


def make(folder, drop=(), add=""):
    """tt_nominal with apd_outside_up 0, the lines whose name matches a pattern of drop
    removed, and add's lines appended."""
    text = re.sub(r"(?m)^apd_outside_up .*\n", "", BASE.read_text()) + "apd_outside_up 0\n"
    for pattern in drop:
        text = re.sub(rf"(?m)^({pattern}) .*\n", "", text)
    _COUNT[0] += 1
    path = folder / f"set{_COUNT[0]}.params"
    path.write_text(text + add)
    return path


def run(folder, exe, pfile, args=(), rows=None):
    cmd = [str(folder / "obj" / exe), f"+params={pfile}", *args]
    if rows is not None:
        rfile = folder / "rows.txt"
        rfile.write_text("".join(" ".join(str(x) for x in (tuple(r) + (1,))[:4]) + "\n" for r in rows))
        cmd.append(f"+rows={rfile}")
    out = subprocess.run(cmd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, cwd=folder)
    assert out.returncode == 0, out.stdout[-2000:]
    m = re.search(r"(?m)^END assertions = (\d+)", out.stdout)
    assert m, out.stdout[-2000:]
    return int(m.group(1)), out.stdout


def charges(folder, pfile, rows, chan=None):
    """(q_fc, pa_ps, pb_ps) a row, and the END count."""
    args = [f"+chan={chan}"] if chan else []
    end, text = run(folder, "apd_tb", pfile, args, rows)
    got = [(float(w[4]), float(w[7]), float(w[8])) for w in (l.split() for l in text.splitlines())
           if w[:1] == ["ROW"]]
    return got, end, text


def refused(folder, exe, pfile, args=(), rows=None, what="param"):
    end, text = run(folder, exe, pfile, args, rows)
    assert end >= 1 and f"ASSERT {what}" in text, text[-1500:]
    return text


# ---------------------------------------------------------------- ring_band_only

OTHER_BANDS = r"ring_f_hz_(?!5_)\d+_\d+"


def edges(text):
    return [float(w[1]) for w in (l.split() for l in text.splitlines()) if w[:1] == ["EDGE"]]


def test_ring_band_only_is_read(ring):
    full_end, full = run(ring, "ring_tb", make(ring), ["+band=5", "+vctl=0.35"])
    end, only = run(ring, "ring_tb", make(ring, [OTHER_BANDS], "ring_band_only 5\n"), ["+band=5", "+vctl=0.35"])
    assert full_end == 0 and end == 0
    assert edges(only) == edges(full) and len(edges(only)) > 3


def test_ring_band_only_another_band_running_asserts(ring):
    refused(ring, "ring_tb", make(ring, [OTHER_BANDS], "ring_band_only 5\n"), ["+band=6"], what="code_range")


@pytest.mark.parametrize("drop, add", [
    ([OTHER_BANDS, "ring_f_hz_5_3"], "ring_band_only 5\n"),       # its own table incomplete
    ([r"ring_f_hz_(?!5_|6_)\d+_\d+"], "ring_band_only 5\n"),       # another band given too
    ([OTHER_BANDS], "ring_band_only 16\n"),
    ([OTHER_BANDS], "ring_band_only 2.5\n"),
    ([OTHER_BANDS], "ring_band_only five\n"),
    ([OTHER_BANDS], ""),                                          # other bands missing without it
])
def test_ring_band_only_garbled_fails(ring, drop, add):
    refused(ring, "ring_tb", make(ring, drop, add), ["+band=5"])


# ---------------------------------------------------------------- gt_code_only

OTHER_CODES = r"gt_a_per_s_(?!16 )\d+"


def test_gt_code_only_is_read(apd):
    got, end, _ = charges(apd, make(apd, [OTHER_CODES], "gt_code_only 16\n"), [(10.0, 16, 7.0), (-10.0, 16, 7.0)])
    assert end == 0
    assert [g[0] for g in got] == pytest.approx([G16 * 10 * Q, -G16 * 10 * Q], abs=1e-5)


def test_gt_code_only_another_code_in_use_asserts(apd):
    refused(apd, "apd_tb", make(apd, [OTHER_CODES], "gt_code_only 16\n"), rows=[(10.0, 17, 7.0)],
            what="code_range")


@pytest.mark.parametrize("drop, add", [
    ([r"gt_a_per_s_\d+"], "gt_code_only 16\n"),                   # its own value missing
    ([r"gt_a_per_s_(?!16 |17 )\d+"], "gt_code_only 16\n"),        # another code given too
    ([OTHER_CODES], "gt_code_only 32\n"),
    ([OTHER_CODES], "gt_code_only x\n"),
    ([OTHER_CODES], ""),
])
def test_gt_code_only_garbled_fails(apd, drop, add):
    refused(apd, "apd_tb", make(apd, drop, add), rows=[(10.0, 16, 7.0)])


# ---------------------------------------------------------------- the charge table

TABLE = ("qmain_code 16\nqmain_points 4\n"
         "qmain_dt_s_0 -40e-12\nqmain_dt_s_1 -10e-12\nqmain_dt_s_2 10e-12\nqmain_dt_s_3 40e-12\n"
         "qmain_c_0 -1.2e-15\nqmain_c_1 -0.3e-15\nqmain_c_2 0.2e-15\nqmain_c_3 1.0e-15\n")
UNREAD = r"q_sat_c|capture_early_s|capture_late_s|apd_outside_up"
TABLE_ROWS = [(-25.0, 16, 7.0), (0.0, 16, 7.0), (25.0, 16, 7.0), (60.0, 16, 7.0), (-71.0, 16, 7.0),
              (25.0, 31, 7.0), (0.0, 16, 0.0)]
TABLE_Q = [-0.75, -0.05, 0.6, 1.0, -1.2, 0.6 * G31 / G16, 1.0]


def test_charge_table_is_read(apd):
    # q_sat_c, the capture and apd_outside_up left out: optional with the table
    got, end, text = charges(apd, make(apd, [UNREAD], TABLE), TABLE_ROWS)
    assert end == 0, text[-1500:]
    assert [g[0] for g in got] == pytest.approx(TABLE_Q, abs=1e-5)
    # given, they are not read: a q_sat_c of 0.1 fC clamps nothing, the first APD's
    # outside-up changes nothing
    got2, end, _ = charges(apd, make(apd, [UNREAD], TABLE + "q_sat_c 0.1e-15\napd_outside_up 1\n"),
                           TABLE_ROWS)
    assert end == 0 and got2 == got


def test_charge_table_with_gt_scale(apd):
    got, end, _ = charges(apd, make(apd, [UNREAD], TABLE + "gt_scale 0.5\n"), TABLE_ROWS[:3])
    assert end == 0
    assert [g[0] for g in got] == pytest.approx([0.5 * q for q in TABLE_Q[:3]], abs=1e-5)


@pytest.mark.parametrize("table", [
    TABLE.replace("qmain_points 4", "qmain_points 1"),
    TABLE.replace("qmain_points 4", "qmain_points 65"),
    TABLE.replace("qmain_dt_s_2 10e-12", "qmain_dt_s_2 -20e-12"),     # not increasing
    TABLE.replace("qmain_c_2 0.2e-15\n", ""),                        # a charge missing
    TABLE.replace("qmain_code 16\n", ""),
    TABLE.replace("qmain_points 4\n", ""),
    TABLE + "qmain_dt_s_4 50e-12\nqmain_c_4 1.1e-15\n",              # beyond its points
    TABLE.replace("qmain_c_0 -1.2e-15", "qmain_c_0 0.1e-15"),         # no zero crossing
    TABLE.replace("qmain_code 16", "qmain_code 32"),
    TABLE.replace("qmain_c_1 -0.3e-15", "qmain_c_1 -0.3e-15x"),
    TABLE + "gt_code_only 20\n",                                     # (with the others dropped)
    "qmain_dt_s_0 -40e-12\nqmain_dt_s_1 40e-12\n",                   # offsets alone
])
def test_charge_table_garbled_fails(apd, table):
    drop = [UNREAD] + ([r"gt_a_per_s_(?!20 )\d+"] if "gt_code_only" in table else [])
    refused(apd, "apd_tb", make(apd, drop, table), rows=[(10.0, 16, 7.0)])


@pytest.mark.parametrize("name", ["q_sat_c", "capture_early_s", "capture_late_s"])
def test_without_the_table_the_saturation_and_capture_are_required(apd, name):
    refused(apd, "apd_tb", make(apd, [name]), rows=[(10.0, 16, 7.0)])


# ---------------------------------------------------------------- q_sat_dn_c, lock offsets

def test_q_sat_dn_is_read(apd):
    rows = [(-42.0, 16, 7.0), (-39.0, 31, 7.0), (42.0, 16, 7.0), (31.9, 31, 7.0), (-10.0, 16, 7.0)]
    got, end, _ = charges(apd, make(apd, [], "q_sat_dn_c 0.9e-15\n"), rows)
    assert end == 0
    assert [g[0] for g in got] == pytest.approx([-0.9, -0.9, QSAT, QSAT, -G16 * 10 * Q], abs=1e-5)
    got, end, _ = charges(apd, make(apd), rows[:2])              # default: q_sat_c
    assert [g[0] for g in got] == pytest.approx([-QSAT, -QSAT], abs=1e-5)


@pytest.mark.parametrize("add", ["q_sat_dn_c -1e-15\n", "q_sat_dn_c 0\n", "q_sat_dn_c abc\n"])
def test_q_sat_dn_garbled_fails(apd, add):
    refused(apd, "apd_tb", make(apd, [], add), rows=[(10.0, 16, 7.0)])


def test_lock_offsets_are_read(apd):
    rows = [(10.0, 16, 7.0), (10.0, 31, 7.0), (-5.0, 16, 7.0), (-42.0, 16, 7.0), (10.0, 17, 7.0)]
    got, end, _ = charges(apd, make(apd, [], "lock_offset_s -5e-12\nlock_offset_s_31 2e-12\n"), rows)
    assert end == 0
    g17 = 8441.246
    assert [g[0] for g in got] == pytest.approx([G16 * 15 * Q, G31 * 8 * Q, 0.0, -QSAT, g17 * 15 * Q],
                                                abs=1e-5)


@pytest.mark.parametrize("add", ["lock_offset_s_32 1e-12\n", "lock_offset_s -45e-12\n",
                                 "lock_offset_s_3 33e-12\n", "lock_offset_s 1e-12x\n"])
def test_lock_offsets_garbled_fail(apd, add):
    refused(apd, "apd_tb", make(apd, [], add), rows=[(10.0, 16, 7.0)])


# ---------------------------------------------------------------- prechg_v optional

def vpre(text):
    return float(re.search(r"(?m)^VPRE (\S+)", text).group(1))


def test_a_missing_precharge_level_only_matters_when_used(pre):
    pfile = make(pre, [r"prechg_v_3"])
    end, text = run(pre, "prechg_tb", pfile, ["+p=4", "+pen=1"])
    assert end == 0 and vpre(text) == pytest.approx(0.2810, abs=1e-6)
    end, _ = run(pre, "prechg_tb", pfile, ["+p=3", "+pen=0"])       # not used: pen low
    assert end == 0
    refused(pre, "prechg_tb", pfile, ["+p=3", "+pen=1"])
    refused(pre, "prechg_tb", make(pre, [r"prechg_v_3"], "prechg_v_3 x\n"), ["+p=4", "+pen=1"])


# ---------------------------------------------------------------- the trim's current steps

def test_the_steps_move_their_codes_level_while_on(pre):
    # tt_nominal: code 7 at 0.3410 V; steps of 0.0500 V up and 0.0300 V down (unlike the set's own)
    pfile = make(pre, [r"prechg_step_up_v", r"prechg_step_dn_v"], "prechg_step_up_v 0.0500\nprechg_step_dn_v 0.0300\n")
    end, text = run(pre, "prechg_tb", pfile, ["+p=7", "+pen=1", "+tsu=1"])
    assert end == 0 and vpre(text) == pytest.approx(0.3910, abs=1e-6)
    end, text = run(pre, "prechg_tb", pfile, ["+p=7", "+pen=1", "+tsd=1"])
    assert end == 0 and vpre(text) == pytest.approx(0.3110, abs=1e-6)       # down, not up
    end, text = run(pre, "prechg_tb", pfile, ["+p=7", "+pen=1"])
    assert end == 0 and vpre(text) == pytest.approx(0.3410, abs=1e-6)
    # the set's own steps: 0.3410 V + prechg_step_up_v, not the level alone
    end, text = run(pre, "prechg_tb", make(pre), ["+p=7", "+pen=1", "+tsu=1"])
    step = float(re.search(r"(?m)^prechg_step_up_v (\S+)", BASE.read_text()).group(1))
    assert end == 0 and vpre(text) == pytest.approx(0.3410 + step, abs=1e-6) and step > 0.04


def test_a_step_missing_or_at_another_code_fails(pre):
    pfile = make(pre, [r"prechg_step_up_v"])
    refused(pre, "prechg_tb", pfile, ["+p=7", "+pen=1", "+tsu=1"])          # tsu high, no step up
    end, _ = run(pre, "prechg_tb", pfile, ["+p=7", "+pen=1", "+tsd=1"])     # the step down is given
    assert end == 0
    refused(pre, "prechg_tb", make(pre, [r"prechg_step_dn_v"]), ["+p=7", "+pen=1", "+tsd=1"])
    refused(pre, "prechg_tb", make(pre), ["+p=4", "+pen=1", "+tsu=1"], what="step_code")
    refused(pre, "prechg_tb", make(pre), ["+p=7", "+pen=1", "+tsu=1", "+tsd=1"], what="step_code")
    refused(pre, "prechg_tb", make(pre, [r"prechg_step_up_v"], "prechg_step_up_v -0.1\n"), ["+p=7", "+pen=1"])
    refused(pre, "prechg_tb", make(pre, [r"prechg_step_dn_v"], "prechg_step_dn_v x\n"), ["+p=7", "+pen=1"])


# ---------------------------------------------------------------- per-channel values

TD = "td_s_ch20 0.9e-9\ntd_s_ch28 1.1e-9\n"


@pytest.mark.parametrize("chan, add, td", [
    (24, TD, 1000.0), (22, TD, 950.0), (28, TD, 1100.0), (20, TD, 900.0),
    (24, "td_s_ch20 0.9e-9\n", 900.0),                 # one side only: the end one given
    (24, "td_s_ch26 0.9e-9\n", 900.0),
    (24, "", 1026.0),                                  # none: td_s
    (None, TD, 1026.0),                                # no channel: td_s
])
def test_per_channel_pulse_width(apd, chan, add, td):
    got, end, _ = charges(apd, make(apd, [], add), [(10.0, 16, 7.0)], chan=chan)
    assert end == 0
    q, pa, pb = got[0]
    assert (pa, pb) == pytest.approx((742.0 - td / 2, 742.0 + td / 2), abs=1e-3)
    assert q == pytest.approx(G16 * 10 * Q, abs=1e-5)


def test_per_channel_pump_delay_gain_and_capture(apd):
    add = ("pump_delay_s_ch24 0.8e-9\ngt_scale_ch20 0.8\ngt_scale_ch28 1.2\n"
           "capture_late_s_ch20 25e-12\ncapture_early_s_ch28 -20e-12\n")
    pfile = make(apd, [], add)
    rows = [(10.0, 16, 7.0), (30.0, 16, 7.0), (-30.0, 16, 7.0)]
    got, end, _ = charges(apd, pfile, rows, chan=24)
    assert end == 0
    # chan 24: gain x 1.0, capture 25 ps late (ch20's, the end given) and -20 ps early
    assert got[0][1] == pytest.approx(800.0 - 513.0, abs=1e-3)
    assert [g[0] for g in got] == pytest.approx([G16 * 10 * Q, QSAT, -QSAT], abs=1e-5)
    got, end, _ = charges(apd, pfile, rows, chan=26)
    assert end == 0
    assert got[0][1] == pytest.approx(800.0 - 513.0, abs=1e-3)      # ch24's, the end given
    assert got[0][0] == pytest.approx(1.1 * G16 * 10 * Q, abs=1e-5)
    got, end, _ = charges(apd, make(apd, [], "gt_scale 0.5\n"), rows[:1], chan=24)
    assert got[0][0] == pytest.approx(0.5 * G16 * 10 * Q, abs=1e-5)


def test_per_channel_divider_delay(div):
    pfile = make(div, [], "div_delay_s_ch20 50e-12\ndiv_delay_s_ch28 70e-12\n")
    period = 200.0
    for chan, delay in ((24, 60.0), (20, 50.0), (None, 63.5)):
        args = ["+n=20", "+f_ghz=5.0", "+den_ps=1030.0", "+stop_ps=6000.0"] + ([f"+chan={chan}"] if chan else [])
        end, text = run(div, "div_tb", pfile, args)
        assert end == 0
        first = [float(w[1]) for w in (l.split() for l in text.splitlines()) if w[:1] == ["DIV"]][0]
        assert first == pytest.approx(25 * period + delay, abs=1e-3)


@pytest.mark.parametrize("add, chan", [
    ("td_s_ch19 1e-9\n", 24), ("td_s_ch2x 1e-9\n", 24), ("td_s_ch24 -1e-9\n", 24),
    ("capture_early_s_ch22 5e-12\n", 24), ("td_s_ch28 3.9e-9\n", 28), ("gt_scale_ch24 0\n", 24),
    ("window_early_s_ch24 -40e-12\n", 24), ("gt_scale_ch24 one\n", 24),
])
def test_per_channel_garbled_fails(apd, add, chan):
    refused(apd, "apd_tb", make(apd, [], add), [f"+chan={chan}"], rows=[(10.0, 16, 7.0)])


# ---------------------------------------------------------------- q_stopped_c, the stopped ring

STOP = "q_stopped_c -1.05e-15\nq_stopped_code 16\n"


def test_stopped_charge_is_read_and_scaled_by_code(apd):
    # f_ghz 0: the ring stopped; a late edge outside the capture keeps +q_sat_c
    rows = [(0.0, 16, 0.0), (0.0, 31, 0.0), (10.0, 16, 7.0), (50.0, 16, 7.0), (-50.0, 16, 7.0)]
    got, end, _ = charges(apd, make(apd, [], STOP), rows)
    assert end == 0
    assert [g[0] for g in got] == pytest.approx([-1.05, -1.05 * G31 / G16, G16 * 10 * Q, QSAT, -QSAT], abs=1e-5)
    # measured at code 31: code 16 takes G_t(16) / G_t(31) of it, not the other way round
    got, end, _ = charges(apd, make(apd, [], "q_stopped_c -2e-15\nq_stopped_code 31\n"), rows[:2])
    assert end == 0 and [g[0] for g in got] == pytest.approx([-2 * G16 / G31, -2.0], abs=1e-5)
    # either sign, and zero, as measured
    got, _, _ = charges(apd, make(apd, [], "q_stopped_c 0.7e-15\nq_stopped_code 16\n"), rows[:1])
    assert got[0][0] == pytest.approx(0.7, abs=1e-5)
    got, _, _ = charges(apd, make(apd, [], "q_stopped_c 0\nq_stopped_code 16\n"), rows[:1])
    assert got[0][0] == pytest.approx(0.0, abs=1e-9)
    # held by the hand-over gate: no charge, as any cycle
    got, end, _ = charges(apd, make(apd, [], STOP), [(0.0, 16, 0.0, 0)])
    assert end == 0 and got[0][0] == pytest.approx(0.0, abs=1e-9)


def test_without_the_stopped_charge_the_former_rule(apd):
    got, end, _ = charges(apd, make(apd), [(0.0, 16, 0.0), (0.0, 31, 0.0)])
    assert end == 0 and [g[0] for g in got] == pytest.approx([QSAT, QSAT], abs=1e-5)


def test_stopped_charge_with_the_table(apd):
    rows = [(0.0, 16, 0.0), (0.0, 31, 0.0), (25.0, 16, 7.0)]
    got, end, _ = charges(apd, make(apd, [UNREAD], TABLE + "q_stopped_c -0.8e-15\nq_stopped_code 16\n"), rows)
    assert end == 0 and [g[0] for g in got] == pytest.approx([-0.8, -0.8 * G31 / G16, 0.6], abs=1e-5)
    # gt_scale multiplies the table's charges, not the stopped ring's (measured at the channel)
    got, end, _ = charges(apd, make(apd, [UNREAD], TABLE + "gt_scale 0.5\nq_stopped_c -0.8e-15\nq_stopped_code 16\n"),
                          rows[:1] + rows[2:])
    assert end == 0 and [g[0] for g in got] == pytest.approx([-0.8, 0.3], abs=1e-5)
    # one code's G_t only (bench loop's set): that code's charge at every code while stopped
    only = make(apd, [UNREAD, OTHER_CODES], TABLE + "gt_code_only 16\nq_stopped_c -0.8e-15\nq_stopped_code 16\n")
    got, end, _ = charges(apd, only, [(0.0, 17, 0.0), (0.0, 16, 0.0)])
    assert end == 0 and [g[0] for g in got] == pytest.approx([-0.8, -0.8], abs=1e-5)
    refused(apd, "apd_tb", make(apd, [UNREAD, OTHER_CODES],
                                TABLE + "gt_code_only 16\nq_stopped_c -0.8e-15\nq_stopped_code 17\n"),
            rows=[(0.0, 16, 0.0)])


@pytest.mark.parametrize("chan, q", [(24, -1.2), (22, -1.05), (20, -0.9), (28, -1.5), (None, -1.1)])
def test_stopped_charge_per_channel(apd, chan, q):
    add = "q_stopped_c -1.1e-15\nq_stopped_c_ch20 -0.9e-15\nq_stopped_c_ch28 -1.5e-15\nq_stopped_code 16\n"
    got, end, _ = charges(apd, make(apd, [], add), [(0.0, 16, 0.0)], chan=chan)
    assert end == 0 and got[0][0] == pytest.approx(q, abs=1e-5)


@pytest.mark.parametrize("add", [
    "q_stopped_c -1e-15\n",                                   # no code
    "q_stopped_code 16\n",                                    # a code and no charge
    "q_stopped_c -1e-15\nq_stopped_code 32\n",
    "q_stopped_c -1e-15\nq_stopped_code 2.5\n",
    "q_stopped_c -1e-15x\nq_stopped_code 16\n",
    "q_stopped_c -1.05\nq_stopped_code 16\n",                 # fC written as C: a unit slip
    "q_stopped_c 2e-13\nq_stopped_code 16\n",
    "q_stopped_c -1e-15\nq_stopped_c_ch29 -1e-15\nq_stopped_code 16\n",
    "q_stopped_c -1e-15\nq_stopped_c -1.1e-15\nq_stopped_code 16\n",
    "q_stopped_c -1e-15\nq_stopped_c_ch20 -1e-11\nq_stopped_code 16\n",
])
def test_stopped_charge_garbled_fails(apd, add):
    refused(apd, "apd_tb", make(apd, [], add), rows=[(0.0, 16, 0.0)], args=["+chan=24"])


def test_stopped_charge_per_channel_only_needs_a_channel(apd):
    # only the channels' values: fine at a channel, refused without one (no q_stopped_c itself)
    add = "q_stopped_c_ch20 -0.9e-15\nq_stopped_c_ch28 -1.5e-15\nq_stopped_code 16\n"
    got, end, _ = charges(apd, make(apd, [], add), [(0.0, 16, 0.0)], chan=26)
    assert end == 0 and got[0][0] == pytest.approx(-1.35, abs=1e-5)
    refused(apd, "apd_tb", make(apd, [], add), rows=[(0.0, 16, 0.0)])
