"""Running ngspice from Eclap's command benches, and reading what it wrote.

Every command bench writes its own deck from $SIGNOFF_HEADER (models, corner,
temperature, rscale and cscale) and $SIGNOFF_NETLIST (the cells), runs it here,
and reads the waveforms that the deck wrote with wrdata. Anything that makes the
figures worthless raises SimulationError: a missing tool or file, an ngspice error,
an aborted analysis (ASAP7 can exit 0 after one), a data file that is cut short or
garbled.
"""

import os
import re
import subprocess
from pathlib import Path

import numpy as np


class SimulationError(RuntimeError):
    """The simulation or its output can't be trusted; the bench must fail."""


# Lines of an ngspice log that void a run.
FATAL = re.compile(
    r"(?im)^\s*(error\b(?!\s*=)|fatal)|simulation\(s\) aborted|timestep too small|"
    r"interrupted due to error|no such vector|singular matrix|"
    r"unable to open|can't find|no such command|too (few|many) parameters for subcircuit|"
    r"unknown subckt|could not find|is not a valid")


def environment_file(name):
    """The path in the environment variable name, which must name a file that exists."""
    value = os.environ.get(name, "")
    if not value or not Path(value).is_file():
        raise SimulationError(f"${name} does not name a file ({value!r}); run the bench through signoff")
    return Path(value)


def sign_off_inputs():
    """(header path, netlist path, run folder) that signoff gives a command bench."""
    header, netlist = environment_file("SIGNOFF_HEADER"), environment_file("SIGNOFF_NETLIST")
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    if not str(folder) or not folder.is_dir():
        raise SimulationError("$SIGNOFF_DIR is not a folder; run the bench through signoff")
    return header, netlist, folder


def deck_head(title, header, netlist, cwire="0.15f"):
    """The first lines of a deck: title, the corner's header, the cells, the wire load."""
    return "\n".join([
        f"* {title}",
        f".include {header}",
        f".include {netlist}",
        f".param cwire={cwire}",
    ]) + "\n"


def run(deck, log, minutes=None, check=None):
    """Run ngspice in batch on deck, writing log. Raises SimulationError on any sign of failure.

    check: the log check (text, where) to apply, check_log by default; a bench with
    a stricter or more particular reading of its log passes its own.

    The benches set no time-out of their own (minutes None): signoff's `minutes` for
    the bench carries it. minutes is for runs outside signoff.
    """
    deck, log = Path(deck), Path(log)
    try:
        # ngspice works in the deck's folder (where its wrdata writes), so it is given the
        # deck's name there: a relative path would be read from that folder a second time
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdin=subprocess.DEVNULL,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              timeout=None if minutes is None else minutes * 60)
    except FileNotFoundError:
        raise SimulationError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice ran past {minutes} minutes on {deck.name}") from None
    text = done.stdout.decode(errors="replace")
    log.write_text(text)
    (check or check_log)(text, f"{log}")
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited with code {done.returncode}; see {log}")
    return text


def check_log(text, where="the log"):
    """Raise SimulationError if the log shows an error or an aborted analysis."""
    bad = [line.strip() for line in text.split("\n") if FATAL.search(line)]
    if bad:
        raise SimulationError(f"ngspice failed: {bad[0][:200]}; see {where}")


SINGULAR_WARNING = re.compile(r"^\s*Warning: singular matrix:")


def post_log_text(argv):
    """The text of a deck bench's ngspice log, for its post script, checked by check_log.

    The log is argv[1] if given, else run.log in $SIGNOFF_DIR. "Warning: singular
    matrix" lines are left out of the check: the first Newton attempt of the
    operating point may warn on an unpowered node before gmin stepping converges (a
    warning, not an error). A missing log or $SIGNOFF_DIR raises SimulationError.
    """
    if len(argv) > 1:
        log = Path(argv[1])
    else:
        folder = os.environ.get("SIGNOFF_DIR", "")
        if not folder:
            raise SimulationError("$SIGNOFF_DIR is not set; run the bench through signoff")
        log = Path(folder) / "run.log"
    if not log.is_file():
        raise SimulationError(f"no log {log}")
    text = log.read_text(errors="replace")
    check_log("\n".join(line for line in text.splitlines() if not SINGULAR_WARNING.match(line)), str(log))
    return text


def read_wrdata(path, names, t_end=None):
    """Columns of a file written by 'set wr_singlescale', 'set wr_vecnames' and 'wrdata'.

    Returns {name: array} with 'time' and each name asked for. Raises SimulationError
    if the file is missing, has other columns, holds a value that is not a number,
    or (with t_end) stops short of the end of the run.
    """
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise SimulationError(f"the simulator wrote no data file {path}")
    with open(path) as stream:
        head = stream.readline().split()
        wanted = ["time", *names]
        if [word.lower() for word in head] != [word.lower() for word in wanted]:
            raise SimulationError(f"{path.name} has the columns {head}, not {wanted}")
        try:
            data = np.loadtxt(stream, ndmin=2)
        except ValueError as error:
            raise SimulationError(f"{path.name} holds a line that is not numbers: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != len(wanted):
        raise SimulationError(f"{path.name} holds {data.shape[0]} rows of {data.shape[1]} columns, not {len(wanted)}")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path.name} holds a value that is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise SimulationError(f"{path.name}: time runs backwards")
    if t_end is not None and time[-1] < t_end * (1 - 1e-6):
        raise SimulationError(f"{path.name} ends at {time[-1]:.4g} s, before the end of the run at {t_end:.4g} s")
    return {name: data[:, index] for index, name in enumerate(wanted)}


