"""Known answers for the model of the hand-over gate (model/aidgate_model.sv), driven by
tests/aidgate_tb.sv under Verilator: an aid pulse (upd or dnd) in a cycle with aen high
holds the pump pulse of the next cycle (pg low 300 ps after ref_buf's rise, where the
pump pulse starts); pg never changes while ref_buf is high; with aen low nothing holds.
With a catch width (gate_w_s, gate_w_dn_s) only a pulse that has lasted it, outside the
clear window (ref_buf's rise to refd's, 70 ps later in the bench), sets the catcher.
"""

import subprocess

import pytest

import model_tb


@pytest.fixture(scope="module")
def tb(tmp_path_factory):
    return model_tb.build(tmp_path_factory, "aidgate_tb", "aidgate_model.sv", "gate model")


def run(folder, rows, name="rows.txt", gate_w=None, gate_w_dn=None):
    """rows: (aen, what, at ps, width ps) a cycle; gate_w, gate_w_dn: the catch widths (ps,
    None: not given); returns ([pg a cycle], [cuts], end seen, text)."""
    path = folder / name
    path.write_text("".join(f"{a} {w} {t} {d}\n" for a, w, t, d in rows))
    cmd = [str(folder / "obj" / "aidgate_tb"), f"+rows={path}"]
    if gate_w is not None:
        cmd.append(f"+gate_w_ps={gate_w}")
    if gate_w_dn is not None:
        cmd.append(f"+gate_w_dn_ps={gate_w_dn}")
    out = subprocess.run(cmd,
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, cwd=folder)
    assert out.returncode == 0, out.stdout[-2000:]
    pg, cuts, end = [], [], False
    for line in out.stdout.splitlines():
        w = line.split()
        if w[:1] == ["ROW"]:
            pg.append(int(w[2]))
        elif w[:1] == ["LOW"]:
            cuts.append(line)
        elif w[:1] == ["END"]:
            end = True
    return pg, cuts, end, out.stdout


NONE = (1, "none", 0, 0)


def test_an_aid_pulse_holds_the_next_pump_pulse(tb):
    rows = [NONE, (1, "up", 150, 5), NONE, (1, "dn", 100, 30), NONE, NONE]
    pg, cuts, end, text = run(tb, rows)
    assert end, text
    assert pg == [1, 1, 0, 1, 0, 1]
    assert cuts == []


def test_aen_low_holds_nothing(tb):
    rows = [(0, "up", 150, 40), (0, "dn", 100, 40), (0, "none", 0, 0), NONE]
    pg, cuts, end, _ = run(tb, rows)
    assert end and pg == [1, 1, 1, 1] and cuts == []


def test_aen_falling_before_the_next_cycle_releases_it(tb):
    # the pulse of cycle 0 would hold cycle 1, but aen falls before cycle 1's ref_buf rise
    rows = [(1, "up", 150, 40), (0, "none", 0, 0), (0, "none", 0, 0)]
    pg, cuts, end, _ = run(tb, rows)
    assert end and pg == [1, 1, 1] and cuts == []


def test_a_pulse_in_the_low_half_and_one_across_the_clear_window(tb):
    # dnd at 3000 ps (ref_buf low): the next cycle held
    pg, cuts, end, _ = run(tb, [(1, "dn", 3000, 50), NONE, NONE])
    assert end and pg == [1, 0, 1] and cuts == []
    # dnd from 3900 ps for 300 ps: across the next rise of ref_buf and its clear window,
    # so the next two cycles are held (the pulse sets the catcher again after refd)
    pg, cuts, end, _ = run(tb, [(1, "dn", 3900, 300), NONE, NONE, NONE])
    assert end and pg == [1, 0, 0, 1] and cuts == []


def test_a_pulse_inside_the_clear_window_is_cleared(tb):
    # 20 to 50 ps after ref_buf's rise, before refd (70 ps): the window clears it (no aid
    # pulse of the circuit lies wholly there: analog/aidgate.sp)
    pg, cuts, end, _ = run(tb, [(1, "dn", 20, 30), NONE])
    assert end and pg == [1, 1] and cuts == []


def test_missing_rows_file_fails(tb):
    out = subprocess.run([str(tb / "obj" / "aidgate_tb"), f"+rows={tb / 'none.txt'}"],
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, cwd=tb)
    assert "ERROR" in out.stdout and "END" not in out.stdout


# ---------------------------------------------------------------- the catch width

WIDTHS = [(1, "up", 150, 1), NONE, (1, "up", 150, 7), NONE, (1, "up", 150, 9), NONE,
          (1, "dn", 100, 1), NONE, (1, "dn", 100, 7), NONE, (1, "dn", 100, 9), NONE]


def test_defaults_hold_on_any_pulse(tb):
    # no catch width, or 0: a 1 ps pulse holds the next cycle as a 9 ps one does
    for kw in ({}, {"gate_w": 0.0}, {"gate_w": 0.0, "gate_w_dn": 0.0}):
        pg, cuts, end, text = run(tb, WIDTHS, **kw)
        assert end, text
        assert pg == [1, 0] * 6 and cuts == []


def test_catch_width_holds_only_pulses_that_last_it(tb):
    # gate_w 8 ps on both sides: 1 and 7 ps pass unheld, 9 ps holds
    pg, cuts, end, text = run(tb, WIDTHS, gate_w=8.0)
    assert end, text
    assert pg == [1, 1, 1, 1, 1, 0, 1, 1, 1, 1, 1, 0] and cuts == []
    # 30 ps: none of them; a 31 ps dnd and a 100 ps upd do
    pg, cuts, end, _ = run(tb, WIDTHS + [(1, "dn", 100, 31), NONE, (1, "up", 150, 100), NONE], gate_w=30.0)
    assert end and pg == [1] * 13 + [0, 1, 0] and cuts == []


def test_catch_widths_of_each_side(tb):
    # unequal widths, whichever way round: a 12 ps pulse holds on the side whose width is
    # 10 ps and not on the one whose width is 20 ps
    rows = [(1, "up", 150, 12), NONE, (1, "dn", 100, 12), NONE]
    pg, cuts, end, _ = run(tb, rows, gate_w=10.0, gate_w_dn=20.0)
    assert end and pg == [1, 0, 1, 1] and cuts == []
    pg, cuts, end, _ = run(tb, rows, gate_w=20.0, gate_w_dn=10.0)
    assert end and pg == [1, 1, 1, 0] and cuts == []
    # gate_w_dn_s alone leaves the up side at the default (any pulse)
    pg, cuts, end, _ = run(tb, rows, gate_w_dn=20.0)
    assert end and pg == [1, 0, 1, 1] and cuts == []
    # gate_w_s alone sets the down side's too
    pg, cuts, end, _ = run(tb, rows, gate_w=20.0)
    assert end and pg == [1, 1, 1, 1] and cuts == []


def test_catch_width_across_the_clear_window(tb):
    # gate_w 30 ps, the window from ref_buf's rise to refd's (70 ps): a dnd from 20 to
    # 120 ps has lasted 30 ps inside the window and sets the catcher at its end; one from
    # 60 to 85 ps (25 ps) never lasts 30; one from 60 to 95 ps lasts 30 at 90 ps, outside
    pg, cuts, end, _ = run(tb, [(1, "dn", 20, 100), NONE, (1, "dn", 60, 25), NONE, (1, "dn", 60, 35), NONE],
                           gate_w=30.0)
    assert end and pg == [1, 0, 1, 1, 1, 0] and cuts == []
