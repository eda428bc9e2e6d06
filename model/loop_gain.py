"""Linear model of Eclap's main loop: open-loop gain, crossover, phase margin, settling, gain trim.

The loop's variable is e, the time of the ring's rising edge minus the reference edge
at the window's centre (refd), in seconds; positive e: the ring is late.

    pump       once a reference cycle the APD, PAC and pump turn e into a charge
               q = G_t x T_ref x e, delivered as a pulse of width T_d whose centre
               comes a delay tau after the sampling instant (refd); G_t is the pump's
               phase gain in A/s (1 nA/ps = 1e3 A/s), measured by bench pacpump.
    filter     vctl = Z(s) x i_icp, with Z the transimpedance of lpf (R1-C1 with C2
               on icp, then R2-C3 to vctl):
                   Z(s) = (1 + s R1 C1) / (s C1 (1 + s R2 C3) + s C2 (1 + s R1 C1)(1 + s R2 C3)
                                           + s C3 (1 + s R1 C1))
               C3 loads icp through R2, so the two poles are the roots of that
               denominator, not 1/(R1 C1 C2/(C1+C2)) and 1/(R2 C3).
    ring       df = K_VCO x vctl (K_VCO in Hz/V, the local slope of the tuning curve
               at the locked control voltage); a ring fast by df moves its edges
               earlier: de/dt = -df / f_vco, f_vco = N x f_ref.

Continuous (delay) model: the loop gain around e is

    G(s) = G_t x K_VCO / f_vco x Z(s) / s x exp(-s tau) x H(s),

with H the pump's track and hold, which mixes a share `carry` of the previous cycle's
held level into the next one: H = (1 - carry) / (1 - carry exp(-s T_ref)). In the
specification's terms, beta = K_APD x K_PAC x g_m x T_d / T_ref = G_t / (2 pi f_vco)
(A/rad) and K_VCO in rad/s/V: G(s) = beta x Z(s) x 2 pi K_VCO / s, the same
function. A narrow pulse train has no T_ref/2 hold delay: the delay is the pulse
centre. Above the zero and below the poles |Z| is about R1 C1 / (C1 + C2 + C3), so
the crossover is about omega_c = beta x 2 pi K_VCO x R1 = G_t K_VCO R1 / f_vco,
the quantity that the gain trim holds constant.

Sampled model: the same circuit as a linear state-space system over one reference
cycle (states v(n1), v(icp), v(vctl), e, and the held level), with the charge
delivered as the real rectangular pulse; exact at the sampling instants. It gives
the settling after a phase step, and a second crossover and margin from the loop's
z-domain gain, which agree with the delay model while the crossover is far below
f_ref (tests/test_loop_gain.py).

Gain trim (specification: the logic picks the PAC current code that holds
beta x K_VCO x R1 constant): the logic knows only the design's table of relative
gain by code (RELATIVE_GAIN, measured at typical), the gain at the reference code at
typical (GT_REF), the filter's design R1, the channel N and its own measurement of
K_VCO in the chosen band. trim_code() picks the code whose estimate
GT_REF x RELATIVE_GAIN[code] x K_VCO x R1 / (N f_ref) lies nearest, in ratio, to
TRIM_TARGET; the loop's real crossover then differs from the target by what the
corner does to G_t x R1 (not trimmed) and by the filter's poles.

Every function raises LoopModelError on input it can't use; no default stands in for
a missing figure.

For a bench at one corner: read_filter(rscale=..., cscale=...) for the filter;
read_tuning, preset_candidates and lock_point for the band and its K_VCO;
pump_timing (bench window's figures) for T_d and the pulse centre; loop_gains
(bench pacpump's gt_na_ps_gK) for G_t of every code; trim_code for the code;
Loop, margins, sampled_margins and settling_cycles for the loop; corner_rows does
all of it for every channel. `python3 model/loop_gain.py CORNER TUNING PACPUMP_LOG
WINDOW_LOG` prints one corner's table.
"""

import csv
import math
import re
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

F_REF = 250e6
T_REF = 1 / F_REF
LPF = Path(__file__).resolve().parent.parent / "analog" / "lpf.sp"

# Capacitance on the filter's nodes outside lpf (estimates from the devices that
# hang there, not simulated apart): on icp the drains of the pump's and the aid
# pump's output switches and of the precharge's output switch, with their wire
# loads; on vctl the ring's control input (about 6 fF, analog/ring.sp). lpf itself
# puts {cwire} on n1 and on vctl.
C_ICP_EXTRA = 20e-15
C_VCTL_EXTRA = 6e-15
# The pump's track and hold: its input gate (about 2.5 fF) keeps the previous
# cycle's level and shares it with Cp (about 27 fF) when pul rises, so about 9 % of
# one cycle's level is carried into the next (analog/pump.sp, an estimate from the
# capacitance ratio).
HOLD_CARRY = 0.09
# The pump pulse of bench pacpump: its G_t figures are for this T_d; the loop's T_d
# comes from wingen (bench window, td_ratio), and G_t scales with it.
TD_PACPUMP = 1.04e-9


