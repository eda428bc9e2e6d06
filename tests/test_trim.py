"""The logic's gain trim against the loop-gain analysis: the generated constants of
rtl/eclap_pkg.sv (rtl/make_trim_pkg.py) and the code that the RTL takes (tests/trim_tb.sv
under Verilator) against model/loop_gain.py's trim_code."""

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "rtl"))

import loop_gain as lg  # noqa: E402
import make_trim_pkg as mk  # noqa: E402

PKG = ROOT / "rtl" / "eclap_pkg.sv"


def pkg_int(name, text=None):
    text = PKG.read_text() if text is None else text
    match = re.search(rf"localparam\s+(?:int|longint)\s+{name}\s*=\s*([A-Za-z_0-9]+)\s*;", text)
    assert match, f"no localparam {name} in eclap_pkg.sv"
    value = match.group(1)
    return int(value) if value.isdigit() else pkg_int(value, text)


WIN = pkg_int("TRIM_WIN")
DV = pkg_int("TRIM_STEP_UV") * 1e-6          # the trim's current step at typical (V)
KCNT_MIN = pkg_int("KCNT_MIN")
R1 = lg.design_r1()


def trim_code(kvco, n):
    return lg.trim_code(kvco, n, r1=R1)


def k_local_of(dc, n):
    """The local K_VCO (Hz/V) that the trim assumes for a count difference dc at channel n."""
    return dc * n * lg.F_REF / (DV * WIN) * mk.RHO


# ---------------------------------------------------------------- the generated constants

def test_committed_section_is_the_generators_output():
    text = PKG.read_text()
    assert mk.render(text) == text, "run python3 rtl/make_trim_pkg.py"


def test_check_mode_passes_on_the_committed_package():
    proc = subprocess.run([sys.executable, str(ROOT / "rtl" / "make_trim_pkg.py"), "--check"])
    assert proc.returncode == 0


def test_generated_numbers_known_answer():
    nums = mk.trim_numbers()
    # code 16 is the reference (1.0), code 15 is left out (above code 16), code 0 0.3888
    assert nums["rel"][16] == 1 << 14
    assert nums["rel"][0] == round(0.3888 * (1 << 14))
    assert nums["usable"] == [c for c in range(32) if c != 15]
    assert nums["rel"][15] == 0 and nums["thr"][15] == 0 and nums["thr"][31] == 0
    # the boundary between codes 14 and 16 is their geometric mean
    assert nums["thr"][14] == round(math.sqrt(0.9686 * 1.0) * (1 << 14))
    # 2 pi x 4.35 MHz x 2^14 / (7.8813 nA/ps x 6 kohm x RHO), typed apart from loop_gain
    assert nums["per_v"] == pytest.approx(2 * math.pi * 4.35e6 * 16384 / (7.8813e3 * 6e3 * mk.RHO), abs=1)
    # TRIM_PRODUCT as the package computes it: S x 256 x 2 pi x 4.35 MHz / (GT_REF x R1 x RHO)
    prod = mk.product(nums["per_v"], WIN, mk.STEP_UV)
    assert prod / 16384 == pytest.approx(2 * math.pi * 4.35e6 * mk.STEP_UV * 1e-6 * 256 / (7.8813e3 * 6e3 * mk.RHO),
                                         rel=1e-4)
    # twice the step, twice the product; the scan's step in quarter codes, S / 20 mV x 4
    assert mk.product(nums["per_v"], WIN, 2 * mk.STEP_UV) == pytest.approx(2 * prod, abs=1)
    assert nums["scan_q"] == round(4 * mk.STEP_UV / 20000)
    assert pkg_int("TRIM_SCAN_SC") == 4 and nums["scan_q"] == 25      # 124.19 mV / 20 mV x 4 = 24.84


def test_generator_refuses_missing_marks():
    text = PKG.read_text()
    with pytest.raises(mk.TrimError):
        mk.render(text.replace(mk.BEGIN_MARK, ""))
    with pytest.raises(mk.TrimError):
        mk.render(text.replace(mk.END_MARK, ""))


def test_generator_refuses_a_garbled_table_or_target():
    with pytest.raises(lg.LoopModelError):
        mk.trim_numbers(table=lg.RELATIVE_GAIN[:31])
    with pytest.raises(mk.TrimError):
        mk.trim_numbers(rho=0.0)
    with pytest.raises(mk.TrimError):
        mk.trim_numbers(target=-1.0)
    with pytest.raises(mk.TrimError):
        mk.trim_numbers(step_uv=0)


def test_a_changed_section_is_seen():
    text = PKG.read_text()
    changed = text.replace("localparam longint TRIM_TARGET_PER_V = ", "localparam longint TRIM_TARGET_PER_V = 1")
    assert changed != text and mk.render(changed) != changed


# ---------------------------------------------------------------- the RTL's picks

