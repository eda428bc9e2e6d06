"""Known answers for the per-seed mismatch copies of cells (benches/mismatch.py)."""

import re

import numpy as np
import pytest

import mismatch
import spice

NETLIST = """* a made-up block with a kit-like cell inside
.subckt cell VSS VDD A Y
NM0 Y A VSS VSS nmos_rvt l=2e-08 nfin=3 $x=0.071 $y=0.027
NM1 Y A VDD VDD pmos_rvt l=2e-08 nfin=3 $x=0.071 $y=0.162
x_PM_cell%A vss A PM_cell%A
.ends cell
.subckt PM_cell%A vss a
r1 a vss 10
.ends PM_cell%A
.subckt blk a y vdd vss
Nn1 y a vss vss nmos_rvt l=20n nfin=2
Np1 y a vdd vdd pmos_rvt l=20n nfin=2
+ m=2
Xi1 vss vdd y z cell
Xi2 vss vdd z w cell
C1 y vss {cwire}
.ends blk
"""


def delvt(lines):
    return [float(m.group(1)) for m in (re.search(r"delvtrand=(\S+)", line) for line in lines) if m]


def test_every_device_gets_its_own_offset_in_a_fixed_order():
    subckts = mismatch.parse_subckts(NETLIST)
    text, names, record = mismatch.seed_netlist(subckts, ["blk"], "s01", 7, 12e-3)
    # two devices of blk and two in each of the two cell instances
    assert [path for path, _ in record] == ["blk.Nn1", "blk.Np1", "blk.xi1.NM0", "blk.xi1.NM1",
                                           "blk.xi2.NM0", "blk.xi2.NM1"]
    expected = np.random.default_rng(7).normal(0, 12e-3, 6)
    assert [dvt for _, dvt in record] == pytest.approx(list(expected), abs=1e-12)
    # delvtrand lowers |Vth|: it is written as minus the threshold shift
    new = mismatch.parse_subckts(text)
    assert delvt(new["blk__s01"]) == pytest.approx(list(-expected[:2]), abs=1e-8)
    assert delvt(new["cell__s01__xi1"]) == pytest.approx(list(-expected[2:4]), abs=1e-8)
    assert delvt(new["cell__s01__xi2"]) == pytest.approx(list(-expected[4:6]), abs=1e-8)
    assert names == {"blk": "blk__s01"}


def test_the_offset_goes_before_a_comment_and_instances_point_to_their_copies():
    subckts = mismatch.parse_subckts(NETLIST)
    text, _, _ = mismatch.seed_netlist(subckts, ["blk"], "s02", 1, 12e-3)
    new = mismatch.parse_subckts(text)
    nm0 = [l for l in new["cell__s02__xi1"] if l.startswith("NM0")][0]
    assert nm0.index("delvtrand") < nm0.index("$x")
    blk = new["blk__s02"]
    assert any(l.split()[0] == "Xi1" and l.split()[-1] == "cell__s02__xi1" for l in blk)
    assert any(l.split()[0] == "Xi2" and l.split()[-1] == "cell__s02__xi2" for l in blk)
    # the continuation line was joined: m=2 stays on the device
    assert any(l.startswith("Np1") and "m=2" in l and "delvtrand" in l for l in blk)
    # the parasitic block holds no device and is shared, not copied
    assert "pm_cell%a__s02" not in new
    assert new["blk__s02"][-1].strip().lower() == ".ends blk__s02"


def test_seeds_differ_and_repeat():
    subckts = mismatch.parse_subckts(NETLIST)
    _, _, a = mismatch.seed_netlist(subckts, ["blk"], "a", 3, 12e-3)
    _, _, b = mismatch.seed_netlist(subckts, ["blk"], "b", 3, 12e-3)
    _, _, c = mismatch.seed_netlist(subckts, ["blk"], "c", 4, 12e-3)
    assert [v for _, v in a] == [v for _, v in b]
    assert [v for _, v in a] != [v for _, v in c]


def test_the_drawn_sigma_is_the_one_asked_for():
    draw = mismatch.Draw(11, 12e-3)
    values = [draw.next("d") for _ in range(20000)]
    # a sigma of 6 or 24 mV (a factor of 2) is far outside this
    assert np.std(values) == pytest.approx(12e-3, rel=0.03)
    assert abs(np.mean(values)) < 0.5e-3


@pytest.mark.parametrize("text, error", [
    (NETLIST, "no .subckt"),
    (NETLIST.replace("Nn1 y a vss vss nmos_rvt l=20n nfin=2", "Nn1 y a vss vss nmos_rvt l=20n nfin=2 delvtrand=0.01"),
     "already has delvtrand"),
])
def test_a_missing_block_or_a_device_already_offset_fails(text, error):
    subckts = mismatch.parse_subckts(text)
    blocks = ["nosuch"] if error == "no .subckt" else ["blk"]
    with pytest.raises(spice.SimulationError, match=error):
        mismatch.seed_netlist(subckts, blocks, "s", 1, 12e-3)


@pytest.mark.parametrize("text", [".subckt a x\nN1 x x 0 0 nmos_rvt\n",
                                  ".subckt a x\n.subckt b y\n.ends b\n.ends a\n",
                                  ".subckt a x\nR1 x 0 1\n.ends a\n.subckt a x\nR1 x 0 2\n.ends a\n"])
def test_a_garbled_netlist_fails(text):
    with pytest.raises(spice.SimulationError):
        mismatch.parse_subckts(text)


def test_a_sigma_that_is_not_positive_fails():
    with pytest.raises(spice.SimulationError):
        mismatch.Draw(1, 0.0)