class LoopModelError(ValueError):
    """An input that the model can't use: missing, garbled or out of range."""


# ---------------------------------------------------------------- the filter

@dataclass(frozen=True)
class Filter:
    """lpf's element values (ohm, F) as the loop sees them, with the capacitance outside lpf."""
    r1: float
    c1: float
    c2: float
    r2: float
    c3: float
    c_n1: float = 0.0      # extra on n1 (wire)
    c_icp: float = 0.0     # extra on icp (drains, wire)
    c_vctl: float = 0.0    # extra on vctl (the ring's input, wire)

    def __post_init__(self):
        for name in ("r1", "c1"):
            if not getattr(self, name) > 0:
                raise LoopModelError(f"filter: {name} must be positive, not {getattr(self, name)}")
        for name in ("c2", "r2", "c3", "c_n1", "c_icp", "c_vctl"):
            if not getattr(self, name) >= 0:
                raise LoopModelError(f"filter: {name} must not be negative, not {getattr(self, name)}")

    @property
    def ca(self):
        return self.c1 + self.c_n1

    @property
    def cb(self):
        return self.c2 + self.c_icp

    @property
    def cc(self):
        return self.c3 + self.c_vctl

    def transimpedance(self):
        """(numerator, denominator) of Z(s) = vctl / i_icp, numpy coefficients, highest power first."""
        r1, r2, ca, cb, cc = self.r1, self.r2, self.ca, self.cb, self.cc
        s = np.poly1d([1.0, 0.0])
        zero = np.poly1d([r1 * ca, 1.0])            # 1 + s R1 C1
        ripple = np.poly1d([r2 * cc, 1.0])          # 1 + s R2 C3
        den = s * ca * ripple + s * cb * zero * ripple + s * cc * zero
        return zero.coeffs, np.trim_zeros(den.coeffs, "f")

    def zero_hz(self):
        return 1 / (2 * math.pi * self.r1 * self.ca)

    def poles_hz(self):
        """The filter's poles other than the one at s = 0, in Hz (positive numbers), lowest first."""
        _, den = self.transimpedance()
        roots = np.roots(den)
        roots = roots[np.abs(roots) > 1e-9 * max(1.0, np.max(np.abs(roots)))]
        return sorted(float(-r.real) / (2 * math.pi) for r in roots)

    def z(self, freq):
        """Z(j 2 pi f), complex, in ohm."""
        num, den = self.transimpedance()
        jw = 2j * math.pi * np.asarray(freq, dtype=float)
        return np.polyval(num, jw) / np.polyval(den, jw)


_VALUE = re.compile(r"^\{\s*([0-9.eE+-]+)\s*([a-zA-Z]*)\s*\*\s*(rscale|cscale)\s*\}$")
_SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def element_value(text, scale_name):
    """The number of a value written {NUMBER[suffix]*scale_name}, e.g. {16.5k*rscale} -> 16500."""
    match = _VALUE.match(text.strip())
    if not match or match.group(3) != scale_name:
        raise LoopModelError(f"lpf: value {text!r} is not written {{NUMBER*{scale_name}}}")
    number, suffix = match.group(1), match.group(2).lower()
    if suffix not in _SCALE:
        raise LoopModelError(f"lpf: unknown suffix {suffix!r} in {text!r}")
    try:
        return float(number) * _SCALE[suffix]
    except ValueError:
        raise LoopModelError(f"lpf: {text!r} holds no number") from None


