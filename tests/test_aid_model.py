"""Known answers for the model's aid path (model/aid_model.sv: aid PFD and the
exclusive-pulse dead-zone creator), driven by tests/aid_tb.sv under Verilator.

The set: tests/cases/tt_nominal.params with dead_zone_s 39.7 ps, pfd_offset_s +1.7 ps
and pfd_rst_s 46.7 ps. Offsets o are the divider's trigger ring edge minus refd. The
PFD's up side rises o - 1.7 ps before the down side; the creator's delays are
39.7 - 1.7 = 38.0 ps (up) and 39.7 + 1.7 = 41.4 ps (down), so upd passes for
o > 39.7 ps and dnd for o < -39.7 ps, each o - 39.7 ps (or -o - 39.7 ps) wide. The aid
pump's current there is aid_i_a = 18 uA, 0.018 fC a ps of pulse. With the creator's
first width aid_w0_s a passing pulse is aid_w0 + (|o| - 39.7 ps) wide, the dead zone
unchanged; with the pump's lost width aid_wp_s a pulse w wide moves 0.018 fC x
max(0, w - aid_wp) a ps.
"""

import re
import subprocess
from pathlib import Path

import pytest

import model_tb

ROOT = Path(__file__).resolve().parent.parent
BASE = ROOT / "tests" / "cases" / "tt_nominal.params"
DZ, OFF, RST = 39.7, 1.7, 46.7
I_FC_PS = 18e-6 * 1e-12 * 1e15          # aid_i_a of the set: fC a ps of pulse


@pytest.fixture(scope="module")
def tb(tmp_path_factory):
    return model_tb.shared(tmp_path_factory, "aid_tb", "aid_model.sv", "aid model")


def params(folder, dz=DZ, off=OFF, rst=RST, dz_dn=None, extra=None):
    """A set from tt_nominal with these aid-path values; extra: {name: value (s)} added."""
    text = BASE.read_text()
    text = re.sub(r"(?m)^dead_zone_s .*$", f"dead_zone_s {dz}e-12", text)
    text = re.sub(r"(?m)^(pfd_offset_s|pfd_rst_s|dead_zone_dn_s) .*\n", "", text)
    text += f"pfd_offset_s {off}e-12\npfd_rst_s {rst}e-12\n"
    if dz_dn is not None:
        text += f"dead_zone_dn_s {dz_dn}e-12\n"
    tag = ""
    for name, value in (extra or {}).items():
        text += f"{name} {value!r}\n"
        tag += f"_{name}{value!r}"
    path = folder / f"p_{dz}_{off}_{rst}_{dz_dn}{tag}.params"
    path.write_text(text)
    return path


def run(folder, offsets, pfile, double=False, no_release=False, charges=False):
    """({offset: (up2, dn2, upd, dnd widths in ps, both)}, assertions[, {offset: charge fC}])."""
    ofile = folder / "offsets.txt"
    ofile.write_text("".join(f"{o}\n" for o in offsets))
    cmd = [str(folder / "obj" / "aid_tb"), f"+params={pfile}", f"+offsets={ofile}"]
    if double:
        cmd.append("+double")
    if no_release:
        cmd.append("+no_release")
    out = subprocess.run(cmd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, cwd=folder)
    assert out.returncode == 0, out.stdout[-2000:]
    rows, qs, end = {}, {}, None
    for line in out.stdout.splitlines():
        w = line.split()
        if w[:1] == ["ROW"]:
            rows[float(w[1])] = tuple(float(x) for x in w[2:6]) + (int(w[6]),)
            qs[float(w[1])] = float(w[7])
        m = re.match(r"END assertions = (\d+)", line)
        if m:
            end = int(m.group(1))
    assert end is not None, out.stdout[-2000:]
    return (rows, end, qs) if charges else (rows, end)