def crossings(time, volts, level, rising=True):
    """Times at which volts crosses level upwards (rising) or downwards, by linear interpolation."""
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    if time.shape != volts.shape or time.ndim != 1:
        raise SimulationError("time and voltage differ in shape")
    above = volts >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1, t0, t1 = volts[index], volts[index + 1], time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def print_figure(name, value):
    """One line 'name = value', the form that signoff reads."""
    print(f"{name} = {value:.6g}", flush=True)


# Parallel duplicates. Several blocks draw one device as k identical parallel
# instances so that a mismatch bench (benches/mismatch.py) gives each its own
# threshold offset and the offsets average as over a drawn device's fins. Without
# mismatch the k instances are exactly one instance with m = k: BSIM-CMG scales its
# currents and charges by m (a DC and ramp deck at tt, nmos_rvt and pmos_rvt:
# m=4 gave four times one instance's drain and gate currents to the last digit,
# and four instances within 1e-9 of that). merge_parallel makes that substitution
# in the cells of a deck that draws no mismatch, to cut the devices evaluated a
# time point.

MERGED_TYPES = ("n", "m")      # element letters merged: the kit's BSIM-CMG devices (N) and MOSFETs (M)
_INLINE_COMMENT = re.compile(r"\s\$.*$")


class NetlistError(SimulationError):
    """A netlist that merge_parallel can't read, or one that it must not merge."""


def _logical_lines(text):
    """[(kind, [physical lines])]: kind 'comment' (comment or blank, one line) or 'line'
    (a statement with its '+' continuation lines). A continuation with no statement
    before it raises NetlistError."""
    items = []
    last = None
    for number, raw in enumerate(text.split("\n"), 1):
        stripped = raw.strip()
        if stripped.startswith("+"):
            if last is None:
                raise NetlistError(f"line {number}: a continuation with no statement before it")
            items[last][1].append(raw)
        elif not stripped or stripped.startswith("*"):
            items.append(("comment", [raw]))
        else:
            items.append(("line", [raw]))
            last = len(items) - 1
    return items


def _words(statement, where):
    """The words of a statement (continuations joined, the inline $ comment dropped),
    with 'key = value' joined to 'key=value'; braces, parentheses and quotes are
    kept whole. Unbalanced brackets or quotes raise NetlistError."""
    text = " ".join([statement[0]] + [line.strip()[1:] for line in statement[1:]])
    text = _INLINE_COMMENT.sub("", " " + text).strip()
    words, word, depth, quote = [], "", 0, False
    for char in text:
        if char == "'":
            quote = not quote
        elif not quote and char in "{(":
            depth += 1
        elif not quote and char in "})":
            depth -= 1
            if depth < 0:
                raise NetlistError(f"{where}: a closing bracket with none open")
        if char.isspace() and depth == 0 and not quote:
            if word:
                words.append(word)
            word = ""
        else:
            word += char
    if depth or quote:
        raise NetlistError(f"{where}: an unclosed bracket or quote")
    if word:
        words.append(word)
    joined = []
    for w in words:
        if joined and (w.startswith("=") or joined[-1].endswith("=")):
            joined[-1] += w
        else:
            joined.append(w)
    return joined


def _device(words, where):
    """(name, nodes, model, [(key, value)]) of a transistor line; raises NetlistError if
    it has fewer than three nodes, a word that is neither a node nor key=value after
    its parameters, a parameter without a value, or a parameter twice."""
    positional, params = [], []
    for w in words[1:]:
        if "=" in w:
            key, value = w.split("=", 1)
            if not key or not value:
                raise NetlistError(f"{where}: parameter {w!r} without a name or value")
            params.append((key, value))
        elif params:
            raise NetlistError(f"{where}: {w!r} after the parameters")
        else:
            positional.append(w)
    if len(positional) < 4:
        raise NetlistError(f"{where}: a transistor needs three nodes or more and a model")
    keys = [k.lower() for k, _ in params]
    if len(set(keys)) != len(keys):
        raise NetlistError(f"{where}: a parameter given twice")
    return words[0], positional[:-1], positional[-1], params


def _multiplier(params, where):
    """The device's m as a float (1 if absent), or None if m is an expression."""
    for key, value in params:
        if key.lower() == "m":
            try:
                m = float(value)
            except ValueError:
                return None
            if not m > 0:
                raise NetlistError(f"{where}: m={value} is not a positive number")
            return m
    return 1.0