def read_filter(path=LPF, rscale=1.0, cscale=1.0, cwire=0.15e-15,
                c_icp=C_ICP_EXTRA, c_vctl=C_VCTL_EXTRA):
    """The filter from lpf.sp's element lines R1, C1, C2, R2, C3, at a corner's rscale and cscale.

    cwire: the wire load that lpf puts on n1 and vctl (its Cw1, Cw2 lines must be there).
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise LoopModelError(f"lpf: can't read {path}: {error}") from None
    body = re.search(r"(?ims)^\.subckt\s+lpf\s+icp\s+vctl\s+vss\s*$(.*?)^\.ends", text)
    if not body:
        raise LoopModelError(f"lpf: {path} holds no '.subckt lpf icp vctl vss' ... '.ends'")
    elements = {}
    for line in body.group(1).splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        fields = line.split()
        if len(fields) != 4:
            raise LoopModelError(f"lpf: can't read the line {line!r}")
        elements[fields[0].upper()] = fields[1:]
    wanted = {"R1": ("icp", "n1", "rscale"), "C1": ("n1", "vss", "cscale"), "C2": ("icp", "vss", "cscale"),
              "R2": ("icp", "vctl", "rscale"), "C3": ("vctl", "vss", "cscale")}
    values = {}
    for name, (a, b, scale) in wanted.items():
        if name not in elements:
            raise LoopModelError(f"lpf: element {name} is missing from {path}")
        n1, n2, value = elements[name]
        if {n1.lower(), n2.lower()} != {a, b}:
            raise LoopModelError(f"lpf: {name} joins {n1} and {n2}, not {a} and {b}")
        values[name] = element_value(value, scale)
    for name, node in (("CW1", "n1"), ("CW2", "vctl")):
        if name not in elements or node not in (f.lower() for f in elements[name][:2]) \
                or elements[name][2].strip() != "{cwire}":
            raise LoopModelError(f"lpf: wire load {name} ({{cwire}} on {node}) is missing")
    return Filter(values["R1"] * rscale, values["C1"] * cscale, values["C2"] * cscale,
                  values["R2"] * rscale, values["C3"] * cscale,
                  c_n1=cwire, c_icp=c_icp, c_vctl=c_vctl + cwire)


# ---------------------------------------------------------------- the loop

@dataclass(frozen=True)
class Loop:
    filt: Filter
    gt: float           # A/s: d(average pump current)/d(e), the loop's own T_d
    kvco: float         # Hz/V, local slope at the locked control voltage
    n: int              # channel: f_vco = n x f_ref
    delay: float        # s, pulse centre after the sampling instant
    td: float = TD_PACPUMP   # s, pulse width (sampled model only)
    carry: float = HOLD_CARRY

    def __post_init__(self):
        if not (self.gt > 0 and self.kvco > 0 and self.n > 0):
            raise LoopModelError(f"loop: G_t, K_VCO and N must be positive ({self.gt}, {self.kvco}, {self.n})")
        if not (self.td > 0 and self.td / 2 <= self.delay and self.delay + self.td / 2 < T_REF):
            raise LoopModelError(f"loop: the pulse ({self.td * 1e9:.3f} ns wide, centre {self.delay * 1e9:.3f} ns) "
                                 "must lie inside the reference cycle after the sampling instant")
        if not 0 <= self.carry < 1:
            raise LoopModelError(f"loop: carry {self.carry} must lie in [0, 1)")

    @property
    def f_vco(self):
        return self.n * F_REF

    def omega_estimate(self):
        """beta x K_VCO x R1 in rad/s: G_t K_VCO R1 / f_vco, the first-order crossover."""
        return self.gt * self.kvco * self.filt.r1 / self.f_vco


def open_loop(loop, freq):
    """G(j 2 pi f) of the delay model, complex."""
    freq = np.asarray(freq, dtype=float)
    s = 2j * math.pi * freq
    hold = (1 - loop.carry) / (1 - loop.carry * np.exp(-s * T_REF))
    return loop.gt * loop.kvco / loop.f_vco * loop.filt.z(freq) / s * np.exp(-s * loop.delay) * hold


def open_loop_phase_deg(loop, freq):
    """The phase of G(j 2 pi f) in degrees, continuous in f (not wrapped), from its factors."""
    freq = np.asarray(freq, dtype=float)
    w = 2 * math.pi * freq
    phase = -math.pi + np.arctan(w * loop.filt.r1 * loop.filt.ca)        # two integrators and the zero
    for pole in loop.filt.poles_hz():
        phase = phase - np.arctan(freq / pole)
    phase = phase - w * loop.delay
    hold = (1 - loop.carry) / (1 - loop.carry * np.exp(-1j * w * T_REF))
    phase = phase + np.angle(hold)                                       # within +-90 deg for carry < 1
    return np.degrees(phase)


def _unity(magnitude, lo, hi):
    """The frequency in [lo, hi] where magnitude(f) falls through 1 (bisection on log f)."""
    if not (magnitude(lo) > 1 > magnitude(hi)):
        raise LoopModelError(f"the loop gain does not fall through 1 between {lo:.3g} and {hi:.3g} Hz")
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        if magnitude(mid) > 1:
            lo = mid
        else:
            hi = mid
        if hi / lo - 1 < 1e-12:
            break
    return math.sqrt(lo * hi)


def margins(loop, f_lo=1e3, f_hi=None):
    """(unity-gain frequency in Hz, phase margin in degrees) of the delay model.

    |G| falls monotonically for this loop (slopes -40, -20, then -40 and -60 dB a
    decade); the crossing is searched below f_ref / 2 by default.
    """
    f_hi = F_REF / 2 if f_hi is None else f_hi
    f_c = _unity(lambda f: abs(complex(open_loop(loop, f))), f_lo, f_hi)
    return f_c, 180.0 + float(open_loop_phase_deg(loop, f_c))


# ---------------------------------------------------------------- the sampled model

def expm(matrix):
    """exp(matrix) by scaling and squaring of a Taylor series (numpy has none)."""
    matrix = np.asarray(matrix, dtype=float)
    norm = np.linalg.norm(matrix, 1)
    squarings = max(0, int(math.ceil(math.log2(norm / 0.25)))) if norm > 0.25 else 0
    scaled = matrix / 2 ** squarings
    result = np.eye(matrix.shape[0])
    term = np.eye(matrix.shape[0])
    for k in range(1, 30):
        term = term @ scaled / k
        result = result + term
        if np.max(np.abs(term)) < 1e-18 * np.max(np.abs(result)):
            break
    for _ in range(squarings):
        result = result @ result
    return result


def _state_space(loop):
    """(A, b): states v(n1), v(icp), v(vctl), e; input the pump current into icp (A)."""
    f = loop.filt
    if f.cb <= 0 or f.cc <= 0 or f.r2 <= 0:
        raise LoopModelError("sampled model: C2, C3 and R2 must be positive (the state-space needs every node)")
    g1, g2 = 1 / f.r1, 1 / f.r2
    a = np.array([
        [-g1 / f.ca, g1 / f.ca, 0.0, 0.0],
        [g1 / f.cb, -(g1 + g2) / f.cb, g2 / f.cb, 0.0],
        [0.0, g2 / f.cc, -g2 / f.cc, 0.0],
        [0.0, 0.0, -loop.kvco / loop.f_vco, 0.0]])
    b = np.array([0.0, 1 / f.cb, 0.0, 0.0])
    return a, b


def cycle_map(loop):
    """(Phi, gamma): x(k+1) = Phi x(k) + gamma q(k), x at the sampling instants, q the cycle's charge (C)."""
    a, b = _state_space(loop)
    size = a.shape[0]
    start = loop.delay - loop.td / 2
    # exp([[A, b], [0, 0]] t) = [[exp(A t), integral_0^t exp(A u) du b], [0, 1]]
    aug = np.zeros((size + 1, size + 1))
    aug[:size, :size] = a
    aug[:size, size] = b
    pulse = expm(aug * loop.td)
    during, integral = pulse[:size, :size], pulse[:size, size]
    before, after = expm(a * start), expm(a * (T_REF - start - loop.td))
    phi = after @ during @ before
    gamma = after @ integral / loop.td            # the charge q spread as q / T_d over the pulse
    return phi, gamma