def test_dead_zone_edges_and_widths(tb):
    offsets = [45.0, 41.0, 38.0, 100.0, -45.0, -41.0, -38.0, -100.0, 0.0, 1.7]
    rows, end = run(tb, offsets, params(tb))
    assert end == 0
    for o in offsets:
        up2, dn2, upd, dnd, both = rows[o]
        assert both == 0
        lead = o - OFF                      # up2 leads dn2 by this much
        assert up2 == pytest.approx(max(lead, 0) + RST, abs=0.01)
        assert dn2 == pytest.approx(max(-lead, 0) + RST, abs=0.01)
        assert upd == pytest.approx(max(o - DZ, 0.0), abs=0.01)
        assert dnd == pytest.approx(max(-o - DZ, 0.0), abs=0.01)
    # the figures themselves, so that a slip in the formula above is caught too
    assert rows[45.0][2] == pytest.approx(5.3, abs=0.01)
    assert rows[-45.0][3] == pytest.approx(5.3, abs=0.01)
    assert rows[100.0][2] == pytest.approx(60.3, abs=0.01)
    assert rows[38.0][2] == 0 and rows[-38.0][3] == 0


def test_reset_width_does_not_move_the_dead_zone(tb):
    rows, end = run(tb, [45.0, -45.0], params(tb, rst=30.0))
    assert end == 0
    assert rows[45.0][2] == pytest.approx(5.3, abs=0.01)
    assert rows[-45.0][3] == pytest.approx(5.3, abs=0.01)
    assert rows[45.0][1] == pytest.approx(30.0, abs=0.01)


def test_edge_on_a_set_side_is_ignored(tb):
    # div leads by 151.7 ps; a second div edge comes while both sides are set: the
    # reset still comes pfd_rst_s after up2, and no both_sides
    rows, end = run(tb, [-150.0], params(tb), double=True)
    assert end == 0
    up2, dn2, upd, dnd, both = rows[-150.0]
    assert both == 0
    assert up2 == pytest.approx(RST, abs=0.01)
    assert dn2 == pytest.approx(150.0 + OFF + RST, abs=0.01)
    assert dnd == pytest.approx(150.0 - DZ, abs=0.01)


def test_defaults_are_todays_pfd(tb):
    # no pfd_offset_s or pfd_rst_s: analog/pfd.sp's tt figures, +1.7 ps and 46.4 ps
    text = re.sub(r"(?m)^(pfd_offset_s|pfd_rst_s) .*\n", "", BASE.read_text())
    text = re.sub(r"(?m)^dead_zone_s .*$", f"dead_zone_s {DZ}e-12", text)
    path = tb / "defaults.params"
    path.write_text(text)
    rows, end = run(tb, [0.0, 45.0], path)
    assert end == 0
    assert rows[0.0][0] == pytest.approx(46.4, abs=0.01)          # up2 lags by 1.7 ps
    assert rows[0.0][1] == pytest.approx(46.4 + 1.7, abs=0.01)
    assert rows[45.0][2] == pytest.approx(45.0 - DZ, abs=0.01)


def test_dead_zone_inside_the_balance_offset_is_refused(tb):
    rows, end = run(tb, [45.0], params(tb, dz=1.5, off=1.7))
    assert end >= 1 and not rows
    # the down side's own dead zone must hold the balance point too (here -1.7 ps)
    rows, end = run(tb, [45.0], params(tb, dz=20.0, off=-1.7, dz_dn=1.5))
    assert end >= 1 and not rows


def test_sides_of_unequal_dead_zones(tb):
    # dead_zone_s 17 ps (up), dead_zone_dn_s 27 ps (down): upd for o > 17, dnd for o < -27,
    # whichever way round the two are
    for up, dn in ((17.0, 27.0), (27.0, 17.0)):
        offsets = [up + 5.0, up - 2.0, -(dn + 5.0), -(dn - 2.0), -(up + 5.0)]
        rows, end = run(tb, offsets, params(tb, dz=up, dz_dn=dn))
        assert end == 0
        assert rows[up + 5.0][2] == pytest.approx(5.0, abs=0.01)
        assert rows[up - 2.0][2] == 0
        assert rows[-(dn + 5.0)][3] == pytest.approx(5.0, abs=0.01)
        assert rows[-(dn - 2.0)][3] == 0
        # -(up + 5) passes dnd only when it lies beyond the down side's dead zone
        assert rows[-(up + 5.0)][3] == pytest.approx(max(up + 5.0 - dn, 0.0), abs=0.01)


