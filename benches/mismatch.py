"""Threshold mismatch for Eclap's command benches: per-seed copies of cells with delvtrand.

ASAP7 has no statistical models, so a bench that needs mismatch draws it itself:
every transistor instance of the blocks under test gets BSIM-CMG's instance
parameter delvtrand, drawn with a stated one-sigma threshold offset.

The draw is keyed by the seed and the instance's name. Each instance's offset is
one normal draw from numpy's default_rng(SeedSequence([seed, k0, k1, k2, k3])), where
k0..k3 are the first 16 bytes of the SHA-256 of the instance's full hierarchical name
(lower case, from its block: BLOCK.DEVICE, or BLOCK.INSTANCE.DEVICE for a device in
a cell that the block instantiates), read as four little-endian 32-bit words (offset()
below). A seed is thus the same die however the netlists around an instance change:
an instance keeps its offset when devices are added to, removed from or reordered in
any block, and only a renamed or new instance draws afresh. The name is hashed by
SHA-256, not by Python's hash(), which changes between runs. The same name drawn
twice at one seed fails (two devices would share one offset, or a netlist is read
twice). Benches before this draw took every offset from one default_rng(seed) in
netlist order (the former, order-keyed draw), so that two more devices in one block
redrew every later instance; figures quoted from that draw say so where they stand.

Sign. In the kit's BSIM-CMG (ngspice with the OSDI model), delvtrand = d lowers the
magnitude of the threshold by d for both device types: an nmos_rvt with
delvtrand = -12 mV at Vgs + 12 mV carries the plain device's current at Vgs within
1e-7, and a pmos_rvt likewise (operating points run with ngspice outside signoff).
Here dvt is the threshold shift (positive: a higher |Vth|), written as
delvtrand = -dvt.

Each block under test becomes a copy of its .subckt named BLOCK__TAG with every
device line given its own delvtrand. A kit cell instantiated inside it (the PAC's
INVx1 and INVx2) becomes a copy of its own for that instance, BLOCK__TAG__INSTANCE,
since one .subckt shared by two instances would give them one offset; the cells'
parasitic sub-blocks (resistors and capacitors only) are shared. A device line with
m = k gets one offset for its k parallel devices: a lumped device, which is the
pessimistic reading (k drawn devices would average to 12 mV / sqrt(k)); a device
that a design splits for matching is written as k device lines of their own names.

Anything unexpected (a block missing from the netlist, a device line that already
has delvtrand, a .subckt that never ends, a name drawn twice, a seed that is not a
whole number of at least 0) raises spice.SimulationError: a bench that can't draw its
mismatch must fail, not run without it.
"""

import hashlib
import re

import numpy as np

import spice

SUBCKT = re.compile(r"(?i)^\s*\.subckt\s+(\S+)")
ENDS = re.compile(r"(?i)^\s*\.ends\b")


def join_continuations(text):
    """Netlist lines with '+' continuation lines joined to the line before them."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] = lines[-1] + " " + line[1:]
        else:
            lines.append(line)
    return lines


def parse_subckts(text):
    """{name (lower case): [lines from .subckt to .ends]} of every .subckt in text.

    A name defined twice must be defined the same way both times (signoff writes a
    kit cell once for each block that uses it); else SimulationError.
    """
    found = {}
    current, body = None, []
    for line in join_continuations(text):
        start = SUBCKT.match(line)
        if start:
            if current is not None:
                raise spice.SimulationError(f".subckt {current} does not end before .subckt {start.group(1)}")
            current, body = start.group(1).lower(), [line]
            continue
        if current is None:
            continue
        body.append(line)
        if ENDS.match(line):
            if current in found and [l.strip() for l in found[current]] != [l.strip() for l in body]:
                raise spice.SimulationError(f".subckt {current} is defined twice, differently")
            found[current] = body
            current, body = None, []
    if current is not None:
        raise spice.SimulationError(f".subckt {current} never ends")
    return found


def _code(line):
    """(the line without its '$' comment, the comment or '')."""
    index = line.find("$")
    return (line, "") if index < 0 else (line[:index].rstrip(), " " + line[index:])


def is_device(line):
    """A BSIM-CMG device line: its name starts with N (the kit's OSDI devices)."""
    words = line.split()
    return bool(words) and words[0][0] in "Nn"


def instance_target(line):
    """The .subckt that an X line instantiates (the last word that is not name=value)."""
    words = [w for w in _code(line)[0].split() if "=" not in w]
    return words[-1].lower() if len(words) >= 2 else None


def has_devices(name, subckts, seen=()):
    """True if .subckt name holds a device line, directly or in a .subckt it instantiates."""
    if name in seen:
        raise spice.SimulationError(f".subckt {name} instantiates itself")
    for line in subckts[name][1:-1]:
        if is_device(line):
            return True
        if line.strip()[:1] in "Xx" and instance_target(line) in subckts:
            if has_devices(instance_target(line), subckts, seen + (name,)):
                return True
    return False


def name_key(path):
    """The four 32-bit words of an instance's name that key its draw: the first 16 bytes
    of the SHA-256 of the lower-case name, little-endian. Stable between runs."""
    if not isinstance(path, str) or not path.strip():
        raise spice.SimulationError(f"an instance to draw needs a name, not {path!r}")
    digest = hashlib.sha256(path.strip().lower().encode("utf-8")).digest()
    return [int.from_bytes(digest[i:i + 4], "little") for i in range(0, 16, 4)]


def check_seed(seed):
    """The seed as an int; a bool, a fraction, a negative number or text fails."""
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)) or seed < 0:
        raise spice.SimulationError(f"a mismatch seed must be a whole number of at least 0, not {seed!r}")
    return int(seed)