def sampled_response(loop, e0, cycles, kicks=None):
    """e at the sampling instants 0 .. cycles after the ring starts e0 late (s), every node settled.

    The charge of cycle k is G_t T_ref times the held level: (1 - carry) e(k) plus carry
    times the previous held level. kicks: {cycle k: de (s)}, a reference phase step at
    sampling instant k: e(k) moves by de there (a reference edge de later moves e by
    -de), before that cycle's charge; the loop is linear, so the response is the sum
    of the responses to e0 and to each kick.
    """
    if cycles < 1:
        raise LoopModelError("sampled model: at least one cycle")
    kicks = dict(kicks or {})
    for k, de in kicks.items():
        if int(k) != k or not 0 < k <= cycles or not math.isfinite(de):
            raise LoopModelError(f"sampled model: a kick of {de} s at cycle {k} is outside 1 .. {cycles}")
    phi, gamma = cycle_map(loop)
    x = np.array([0.0, 0.0, 0.0, float(e0)])
    held = 0.0                                    # the held level of the cycle before the step (at lock)
    out = [x[3]]
    for k in range(1, cycles + 1):
        held = (1 - loop.carry) * x[3] + loop.carry * held
        x = phi @ x + gamma * loop.gt * T_REF * held
        x[3] += kicks.get(k, 0.0)
        out.append(x[3])
    return np.array(out)


def settling_cycles(loop, step=30e-12, band=10e-12, cycles=600):
    """Reference cycles after a phase step of `step` until |e| stays within `band` (sampled model)."""
    e = sampled_response(loop, step, cycles)
    outside = np.nonzero(np.abs(e) > band)[0]
    if outside.size and outside[-1] >= cycles - cycles // 4:
        raise LoopModelError(f"sampled model: e is still outside +-{band * 1e12:g} ps near the end of "
                             f"{cycles} cycles (unstable or too slow)")
    return int(outside[-1] + 1) if outside.size else 0


