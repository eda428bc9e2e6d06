"""Known answers for the per-seed mismatch copies of cells (benches/mismatch.py)."""

import os
import re
import subprocess
import sys
from pathlib import Path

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


def test_every_device_gets_its_own_offset_keyed_by_its_name():
    subckts = mismatch.parse_subckts(NETLIST)
    text, names, record = mismatch.seed_netlist(subckts, ["blk"], "s01", 7, 12e-3)
    # two devices of blk and two in each of the two cell instances
    paths = ["blk.Nn1", "blk.Np1", "blk.xi1.NM0", "blk.xi1.NM1", "blk.xi2.NM0", "blk.xi2.NM1"]
    assert [path for path, _ in record] == paths
    expected = [mismatch.offset(7, p, 12e-3) for p in paths]
    assert [dvt for _, dvt in record] == pytest.approx(expected, abs=1e-15)
    assert len(set(expected)) == 6
    # delvtrand lowers |Vth|: it is written as minus the threshold shift
    new = mismatch.parse_subckts(text)
    assert delvt(new["blk__s01"]) == pytest.approx([-v for v in expected[:2]], abs=1e-8)
    assert delvt(new["cell__s01__xi1"]) == pytest.approx([-v for v in expected[2:4]], abs=1e-8)
    assert delvt(new["cell__s01__xi2"]) == pytest.approx([-v for v in expected[4:6]], abs=1e-8)
    assert names == {"blk": "blk__s01"}


def test_the_key_is_the_seed_and_the_name_through_sha256():
    # a known answer: seed 1, pump.nmp_a; the key is the lower-case name's SHA-256
    key = mismatch.name_key("pump.Nmp_a")
    digest = __import__("hashlib").sha256(b"pump.nmp_a").digest()
    assert key == [int.from_bytes(digest[i:i + 4], "little") for i in (0, 4, 8, 12)]
    rng = np.random.default_rng(np.random.SeedSequence([1] + key))
    assert mismatch.offset(1, "pump.Nmp_a", 12e-3) == pytest.approx(float(rng.normal(0, 12e-3)), abs=1e-15)
    assert mismatch.offset(1, "PUMP.NMP_A", 12e-3) == mismatch.offset(1, "pump.Nmp_a", 12e-3)
    # linear in sigma: the same normal draw scaled
    assert mismatch.offset(1, "pump.Nmp_a", 24e-3) == pytest.approx(2 * mismatch.offset(1, "pump.Nmp_a", 12e-3))


def test_the_offset_does_not_change_between_interpreters():
    # Python's own hash() of a string changes with PYTHONHASHSEED; the draw must not
    code = ("import sys; sys.path.insert(0, 'benches'); import mismatch; "
            "print(repr(mismatch.offset(5, 'wingen.Nn_w1_w0', 0.012)))")
    root = Path(__file__).resolve().parent.parent
    values = {subprocess.run([sys.executable, "-c", code], cwd=root, capture_output=True, text=True, check=True,
                             env=dict(os.environ, PYTHONHASHSEED=str(h))).stdout.strip() for h in (1, 2)}
    assert values == {repr(mismatch.offset(5, "wingen.Nn_w1_w0", 0.012))}


def test_a_device_added_elsewhere_leaves_every_other_offset_alone():
    # two more devices: one ahead of Nn1 in blk, one in the cell (so in both of its instances)
    grown = NETLIST.replace("Nn1 y a vss vss nmos_rvt l=20n nfin=2",
                            "Nx0 y a vss vss nmos_rvt l=20n nfin=1\nNn1 y a vss vss nmos_rvt l=20n nfin=2")
    grown = grown.replace("NM1 Y A VDD VDD pmos_rvt", "NM9 Y A VSS VSS nmos_rvt l=2e-08 nfin=1\nNM1 Y A VDD VDD pmos_rvt")
    _, _, before = mismatch.seed_netlist(mismatch.parse_subckts(NETLIST), ["blk"], "s", 4, 12e-3)
    _, _, after = mismatch.seed_netlist(mismatch.parse_subckts(grown), ["blk"], "s", 4, 12e-3)
    after = dict(after)
    assert len(after) == len(before) + 3
    for path, dvt in before:
        assert after[path] == dvt
    # the order-keyed draw of one generator would have moved all but the first two here
    assert {"blk.Nx0", "blk.xi1.NM9", "blk.xi2.NM9"} <= set(after)


def test_names_and_seeds_give_different_offsets():
    assert mismatch.offset(3, "pac.Nub1", 12e-3) != mismatch.offset(3, "pac.Nub2", 12e-3)
    assert mismatch.offset(3, "pac.Nub1", 12e-3) != mismatch.offset(4, "pac.Nub1", 12e-3)
    # the same device name in two cell instances is two names
    assert mismatch.offset(3, "pac.xui1.NM0", 12e-3) != mismatch.offset(3, "pac.xui2.NM0", 12e-3)
    # seeds and names far apart are uncorrelated
    a = np.array([mismatch.offset(1, f"blk.N{i}", 1.0) for i in range(2000)])
    b = np.array([mismatch.offset(2, f"blk.N{i}", 1.0) for i in range(2000)])
    assert abs(np.corrcoef(a, b)[0, 1]) < 0.1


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
    assert all(x != y for (_, x), (_, y) in zip(a, c))


def test_the_drawn_sigma_is_the_one_asked_for():
    # over many instances at one seed, and over many seeds for one instance
    draw = mismatch.Draw(11, 12e-3)
    values = [draw.next(f"blk.N{i}") for i in range(20000)]
    # a sigma of 6 or 24 mV (a factor of 2) is far outside this
    assert np.std(values) == pytest.approx(12e-3, rel=0.03)
    assert abs(np.mean(values)) < 0.5e-3
    across = [mismatch.offset(s, "pump.Nmp_a", 12e-3) for s in range(1, 5001)]
    assert np.std(across) == pytest.approx(12e-3, rel=0.05)
    assert abs(np.mean(across)) < 0.7e-3


def test_a_name_drawn_twice_fails():
    draw = mismatch.Draw(1, 12e-3)
    draw.next("blk.Nn1")
    with pytest.raises(spice.SimulationError, match="drawn twice"):
        draw.next("BLK.NN1")
    twice = NETLIST.replace("Np1 y a vdd vdd pmos_rvt", "Nn1 y a vdd vdd pmos_rvt")
    with pytest.raises(spice.SimulationError, match="drawn twice"):
        mismatch.seed_netlist(mismatch.parse_subckts(twice), ["blk"], "s", 1, 12e-3)


@pytest.mark.parametrize("seed", [-1, 1.5, "1", True, None])
def test_a_seed_that_is_not_a_whole_number_fails(seed):
    with pytest.raises(spice.SimulationError):
        mismatch.Draw(seed, 12e-3)
    with pytest.raises(spice.SimulationError):
        mismatch.offset(seed, "blk.Nn1", 12e-3)


@pytest.mark.parametrize("name", ["", "  ", None])
def test_a_missing_name_fails(name):
    with pytest.raises(spice.SimulationError):
        mismatch.Draw(1, 12e-3).next(name)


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