def test_missing_parameter_file_fails(tb):
    rows, end = run(tb, [45.0], tb / "no_such.params")
    assert end >= 1 and not rows




def test_refd_of_dens_own_cycle_is_not_paired(tb):
    # den rises 500 ps before refd(k), as on its ref_buf edge: the PFD is held in reset
    # until refd(k)'s fall (analog/pfd.sp), so neither refd(k) nor a div edge of that
    # cycle sets a side, and refd(k + 1) pairs with its div edge as ever. Released at den,
    # refd(k) would pair with that div edge: upd 5.3 ps in the first row.
    rows, end = run(tb, [45.0, 46.0], params(tb), no_release=True)
    assert end == 0
    assert rows[45.0] == (0.0, 0.0, 0.0, 0.0, 0)
    up2, dn2, upd, dnd, both = rows[46.0]
    assert up2 == pytest.approx(46.0 - OFF + RST, abs=0.01)
    assert upd == pytest.approx(46.0 - DZ, abs=0.01)
    assert dnd == 0 and both == 0
    # with the release cycle first (the default) the first row pairs at once
    rows, end = run(tb, [45.0], params(tb))
    assert end == 0
    assert rows[45.0][2] == pytest.approx(45.0 - DZ, abs=0.01)


# ---------------------------------------------------------------- the creator's first width,
# the aid pump's lost width

OFFSETS = [45.0, 41.0, 38.0, 100.0, -45.0, -41.0, -38.0, -100.0, 0.0]


def test_defaults_reproduce_todays_widths_and_charge(tb):
    # no new name, and every new name at 0: the same rows, each pulse o - 39.7 ps wide,
    # moving 0.018 fC a ps of it
    zeros = {n: 0.0 for n in ("aid_w0_s", "aid_w0_dn_s", "aid_wp_s", "aid_wp_dn_s", "gate_w_s", "gate_w_dn_s")}
    rows, end, qs = run(tb, OFFSETS, params(tb), charges=True)
    rows0, end0, qs0 = run(tb, OFFSETS, params(tb, extra=zeros), charges=True)
    assert end == 0 and end0 == 0
    assert rows == rows0 and qs == qs0
    assert rows[100.0][2] == pytest.approx(60.3, abs=0.01)
    assert qs[100.0] == pytest.approx(60.3 * I_FC_PS, abs=1e-4)        # 1.0854 fC
    assert qs[-100.0] == pytest.approx(-60.3 * I_FC_PS, abs=1e-4)
    assert qs[45.0] == pytest.approx(5.3 * I_FC_PS, abs=1e-4)
    assert qs[38.0] == 0 and qs[0.0] == 0


def test_first_width_widens_passing_pulses_only(tb):
    # aid_w0_s 12 ps (the down side takes it too): a passing pulse 12 ps wider, the dead
    # zone where it was (38 ps still passes nothing, 41 ps passes 1.3 + 12 ps)
    rows, end = run(tb, OFFSETS, params(tb, extra={"aid_w0_s": 12e-12}))
    assert end == 0
    for o in OFFSETS:
        up2, dn2, upd, dnd, both = rows[o]
        assert both == 0
        assert upd == pytest.approx(12.0 + o - DZ if o > DZ else 0.0, abs=0.01)
        assert dnd == pytest.approx(12.0 - o - DZ if -o > DZ else 0.0, abs=0.01)
    assert rows[41.0][2] == pytest.approx(13.3, abs=0.01)
    assert rows[-100.0][3] == pytest.approx(72.3, abs=0.01)
    # the PFD's own outputs do not move
    assert rows[100.0][0] == pytest.approx(100.0 - OFF + RST, abs=0.01)