def sampled_open_loop(loop, freq):
    """The loop's z-domain gain L(exp(j 2 pi f T_ref)) from the cycle map (e in, e out)."""
    phi, gamma = cycle_map(loop)
    c = np.array([0.0, 0.0, 0.0, 1.0])
    out = []
    for f in np.atleast_1d(np.asarray(freq, dtype=float)):
        z = np.exp(2j * math.pi * f * T_REF)
        h = c @ np.linalg.solve(z * np.eye(4) - phi, gamma)
        hold = (1 - loop.carry) / (1 - loop.carry / z)
        out.append(-loop.gt * T_REF * h * hold)
    return np.array(out)


def sampled_margins(loop, f_lo=1e3, f_hi=None):
    """(unity-gain frequency in Hz, phase margin in degrees) of the sampled model's z-domain gain."""
    f_hi = F_REF / 2 * 0.999 if f_hi is None else f_hi
    f_c = _unity(lambda f: abs(sampled_open_loop(loop, f)[0]), f_lo, f_hi)
    # phase: continuous from the delay model's, which it follows closely below f_ref / 2
    ref = float(open_loop_phase_deg(loop, f_c))
    angle = math.degrees(np.angle(sampled_open_loop(loop, f_c)[0]))
    angle += 360 * round((ref - angle) / 360)
    return f_c, 180.0 + angle


# ---------------------------------------------------------------- K_VCO from the tuning curves