def merge_parallel(text, types=MERGED_TYPES):
    """The netlist text with every set of identical parallel transistors inside a
    .subckt drawn as one instance with m = the sum of their m (1 where none is given).

    Identical: the same element letter (of types), nodes, model and parameters other
    than m, compared case-insensitively word by word (l=20n and l=2e-08 count as
    different; the parameters' order does not matter). The merged line keeps the first
    instance's name, nodes and parameters, in its place, with m set, after a comment
    line naming the instances it stands for. Lines outside a .subckt, of other
    element letters, with an m that is an expression, and single instances are left
    as they were, and so is everything in a .control block.

    Only for decks that draw no mismatch: a transistor carrying delvtrand raises
    NetlistError (its instances would lose their own offsets). So does a netlist that
    can't be read: a continuation with nothing before it, an unbalanced bracket or
    quote, a transistor line with fewer than three nodes or a stray word, a .ends
    with no .subckt, a .subckt with no .ends.
    Returns (text, {cell: (transistor lines before, after)}).
    """
    out = []             # output slots: the physical lines of each item
    scopes = []          # open .subckt: (cell, {key: group})
    groups = []          # every group of identical instances
    counts = {}
    control = False
    for kind, lines in _logical_lines(text):
        out.append(lines)
        if kind == "comment":
            continue
        where = f"'{lines[0].strip()[:60]}'"
        head = lines[0].strip().lower()
        if control:
            control = not head.startswith(".endc")
            continue
        if head.startswith(".control"):
            control = True
            continue
        if head.startswith(".subckt"):
            words = _words(lines, where)
            if len(words) < 2:
                raise NetlistError(f"{where}: a .subckt without a name")
            scopes.append((words[1].lower(), {}))
            counts.setdefault(words[1].lower(), [0, 0])
            continue
        if head.startswith(".ends"):
            if not scopes:
                raise NetlistError(f"{where}: .ends with no .subckt open")
            scopes.pop()
            continue
        if head[0] not in types:
            continue
        name, nodes, model, params = _device(_words(lines, where), where)
        if any(k.lower() == "delvtrand" for k, _ in params):
            raise NetlistError(f"{where}: a transistor with delvtrand (mismatch): its instances must stay apart")
        if not scopes:
            continue
        cell, keyed = scopes[-1]
        counts[cell][0] += 1
        m = _multiplier(params, where)
        if m is None:
            counts[cell][1] += 1
            continue
        key = (head[0], tuple(n.lower() for n in nodes), model.lower(),
               frozenset((k.lower(), v.lower()) for k, v in params if k.lower() != "m"))
        if key in keyed:
            keyed[key]["m"] += m
            keyed[key]["names"].append(name)
            out[-1] = []
        else:
            keyed[key] = {"slot": len(out) - 1, "device": (name, nodes, model, params), "m": m, "names": [name]}
            groups.append(keyed[key])
            counts[cell][1] += 1
    if control:
        raise NetlistError("a .control block with no .endc")
    if scopes:
        raise NetlistError(f".subckt {scopes[-1][0]} has no .ends")
    for group in groups:
        if len(group["names"]) < 2:
            continue
        name, nodes, model, params = group["device"]
        m = group["m"]
        m_text = f"{int(m)}" if m == int(m) else f"{m:.12g}"
        words = [f"{k}={v}" for k, v in params if k.lower() != "m"] + [f"m={m_text}"]
        out[group["slot"]] = [f"* {len(group['names'])} parallel instances merged: {', '.join(group['names'])}",
                              " ".join([name, *nodes, model, *words])]
    merged = "\n".join(line for lines in out for line in lines)
    return merged, {cell: tuple(c) for cell, c in counts.items()}


def write_merged_cells(netlist, path, bench):
    """Write the cells of netlist (a path) with identical parallel transistors merged
    (merge_parallel) to path, under a comment naming bench; returns the counts
    {cell: (before, after)}."""
    merged, counts = merge_parallel(Path(netlist).read_text())
    Path(path).write_text(f"* {netlist}: identical parallel transistors merged by benches/spice.py "
                          f"(merge_parallel), for bench {bench}, which draws no mismatch\n" + merged + "\n")
    return counts


def flat_count(text, top, types=MERGED_TYPES):
    """Transistor instances (element letters of types, m not counted) in cell top of
    the netlist text, its subcircuit instances expanded. An instance of a cell that the
    text does not define raises NetlistError."""
    cells, body = {}, None
    for kind, lines in _logical_lines(text):
        if kind == "comment":
            continue
        head = lines[0].strip().lower()
        if head.startswith(".subckt"):
            body = cells.setdefault(_words(lines, head[:60])[1].lower(), [])
        elif head.startswith(".ends"):
            body = None
        elif body is not None and head[0] in types:
            body.append(("device", None))
        elif body is not None and head[0] == "x":
            words = [w for w in _words(lines, head[:60]) if "=" not in w]
            body.append(("x", words[-1].lower()))

    def count(cell, path):
        if cell not in cells:
            raise NetlistError(f"no .subckt {cell} for an instance in {' / '.join(path) or 'the top'}")
        if cell in path:
            raise NetlistError(f"cell {cell} instantiates itself")
        return sum(1 if kind == "device" else count(sub, path + (cell,)) for kind, sub in cells[cell])
    return count(top.lower(), ())