def offset(seed, path, sigma):
    """The threshold shift (V) of instance path at seed: one normal draw of one sigma
    sigma from a generator seeded by the seed and the name (name_key)."""
    rng = np.random.default_rng(np.random.SeedSequence([check_seed(seed)] + name_key(path)))
    return float(rng.normal(0.0, sigma))


class Draw:
    """The offsets of one seed, each keyed by the seed and the instance's name, and their record."""

    def __init__(self, seed, sigma):
        if not sigma > 0:
            raise spice.SimulationError(f"the mismatch sigma must be positive, not {sigma}")
        self.seed = check_seed(seed)
        self.sigma = sigma
        self.record = []          # (path of the device, dvt in V)
        self.drawn = set()        # lower-case names drawn so far

    def next(self, path):
        key = path.strip().lower() if isinstance(path, str) else path
        if key in self.drawn:
            raise spice.SimulationError(f"{path} is drawn twice at seed {self.seed}")
        dvt = offset(self.seed, path, self.sigma)
        self.drawn.add(key)
        self.record.append((path, dvt))
        return dvt


def mismatched_copy(name, tag, subckts, draw, out, path=None):
    """Write a copy of .subckt name as NAME__TAG, every device with its own delvtrand.

    out: a dict that collects the new definitions {new name: lines}. Returns the
    new name. path: the hierarchical path for the record (default: the name).
    """
    name = name.lower()
    if name not in subckts:
        raise spice.SimulationError(f"the netlist holds no .subckt {name}")
    new = f"{name}__{tag}"
    if new in out:
        raise spice.SimulationError(f"{new} is drawn twice")
    path = path or name
    lines = subckts[name]
    head = SUBCKT.sub(lambda m: m.group(0).replace(m.group(1), new), lines[0], count=1)
    body = [head]
    for line in lines[1:-1]:
        code, comment = _code(line)
        if is_device(code):
            if re.search(r"(?i)\bdelvtrand\s*=", code):
                raise spice.SimulationError(f"{name}: a device already has delvtrand: {code.strip()}")
            device = code.split()[0]
            dvt = draw.next(f"{path}.{device}")
            body.append(f"{code} delvtrand={-dvt:.6e}{comment}")
        elif code.strip()[:1] in "Xx" and instance_target(code) in subckts \
                and has_devices(instance_target(code), subckts):
            target = instance_target(code)
            instance = code.split()[0].lower()
            child = mismatched_copy(target, f"{tag}__{instance}", subckts, draw, out, f"{path}.{instance}")
            words = code.split()
            index = max(i for i, w in enumerate(words) if w.lower() == target)
            words[index] = child
            body.append(" ".join(words) + comment)
        else:
            body.append(line)
    body.append(f".ends {new}")
    out[new] = body
    return new


def seed_netlist(subckts, blocks, tag, seed, sigma):
    """(netlist text of the mismatched copies of blocks, {block: new name}, record of offsets)."""
    draw = Draw(seed, sigma)
    out = {}
    names = {block: mismatched_copy(block, tag, subckts, draw, out) for block in blocks}
    text = "\n".join("\n".join(lines) for lines in out.values()) + "\n"
    return text, names, draw.record