@pytest.fixture(scope="module")
def rtl_picks(tmp_path_factory):
    """({dc: code} from the RTL (Verilator), its TRIM_PRODUCT), and its TRIM_SCAN_Q kept in
    parse_picks' SCANQ."""
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not on PATH: the RTL's trim can't be run")
    folder = tmp_path_factory.mktemp("trim")
    cmd = ["verilator", "--binary", "-Wall", "-Wno-UNUSEDPARAM", "--top-module", "trim_tb",
           "--Mdir", str(folder / "obj"), "-o", "trim_tb", str(PKG), str(ROOT / "tests" / "trim_tb.sv")]
    build = subprocess.run(cmd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, cwd=folder)
    assert build.returncode == 0, build.stdout[-2000:]
    run = subprocess.run([str(folder / "obj" / "trim_tb")], stdout=subprocess.PIPE,
                         stderr=subprocess.STDOUT, text=True, cwd=folder)
    assert run.returncode == 0, run.stdout[-2000:]
    return parse_picks(run.stdout)


SCANQ = {}


def parse_picks(text):
    picks, product, end = {}, None, False
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("-"):
            continue
        if fields[0] == "PICK" and len(fields) == 3:
            dc, code = int(fields[1]), int(fields[2])
            if dc in picks or not 0 <= code <= 31:
                raise ValueError(f"trim_tb: bad line {line!r}")
            picks[dc] = code
        elif fields[0] == "PRODUCT" and len(fields) == 2:
            product = int(fields[1])
        elif fields[0] == "SCANQ" and len(fields) == 2:
            SCANQ["q"] = int(fields[1])
        elif fields[0] == "END":
            end = True
        else:
            raise ValueError(f"trim_tb: unreadable line {line!r}")
    if not end or product is None or sorted(picks) != list(range(4096)):
        raise ValueError("trim_tb: the run ended early")
    return picks, product


@pytest.mark.parametrize("text", [
    "PRODUCT 5\nPICK 0 31\n",                     # no END, picks missing
    "PRODUCT 5\n" + "".join(f"PICK {d} 0\n" for d in range(4096)) + "PICK 3 0\nEND\n",
    "PICK 0 40\nEND\n",
    "PRODUCT five\nEND\n",
])
def test_parse_picks_refuses_garbled_output(text):
    with pytest.raises(ValueError):
        parse_picks(text)


def test_rtl_scan_step_is_the_generators(rtl_picks):
    # the package's own rounding of 4 x TRIM_STEP_UV / PRE_LSB_UV, as the generator's
    assert SCANQ["q"] == mk.trim_numbers()["scan_q"] == 25


def test_rtl_product_is_the_generators(rtl_picks):
    _, product = rtl_picks
    assert product == mk.product(mk.trim_numbers()["per_v"], WIN, pkg_int("TRIM_STEP_UV"))


def test_rtl_takes_trim_codes_choice(rtl_picks):
    """For every dC the trim can meet, at N = 20, 24 and 28: the RTL's code is trim_code's
    for the K_VCO that dC stands for (exactly, except within the fixed point's rounding
    of a boundary between two codes, where it may be either of the two)."""
    picks, _ = rtl_picks
    inside = 0
    for n in (20, 24, 28):
        for dc in range(KCNT_MIN, 400):
            try:
                code, _ = trim_code(k_local_of(dc, n), n)
            except lg.LoopModelError:
                continue
            inside += 1
            if picks[dc] != code:
                est = [lg.trim_estimate(c, k_local_of(dc, n), n, r1=R1) for c in (picks[dc], code)]
                # a near tie: both codes equally far from the target in ratio
                assert abs(abs(math.log(est[0] / lg.TRIM_TARGET)) - abs(math.log(est[1] / lg.TRIM_TARGET))) < 1e-3, \
                    (n, dc, picks[dc], code)
    assert inside > 3 * 30      # the whole code range was met at each channel


def test_rtl_known_answer_at_typical():
    """analog/lpf.sp's tt row N = 28, band 4: K_VCO 5.05 GHz/V; at the 4.35 MHz target the
    wanted relative gain is 2 pi x 4.35 MHz x 7 GHz / (7.8813 nA/ps x 5.05 GHz/V x 6 kohm)
    = 0.801: code 10 (0.7980), where the table's 4.75 MHz gave code 12."""
    assert trim_code(5.05e9, 28)[0] == 10


