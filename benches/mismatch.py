"""Threshold mismatch for Eclap's command benches: per-seed copies of cells with delvtrand.

ASAP7 has no statistical models, so a bench that needs mismatch draws it itself:
every transistor of the blocks under test gets BSIM-CMG's instance parameter
delvtrand, drawn from numpy's default_rng(seed) with a stated one-sigma threshold
offset, in a fixed order (the blocks in the order asked for, the lines of each
.subckt in netlist order, a cell instantiated inside a block where its line stands),
so that a seed always gives the same offsets.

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
pessimistic reading (k drawn devices would average to 12 mV / sqrt(k)).

Anything unexpected (a block missing from the netlist, a device line that already
has delvtrand, a .subckt that never ends) raises spice.SimulationError: a bench that
can't draw its mismatch must fail, not run without it.
"""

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


class Draw:
    """The offsets of one seed: dvt values (V) in the fixed order, and their record."""

    def __init__(self, seed, sigma):
        if not sigma > 0:
            raise spice.SimulationError(f"the mismatch sigma must be positive, not {sigma}")
        self.rng = np.random.default_rng(seed)
        self.sigma = sigma
        self.record = []          # (path of the device, dvt in V)

    def next(self, path):
        dvt = float(self.rng.normal(0.0, self.sigma))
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