def read_tuning(path):
    """{band: (vctl array, f array in Hz)} from the vco bench's tuning.csv (one corner, one temperature)."""
    path = Path(path)
    try:
        with path.open(newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise LoopModelError(f"tuning: can't read {path}: {error}") from None
    if not rows or not {"band", "vctl_v", "f_ghz"} <= set(rows[0]):
        raise LoopModelError(f"tuning: {path} has no band, vctl_v and f_ghz columns")
    curves = {}
    for row in rows:
        try:
            band, vctl, freq = int(row["band"]), float(row["vctl_v"]), float(row["f_ghz"]) * 1e9
        except (TypeError, ValueError):
            raise LoopModelError(f"tuning: can't read the row {row} of {path}") from None
        if not (math.isfinite(vctl) and math.isfinite(freq) and freq > 0):
            raise LoopModelError(f"tuning: bad values in the row {row} of {path}")
        curves.setdefault(band, []).append((vctl, freq))
    out = {}
    for band, points in curves.items():
        points.sort()
        v = np.array([p[0] for p in points])
        f = np.array([p[1] for p in points])
        if v.size < 4 or np.any(np.diff(v) <= 0):
            raise LoopModelError(f"tuning: band {band} needs four or more distinct control voltages")
        out[band] = (v, f)
    return out


def lock_point(vctl, freq, f_target):
    """(control voltage, local K_VCO in Hz/V) where the tuning curve reaches f_target.

    A cubic through the four points nearest the crossing (two either side where the
    curve has them) gives both; the curve must rise through f_target inside its span.
    """
    vctl, freq = np.asarray(vctl, float), np.asarray(freq, float)
    if np.any(np.diff(freq) <= 0):
        raise LoopModelError("tuning: the frequency does not rise with the control voltage")
    if not freq[0] <= f_target <= freq[-1]:
        raise LoopModelError(f"tuning: {f_target / 1e9:.4f} GHz lies outside {freq[0] / 1e9:.4f} to "
                             f"{freq[-1] / 1e9:.4f} GHz")
    k = int(np.searchsorted(freq, f_target))
    k = min(max(k, 1), freq.size - 1)               # f_target in [freq[k-1], freq[k]]
    lo = min(max(k - 2, 0), freq.size - 4)
    v4, f4 = vctl[lo:lo + 4], freq[lo:lo + 4]
    centre = v4.mean()
    poly = np.polyfit(v4 - centre, f4, 3)
    # the root inside [vctl[k-1], vctl[k]], by bisection
    a, b = vctl[k - 1] - centre, vctl[k] - centre
    fa = np.polyval(poly, a) - f_target
    for _ in range(100):
        m = (a + b) / 2
        fm = np.polyval(poly, m) - f_target
        if (fm > 0) == (fa > 0):
            a, fa = m, fm
        else:
            b = m
    v = (a + b) / 2
    slope = np.polyval(np.polyder(poly), v)
    if slope <= 0:
        raise LoopModelError("tuning: the local K_VCO is not positive at the crossing")
    return float(v + centre), float(slope)


def preset_candidates(curves, f_target, lo=0.25, hi=0.45):
    """The two bands that bench loop's preset may pick for f_target, nearest the window's middle first.

    As benches/loop.py: the control voltage for f_target interpolated linearly between
    lo and hi, ranked by its distance from (lo + hi) / 2; the preset then takes one of
    the two best after runs with every real load.
    """
    ranked = []
    for band, (v, f) in curves.items():
        f_lo, f_hi = np.interp(lo, v, f), np.interp(hi, v, f)
        if f_hi > f_lo:
            est = lo + (f_target - f_lo) * (hi - lo) / (f_hi - f_lo)
            ranked.append((abs(est - (lo + hi) / 2), band))
    if len(ranked) < 2:
        raise LoopModelError("tuning: fewer than two bands rise over the preset window")
    return [band for _, band in sorted(ranked)[:2]]


# ---------------------------------------------------------------- gain by code

def pac_units(code):
    """I_PAC in unit legs for a gain code: (1 + g4) x (16 + g[3:0]) (analog/pac.sp)."""
    if not 0 <= int(code) <= 31 or int(code) != code:
        raise LoopModelError(f"gain code {code} is not 0 to 31")
    return (1 + (code >> 4)) * (16 + (code & 15))


def gain_by_code(measured):
    """G_t of all 32 codes from the measured ones ({code: G_t}), log-log interpolation in I_PAC units.

    The two halves of the code range are interpolated apart: codes 16 to 31 add the
    MSB's copy legs through the series switch Nug, which has its own drop, so the gain
    need not rise from code 15 to code 16 (at tt it falls by 1 %, bench pacpump). Codes
    0, 15, 16 and 31, the ends of both halves, must be measured (no extrapolation);
    every value must be positive and rise with the current inside its half.
    """
    for code in (0, 15, 16, 31):
        if code not in measured:
            raise LoopModelError(f"gain by code: code {code} must be measured (codes 0, 15, 16 and 31)")
    out = []
    for half in (range(0, 16), range(16, 32)):
        points = sorted((pac_units(c), float(g)) for c, g in measured.items() if c in half)
        units = np.array([p[0] for p in points], float)
        gains = np.array([p[1] for p in points])
        if np.any(~np.isfinite(gains)) or np.any(gains <= 0):
            raise LoopModelError(f"gain by code: every G_t must be positive ({measured})")
        if np.any(np.diff(gains) <= 0):
            raise LoopModelError(f"gain by code: G_t must rise with the PAC current inside codes "
                                 f"{half.start} to {half.stop - 1} ({measured})")
        out += [float(np.exp(np.interp(math.log(pac_units(c)), np.log(units), np.log(gains)))) for c in half]
    return out


def usable_codes(table):
    """The codes that the trim may use: each one's gain above that of every lower usable code.

    Where the MSB's step gives less gain than the code below it (code 16 against code 15),
    the lower code is dropped, so that the usable codes rise in gain: the trim's table
    is monotonic over them.
    """
    table = list(table)
    if len(table) != 32:
        raise LoopModelError(f"the table of gain by code holds {len(table)} values, not 32")
    codes = []
    for code, gain in enumerate(table):
        while codes and table[codes[-1]] >= gain:
            codes.pop()
        codes.append(code)
    return codes


# ---------------------------------------------------------------- the gain trim

# The design's constants of the gain trim, in one place.
# G_t measured by bench pacpump at tt (`signoff sim signoff/eclap.toml pacpump --corner tt`,
# schematic with estimated wire loads), nA/ps at the bench's T_d of 1.04 ns:
GT_TT_NA_PS = {0: 3.1062, 8: 5.69778, 12: 7.07372, 15: 8.07527, 16: 7.989, 20: 10.2844,
               24: 12.0885, 31: 14.1285}
# T_d at tt, bench window (`signoff sim signoff/eclap.toml window --corner tt --at
# temp=25`, td_ratio = 0.256495):
TD_TT = 0.256495 * T_REF
REF_CODE = 16
# G_t at REF_CODE at tt with the loop's own T_d (A/s): 7.881 nA/ps.
GT_REF = GT_TT_NA_PS[REF_CODE] * 1e3 * TD_TT / TD_PACPUMP
# Table of relative gain by code, G_t(code) / G_t(REF_CODE) at tt: gain_by_code of
# GT_TT_NA_PS (codes 0, 8, 12, 15, 16, 20, 24 and 31 measured, the others
# interpolated), four decimals. This is the table that the logic's trim holds. Code
# 15 lies above code 16 (docs/failures/pac-msb-step.md): usable_codes leaves it out.
RELATIVE_GAIN = (
    0.3888, 0.4257, 0.4637, 0.5028, 0.5429, 0.5840, 0.6261, 0.6692,
    0.7132, 0.7553, 0.7980, 0.8414, 0.8854, 0.9268, 0.9686, 1.0108,
    1.0000, 1.0710, 1.1426, 1.2147, 1.2873, 1.3442, 1.4008, 1.4571,
    1.5131, 1.5513, 1.5888, 1.6257, 1.6622, 1.6981, 1.7335, 1.7685)
# The target of beta x K_VCO x R1 (rad/s), in the logic's terms (GT_REF, RELATIVE_GAIN,
# R1 of this design, the measured K_VCO). Chosen so that, after the trim, the lowest
# and the highest crossover over the three corners and every channel lie equally far,
# in ratio, inside the aim of 4 to 5.5 MHz (within the specification's 3 to 6 MHz).
# With the trim's current steps (analog/prechg.sp) the trim holds K_VCO x I x R, and
# the corners leave G_t x R1 / S at 0.73 to 0.88 (ss) and 0.79 to 0.86 (ff) of tt's;
# at 4.75 MHz bench model gave 4.41 (ff) to 5.95 MHz (tt) over the three corners and
# nine channels (runs build/signoff/trim30_model_b_tt, _ss, _ff, commit abc1c9a, the
# real-number model with the RTL on the blocks measured at each corner, schematic), so
# 4.75 x sqrt(4 x 5.5 / (4.41 x 5.95)) = 4.35 MHz. (Before the steps, with a ladder
# step that followed the supply, 4.75 MHz centred 0.72 (ff) to 1.18 (ss) of tt's in 3
# to 6 MHz; analog/lpf.sp's tables were made at 4.75 MHz.)
F_TARGET = 4.35e6
TRIM_TARGET = 2 * math.pi * F_TARGET


def trim_estimate(code, kvco, n, gt_ref=None, table=None, r1=None):
    """beta x K_VCO x R1 (rad/s) as the logic estimates it for `code`: GT_REF x table[code] x K_VCO x R1 / (N f_ref)."""
    gt_ref = GT_REF if gt_ref is None else gt_ref
    table = RELATIVE_GAIN if table is None else table
    r1 = design_r1() if r1 is None else r1
    if gt_ref is None or table is None:
        raise LoopModelError("trim: the table of gain by code is not set")
    return gt_ref * table[code] * kvco * r1 / (n * F_REF)


def trim_code(kvco, n, target=None, gt_ref=None, table=None, r1=None):
    """(code, room): the usable code whose trim estimate lies nearest the target in ratio, and
    the codes left below and above the wanted gain (the smaller of the two, in codes).

    Raises LoopModelError if the wanted gain lies outside the table (the trim can't reach it).
    """
    target = TRIM_TARGET if target is None else target
    table = RELATIVE_GAIN if table is None else table
    if target is None or table is None or len(table) != 32:
        raise LoopModelError("trim: the target or the table of gain by code is not set")
    if not kvco > 0 or not n > 0:
        raise LoopModelError(f"trim: K_VCO {kvco} and N {n} must be positive")
    codes = usable_codes(table)
    if len(codes) < 16:
        raise LoopModelError("trim: the table of gain by code must rise with the code")
    est = np.array([trim_estimate(c, kvco, n, gt_ref, table, r1) for c in codes])
    if target < est[0] * (est[0] / est[1]) ** 0.5 or target > est[-1] * (est[-1] / est[-2]) ** 0.5:
        raise LoopModelError(f"trim: the target {target:.4g} rad/s lies outside the codes' "
                             f"{est[0]:.4g} to {est[-1]:.4g} rad/s")
    code = codes[int(np.argmin(np.abs(np.log(est / target))))]
    wanted = float(np.interp(math.log(target), np.log(est), np.array(codes, float)))
    return code, min(wanted, 31 - wanted)


def design_r1(path=LPF):
    return read_filter(path).r1


# ---------------------------------------------------------------- reading bench figures

_FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_figures(path, names):
    """{name: value} of 'name = number' lines of a bench log; every name must appear once, as a number."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise LoopModelError(f"figures: can't read {path}: {error}") from None
    found = {}
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise LoopModelError(f"figures: {match.group(1)} in {path} is {match.group(2)!r}") from None
            if not math.isfinite(value):
                raise LoopModelError(f"figures: {match.group(1)} in {path} is not finite")
            if match.group(1) in found and found[match.group(1)] != value:
                raise LoopModelError(f"figures: {match.group(1)} appears twice in {path}")
            found[match.group(1)] = value
    missing = [n for n in names if n not in found]
    if missing:
        raise LoopModelError(f"figures: {', '.join(missing)} missing from {path}")
    return found


# ---------------------------------------------------------------- one corner's table

GT_CODES = (0, 8, 12, 15, 16, 20, 24, 31)          # the codes that bench pacpump measures
WINDOW_FIGURES = ("td_ratio", "pul_rise_ps", "pul_fall_ps", "refd_ps")


def pump_timing(window_log):
    """(T_d, pulse centre after refd) in s from bench window's figures."""
    fig = read_figures(window_log, WINDOW_FIGURES)
    td = fig["td_ratio"] * T_REF
    delay = ((fig["pul_rise_ps"] + fig["pul_fall_ps"]) / 2 - fig["refd_ps"]) * 1e-12
    if not (0.1 < fig["td_ratio"] < 0.5 and 0 < delay < T_REF):
        raise LoopModelError(f"window: T_d / T_ref {fig['td_ratio']} or pulse centre {delay} s out of range")
    return td, delay


def loop_gains(pacpump_log, td):
    """G_t of all 32 codes (A/s) for a pump pulse of width td, from bench pacpump's gt_na_ps_gK."""
    fig = read_figures(pacpump_log, [f"gt_na_ps_g{c}" for c in GT_CODES])
    measured = {c: fig[f"gt_na_ps_g{c}"] * 1e3 * td / TD_PACPUMP for c in GT_CODES}
    return gain_by_code(measured)


def corner_rows(curves, gains, filt, td, delay, channels=range(20, 29), pickable=0.025,
                target=None, gt_ref=None, table=None, r1=None):
    """One row a channel and a band that the preset can pick: the trimmed code and the loop it gives.

    A band is counted when it is the preset's first choice, or its second one with a
    control voltage (linear between 0.25 and 0.45 V) no more than `pickable` (V)
    farther from the middle than the first's: the preset's loaded runs can then swap the
    two. K_VCO is the local slope at the lock point, for the loop and for the trim.
    """
    rows = []
    for n in channels:
        f_target = n * F_REF
        first, second = preset_candidates(curves, f_target)
        dist = {}
        for band in (first, second):
            v, f = curves[band]
            est = 0.25 + (f_target - np.interp(0.25, v, f)) * 0.2 / (np.interp(0.45, v, f) - np.interp(0.25, v, f))
            dist[band] = abs(est - 0.35)
        for band in (first, second):
            if band == second and dist[second] - dist[first] > pickable:
                continue
            v, f = curves[band]
            vlock, kvco = lock_point(v, f, f_target)
            code, room = trim_code(kvco, n, target, gt_ref, table, r1)
            loop = Loop(filt, gains[code], kvco, n, delay, td=td)
            f_c, pm = margins(loop)
            fs, pms = sampled_margins(loop)
            rows.append({"n": n, "band": band, "first": band == first, "vctl": vlock, "kvco": kvco,
                         "code": code, "room": room, "gt": gains[code], "bw": f_c, "pm": pm,
                         "bw_sampled": fs, "pm_sampled": pms, "settle": settling_cycles(loop),
                         "settle1": settling_cycles(loop, band=1e-12)})
    return rows


def format_rows(rows, prefix="*"):
    """The rows of corner_rows as text lines (a band marked * is the preset's second choice)."""
    lines = [f"{prefix}   N band vctl_V K_GHz/V code room G_t_nA/ps bw_MHz pm_deg bw_s_MHz pm_s_deg to10ps to1ps"]
    for r in rows:
        lines.append(f"{prefix}  {r['n']:2d} {r['band']:3d}{' ' if r['first'] else '*'} {r['vctl']:6.3f} "
                     f"{r['kvco'] / 1e9:7.2f} {r['code']:4d} {r['room']:4.1f} {r['gt'] / 1e3:9.2f} "
                     f"{r['bw'] / 1e6:6.2f} {r['pm']:6.1f} {r['bw_sampled'] / 1e6:8.2f} {r['pm_sampled']:8.1f} "
                     f"{r['settle']:5d} {r['settle1']:5d}")
    return lines


CORNER_SCALES = {"tt": (1.0, 1.0), "ss": (1.15, 1.15), "ff": (0.85, 0.85)}   # (rscale, cscale), eclap.limits.toml


def main(argv=None):
    """Print one corner's table: python3 model/loop_gain.py CORNER TUNING_CSV PACPUMP_LOG WINDOW_LOG."""
    import sys
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 4 or argv[0] not in CORNER_SCALES:
        print(main.__doc__, file=sys.stderr)
        return 2
    corner, tuning, pacpump, window = argv
    try:
        rscale, cscale = CORNER_SCALES[corner]
        td, delay = pump_timing(window)
        gains = loop_gains(pacpump, td)
        filt = read_filter(rscale=rscale, cscale=cscale)
        rows = corner_rows(read_tuning(tuning), gains, filt, td, delay)
    except LoopModelError as error:
        print(f"loop_gain: {error}", file=sys.stderr)
        return 1
    print(f"corner {corner}: T_d {td * 1e9:.4f} ns, pulse centre {delay * 1e9:.4f} ns after refd; "
          f"filter zero {filt.zero_hz() / 1e6:.3f} MHz, poles "
          + ", ".join(f"{p / 1e6:.2f}" for p in filt.poles_hz()) + " MHz")
    print("\n".join(format_rows(rows)))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