def test_rtl_known_answer_dc(rtl_picks):
    picks, _ = rtl_picks
    # K 5.05 GHz/V at N = 28, chord = slope / RHO: dC about 22.9 / RHO
    dc = round(5.05e9 / mk.RHO * DV * WIN / (28 * lg.F_REF))
    assert dc == 23 and abs(picks[dc] - 10) <= 1
    # half the dC wants twice the gain: a code about 10 higher, not the same
    assert picks[dc // 2] >= picks[dc] + 8


@pytest.mark.parametrize("n", [20, 28])
def test_rtl_both_sides_of_the_ends(rtl_picks, n):
    """Beyond each end of the table trim_code raises and the RTL takes the end code;
    just inside, both give the end code."""
    picks, _ = rtl_picks

    def reachable(dc):
        try:
            trim_code(k_local_of(dc, n), n)
            return True
        except lg.LoopModelError:
            return False

    ok = [dc for dc in range(1, 4096) if reachable(dc)]
    lo, hi = ok[0], ok[-1]
    assert ok == list(range(lo, hi + 1))
    # low dC: a low K_VCO, the highest gain (trim_code accepts up to half a code's step
    # beyond the end, and one count there, about dC 11, is 9 % of gain, three to four of
    # the top codes' steps: the lowest reachable dC may give a code up to four below the end)
    assert 27 <= trim_code(k_local_of(lo, n), n)[0] <= 31
    assert picks[lo] == trim_code(k_local_of(lo, n), n)[0]
    assert not reachable(lo - 1) and picks[lo - 1] == 31 and picks[1] == 31
    # high dC: a high K_VCO, the lowest gain
    assert trim_code(k_local_of(hi, n), n)[0] in (0, 1)
    assert picks[hi] == trim_code(k_local_of(hi, n), n)[0]
    assert not reachable(hi + 1) and picks[hi + 1] == 0 and picks[4095] == 0


# ---------------------------------------------------------------- the chord and the slope

def write_tuning(path, bands):
    """tuning.csv with f = f0 + a (v - 0.2) + b (v - 0.2)^2 per band (Hz, V), 7 points 0.2..0.5 V."""
    lines = ["corner,temp_c,vdd_v,band,vctl_v,f_ghz,ring_power_mw"]
    for band, (f0, a, b) in enumerate(bands):
        for k in range(7):
            v = 0.2 + 0.05 * k
            lines.append(f"tt,25.0,0.7,{band},{v:.3f},{(f0 + a * (v - 0.2) + b * (v - 0.2) ** 2) / 1e9:.9f},0.6")
    path.write_text("\n".join(lines) + "\n")


def test_chord_rows_known_answer(tmp_path):
    # a band that bends: slope a + 2 b (v - 0.2); the chord over v_lo .. v_lo + S is
    # a + b (x_lo + x_hi), x = v - 0.2
    a, b = 6e9, -6e9
    bands = [(f0, a, b) for f0 in (3.9e9, 4.6e9, 5.4e9, 6.2e9, 7.0e9)]
    write_tuning(tmp_path / "tuning.csv", bands)
    rows = {r["n"]: r for r in mk.chord_rows(tmp_path / "tuning.csv", v_lo=0.281, step=0.12, v_mid=0.341,
                                             channels=[20, 24])}
    r = rows[20]
    # N = 20 (5 GHz): the band whose level at 0.341 V (the band search's) is nearest 5 GHz
    # is band 1 (4.6 GHz bottom)
    assert r["band"] == 1
    f_mid = 4.6e9 + a * 0.141 + b * 0.141 ** 2
    assert abs(f_mid - 5e9) < abs(3.9e9 + a * 0.141 + b * 0.141 ** 2 - 5e9)
    # its lock point solves 4.6e9 + a x + b x^2 = 5e9, x = v - 0.2
    x = (-a + math.sqrt(a * a + 4 * b * 0.4e9)) / (2 * b)
    assert r["vlock"] == pytest.approx(0.2 + x, abs=1e-6)
    assert r["k_local"] == pytest.approx(a + 2 * b * x, rel=1e-6)
    assert r["chord"] == pytest.approx(a + b * (0.081 + 0.201), rel=1e-6)
    assert r["rho"] == pytest.approx((a + 2 * b * x) / (a + b * 0.282), rel=1e-6)
    assert r["dc"] == pytest.approx(r["chord"] * 0.12 * 256 / 5e9, rel=1e-6)
    assert r["code"] == trim_code(r["k_local"], 20)[0]
    assert r["rtl"] == (mk.pick(math.floor(r["dc"])), mk.pick(math.ceil(r["dc"])))


def test_chord_rows_refuse_a_garbled_curve(tmp_path):
    path = tmp_path / "tuning.csv"
    path.write_text("corner,temp_c,vdd_v,band,vctl_v,f_ghz\ntt,25,0.7,0,0.2,five\n")
    with pytest.raises(lg.LoopModelError):
        mk.chord_rows(path)
    with pytest.raises(lg.LoopModelError):
        mk.chord_rows(tmp_path / "missing.csv")


def test_python_pick_is_the_rtls(rtl_picks):
    picks, _ = rtl_picks
    nums = mk.trim_numbers()
    assert all(mk.pick(dc, nums) == picks[dc] for dc in range(1, 4096))
