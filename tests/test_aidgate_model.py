"""Known answers for the model of the hand-over gate (model/aidgate_model.sv), driven by
tests/aidgate_tb.sv under Verilator: an aid pulse (upd or dnd) in a cycle with aen high
holds the pump pulse of the next cycle (pg low 300 ps after ref_buf's rise, where the
pump pulse starts); pg never changes while ref_buf is high; with aen low nothing holds.
"""

import subprocess

import pytest

import model_tb


@pytest.fixture(scope="module")
def tb(tmp_path_factory):
    return model_tb.build(tmp_path_factory, "aidgate_tb", "aidgate_model.sv", "gate model")


def run(folder, rows, name="rows.txt"):
    """rows: (aen, what, at ps, width ps) a cycle; returns ([pg a cycle], [cuts], text)."""
    path = folder / name
    path.write_text("".join(f"{a} {w} {t} {d}\n" for a, w, t, d in rows))
    out = subprocess.run([str(folder / "obj" / "aidgate_tb"), f"+rows={path}"],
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
