"""The lock and step plots (benches/plot_lock.py, plot_step.py) on records with known
content: a good record gives a picture, a missing or garbled one fails, and values
beyond the axis are counted, not dropped."""

import numpy as np
import pytest

import loop_measure as lm
import plot_lock
import plot_step
import spice

T_REF = 4e-9


def lock_record(path, offsets_ps, lock_ps=5.0):
    edges = 20e-9 + np.arange(len(offsets_ps)) * T_REF
    lm.write_lock_csv(path, edges, np.array(offsets_ps) * 1e-12, np.array([0.0, 1e-6]), np.array([0.35, 0.36]),
                      lock_point=lock_ps * 1e-12)


def step_record(path, dev_ps, model_ps, step_cycle):
    t = np.arange(len(dev_ps)) * T_REF
    model = None if model_ps is None else np.array(model_ps, float) * 1e-12
    lm.write_step_csv(path, t, np.array(dev_ps) * 1e-12, model, step_cycle)


def test_a_lock_record_gives_a_picture(tmp_path):
    lock_record(tmp_path / "l.csv", [60, 30, 12, 6, 5, 4, 4000, 5])
    plot_lock.plot(tmp_path / "l.csv", tmp_path / "l.png", "test")
    assert (tmp_path / "l.png").stat().st_size > 1000


@pytest.mark.parametrize("model", [None, [np.nan, np.nan, 1, -30, -12, -3]])
def test_a_step_record_with_or_without_the_model_gives_a_picture(tmp_path, model):
    step_record(tmp_path / "s.csv", [3, 2, 1, -31, -15, -4], model, 3)
    plot_step.plot(tmp_path / "s.csv", tmp_path / "s.png", "test")
    assert (tmp_path / "s.png").stat().st_size > 1000


def test_values_beyond_the_axis_are_counted_on_both_sides():
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots()
    y = np.array([0.0, 5.0, 50.0, -4000.0, -9.0, np.nan])
    assert plot_lock.clipped(ax, np.arange(y.size), y, "x") == 2
    assert plot_lock.clipped(ax, np.arange(y.size), -y, "y") == 2
    assert "2 beyond" in ax.lines[0].get_label()
    plt.close(fig)


@pytest.mark.parametrize("name, plot", [("lock", plot_lock.plot), ("step", plot_step.plot)])
def test_a_missing_record_fails(tmp_path, name, plot):
    with pytest.raises(spice.SimulationError):
        plot(tmp_path / f"{name}.csv", tmp_path / f"{name}.png", "test")
    assert not (tmp_path / f"{name}.png").exists()


@pytest.mark.parametrize("name, plot, text", [
    ("lock", plot_lock.plot, "time_ns,offset_ps,from_lock_ps,vctl_v\n0,1,1,0.3\n4,x,2,0.3\n"),
    ("step", plot_step.plot, "cycle,time_ns,step,transistors_ps,model_ps\n0,0,0,1,1\n1,4,1,,1\n")])
def test_a_garbled_record_fails(tmp_path, name, plot, text):
    (tmp_path / f"{name}.csv").write_text(text)
    with pytest.raises(spice.SimulationError):
        plot(tmp_path / f"{name}.csv", tmp_path / f"{name}.png", "test")


def test_the_command_line_fails_on_a_missing_record(tmp_path, monkeypatch):
    monkeypatch.setattr("sys.argv", ["plot_step.py", str(tmp_path / "none.csv"), str(tmp_path / "o.png"), "t"])
    with pytest.raises(SystemExit) as stop:
        plot_lock.command_line(plot_step.plot, "usage")
    assert stop.value.code == 1