def test_first_widths_of_each_side(tb):
    # unequal first widths, whichever way round: each side takes its own
    for up, dn in ((12.0, 5.0), (5.0, 12.0)):
        rows, end = run(tb, [45.0, -45.0, 38.0, -38.0],
                        params(tb, extra={"aid_w0_s": up * 1e-12, "aid_w0_dn_s": dn * 1e-12}))
        assert end == 0
        assert rows[45.0][2] == pytest.approx(up + 5.3, abs=0.01) and rows[45.0][3] == 0
        assert rows[-45.0][3] == pytest.approx(dn + 5.3, abs=0.01) and rows[-45.0][2] == 0
        assert rows[38.0][2] == 0 and rows[-38.0][3] == 0


def test_first_width_is_cut_by_the_pfds_reset(tb):
    # aid_w0 40 ps past a reset of 30 ps: the output ends with up2 (dn2), 30 ps after
    # the lagging edge
    rows, end = run(tb, [100.0, -100.0], params(tb, rst=30.0, extra={"aid_w0_s": 40e-12}))
    assert end == 0
    assert rows[100.0][2] == pytest.approx(60.3 + 30.0, abs=0.01)
    assert rows[-100.0][3] == pytest.approx(60.3 + 30.0, abs=0.01)
    assert rows[100.0][4] == 0 and rows[-100.0][4] == 0


def test_lost_width_of_the_aid_pump(tb):
    # aid_wp_s 11 ps: widths 5.3 and 1.3 ps move nothing, 12.3 ps (o = 52) moves
    # 1.3 ps' worth, 60.3 ps 49.3 ps' worth; widths themselves unchanged
    rows, end, qs = run(tb, [45.0, 41.0, 52.0, 100.0, -52.0, -100.0],
                        params(tb, extra={"aid_wp_s": 11e-12}), charges=True)
    assert end == 0
    assert qs[45.0] == 0 and qs[41.0] == 0
    assert qs[52.0] == pytest.approx(1.3 * I_FC_PS, abs=1e-5)          # 0.0234 fC
    assert qs[100.0] == pytest.approx(49.3 * I_FC_PS, abs=1e-4)        # 0.8874 fC
    assert qs[-52.0] == pytest.approx(-1.3 * I_FC_PS, abs=1e-5)        # the down side takes it too
    assert qs[-100.0] == pytest.approx(-49.3 * I_FC_PS, abs=1e-4)
    assert rows[100.0][2] == pytest.approx(60.3, abs=0.01)


def test_lost_widths_of_each_side_with_first_widths(tb):
    # aid_w0 12 ps, and unequal lost widths in both orders: o = 45 gives 17.3 ps pulses
    for up, dn in ((11.0, 16.0), (16.0, 11.0)):
        rows, end, qs = run(tb, [45.0, -45.0, 100.0, -100.0],
                            params(tb, extra={"aid_w0_s": 12e-12, "aid_wp_s": up * 1e-12,
                                              "aid_wp_dn_s": dn * 1e-12}), charges=True)
        assert end == 0
        assert qs[45.0] == pytest.approx(max(17.3 - up, 0.0) * I_FC_PS, abs=1e-5)
        assert qs[-45.0] == pytest.approx(-max(17.3 - dn, 0.0) * I_FC_PS, abs=1e-5)
        assert qs[100.0] == pytest.approx((72.3 - up) * I_FC_PS, abs=1e-4)
        assert qs[-100.0] == pytest.approx(-(72.3 - dn) * I_FC_PS, abs=1e-4)


@pytest.mark.parametrize("name", ["aid_w0_s", "aid_w0_dn_s", "aid_wp_s", "aid_wp_dn_s", "gate_w_s", "gate_w_dn_s"])
def test_negative_or_unit_slipped_widths_are_refused(tb, name):
    for value in (-1e-12, 12.0):        # below zero; 12 "ps" written as seconds
        rows, end = run(tb, [45.0], params(tb, extra={name: value}))
        assert end >= 1 and not rows
