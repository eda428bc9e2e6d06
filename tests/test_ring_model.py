"""Known answers for the model ring's start (model/ring_model.sv), driven by
tests/ring_tb.sv under Verilator: ren rises (on a ref_buf edge) at 1000 ps; refd follows
55 ps later (refd_delay_s's default: tests/cases/tt_nominal.params has none). The first
rising edge comes one ring period after refd when the set gives no ring_start_s (the held
ring falls once, then rises: analog/ring.sp), ring_start_s after refd when it gives one;
no edge comes before it, and the later ones are a period apart.
"""

import re
import subprocess
from pathlib import Path

import pytest

import model_tb

ROOT = Path(__file__).resolve().parent.parent
BASE = ROOT / "tests" / "cases" / "tt_nominal.params"
REN, REFD = 1000.0, 55.0


@pytest.fixture(scope="module")
def tb(tmp_path_factory):
    return model_tb.shared(tmp_path_factory, "ring_tb", "ring_model.sv", "ring model")


def params(folder, name, extra=""):
    text = re.sub(r"(?m)^ring_start_s .*\n", "", BASE.read_text())
    path = folder / f"{name}.params"
    path.write_text(text + extra)
    return path


def run(folder, pfile, **args):
    cmd = [str(folder / "obj" / "ring_tb"), f"+params={pfile}", f"+ren_ps={REN}"] + \
          [f"+{k}={v}" for k, v in args.items()]
    out = subprocess.run(cmd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, cwd=folder)
    assert out.returncode == 0, out.stdout[-2000:]
    edges, freq, end = [], None, None
    for line in out.stdout.splitlines():
        w = line.split()
        if w[:1] == ["EDGE"]:
            edges.append(float(w[1]))
        elif w[:1] == ["FREQ"]:
            freq = float(w[1])
        elif w[:1] == ["END"]:
            end = int(w[3])
    assert end is not None, out.stdout[-2000:]
    return edges, freq, end


@pytest.mark.parametrize("band, vctl", [(5, 0.35), (10, 0.30)])
def test_default_start_is_one_period_after_refd(tb, band, vctl):
    edges, f, end = run(tb, params(tb, "default"), band=band, vctl=vctl)
    assert end == 0
    period = 1000.0 / f
    assert edges[0] == pytest.approx(REN + REFD + period, abs=0.05)
    assert [b - a for a, b in zip(edges, edges[1:])] == pytest.approx([period] * (len(edges) - 1), abs=0.05)
    # not refd + 30 ps (the former default) nor refd itself
    assert edges[0] - REN - REFD > 0.5 * period


def test_given_start_short_and_long(tb):
    edges, f, end = run(tb, params(tb, "short", "ring_start_s 30e-12\n"), band=5, vctl=0.35)
    assert end == 0
    assert edges[0] == pytest.approx(REN + REFD + 30.0, abs=0.05)
    # more than half a period after ren: the held ring's first fall half a period before
    edges, f, end = run(tb, params(tb, "long", "ring_start_s 250e-12\n"), band=5, vctl=0.35)
    assert end == 0
    assert edges[0] == pytest.approx(REN + REFD + 250.0, abs=0.05)
    assert edges[1] - edges[0] == pytest.approx(1000.0 / f, abs=0.05)


def test_missing_file_fails(tb):
    edges, _, end = run(tb, tb / "no_such.params")
    assert end >= 1 and edges == []
