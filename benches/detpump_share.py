"""Design study of the static phase error's mismatch budget by block (no row reads it).

Bench detpump (benches/detpump.py) run unchanged, at the corner's gain code and control
voltage of the bench's table, but with the threshold offsets of only the blocks named
kept: every seed draws the same offsets as in the bench (each keyed by the seed and
the instance's name, benches/mismatch.py), and the offsets of the other blocks'
transistors are set to zero. A seed's static phase error from one block is then that
block's part of the seed's figure in the bench, to the extent that the parts add (they
do where the charge is linear in the offsets; the study's table shows how far). Not run
by signoff or CI: a sweep whose results are recorded in the blocks' headers. Figures
quoted from it before the keyed draw (in analog/pump.sp and the failure notes) came
from the former, order-keyed draw, the seeds' offsets drawn in netlist order, which
gives other dies.

Run from the project's root, with the header and cells of a signoff run of bench
detpump at the corner (its run folder holds header.spice and cells.spice):

    python3 benches/detpump_share.py RUN_FOLDER BLOCK[,BLOCK...] OUT_FOLDER

where a BLOCK may also be a pattern of device paths as mismatch.csv names them (for
instance pump.nt* for the pump's track-and-hold gates),

for instance `python3 benches/detpump_share.py build/signoff/detpump_ff/spec/detpump/ff
pump build/share/ff_pump`. SPICE_USERINIT_DIR must name the folder of the kit's
start-up file (signoff writes one under its run folder, in spice/). ECLAP_JOBS sets
the pool as in the bench. The bench's own log lines go to stdout.
"""

import fnmatch
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import detpump   # noqa: E402
import mismatch  # noqa: E402
import spice     # noqa: E402


def kept_draw(keep):
    """A Draw.next that draws as the bench does (and so checks every name as the bench does)
    and returns 0 outside keep: block names
    (every device of the block) or patterns of device paths (fnmatch, case-blind, for
    instance 'pump.nt*' for the pump's track and hold)."""
    draw_next = mismatch.Draw.next

    def kept(path):
        path = path.lower()
        return any(path.split(".")[0] == k if "." not in k else fnmatch.fnmatchcase(path, k) for k in keep)

    def next_kept(self, path):
        dvt = draw_next(self, path)
        if kept(path):
            return dvt
        self.record[-1] = (path, 0.0)
        return 0.0
    return next_kept


def parse_blocks(text):
    """The set of block names or device patterns from 'a,b.n*'; each must name one of the
    bench's blocks (a pattern by its first part)."""
    blocks = {b.strip().lower() for b in text.split(",") if b.strip()}
    unknown = {b.split(".")[0] for b in blocks} - set(detpump.BLOCKS)
    if not blocks or unknown:
        raise spice.SimulationError(f"blocks must be among {', '.join(detpump.BLOCKS)}, not {text!r}")
    return blocks


def header_vdd(header):
    """The supply from a signoff header's '.param vdd=' line."""
    found = re.search(r"(?im)^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$", header.read_text())
    if not found:
        raise spice.SimulationError(f"{header} has no .param vdd line")
    return found.group(1)


def header_corner(header):
    """The corner from a signoff header's first line ('* tt', '* ss chan=28.0'); it must be
    one of the bench's (detpump.OPERATING_POINTS)."""
    lines = header.read_text().splitlines()
    words = lines[0].split() if lines else []
    if len(words) < 2 or words[0] != "*" or words[1].lower() not in detpump.OPERATING_POINTS:
        raise spice.SimulationError(f"{header} does not name a corner of the bench on its first line")
    return words[1].lower()


def study_environment(run, out):
    """Set the environment that signoff gives bench detpump from a run folder of the bench
    (its header.spice and cells.spice), with OUT as the run folder; a missing file or
    SPICE_USERINIT_DIR fails."""
    header, cells = run / "header.spice", run / "cells.spice"
    for path in (header, cells):
        if not path.is_file():
            raise spice.SimulationError(f"{path} is missing")
    if not os.environ.get("SPICE_USERINIT_DIR"):
        raise spice.SimulationError("SPICE_USERINIT_DIR is not set")
    vdd, corner = header_vdd(header), header_corner(header)
    out.mkdir(parents=True, exist_ok=True)
    os.environ.update(SIGNOFF_HEADER=str(header.resolve()), SIGNOFF_NETLIST=str(cells.resolve()),
                      SIGNOFF_DIR=str(out.resolve()), SIGNOFF_VDD=vdd, SIGNOFF_CORNER=corner)


def main(argv):
    if len(argv) != 4:
        raise spice.SimulationError("usage: detpump_share.py RUN_FOLDER BLOCK[,BLOCK...] OUT_FOLDER")
    run, blocks, out = Path(argv[1]), parse_blocks(argv[2]), Path(argv[3])
    study_environment(run, out)
    mismatch.Draw.next = kept_draw(blocks)
    print(f"share: offsets kept on {', '.join(sorted(blocks))} only; the other blocks' set to 0", flush=True)
    return detpump.main()


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except spice.SimulationError as error:
        print(f"detpump_share: {error}", file=sys.stderr)
        sys.exit(1)
