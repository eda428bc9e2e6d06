"""Bring-up of Eclap's closed loop: any set of blocks as transistors, the rest behavioural.

    python3 benches/bringup/run.py --chan 28 --corner tt --transistors ring,pump [--cells FILE]
        [--cycles 120] [--out /tmp/eclap-bringup]

Runs the deck of bench loop (benches/loop.py: the same preset, start and
figures) outside signoff. The blocks named in --transistors come from --cells (a
cells netlist that signoff wrote, e.g. build/signoff/eclap.sim.loop/.../cells.spice,
needed where a block uses kit standard cells) or else from analog/BLOCK.sp; every
other block is its stand-in from benches/bringup/behavioural.sp. The filter is
always analog/lpf.sp. The header is written here: the kit's models for the
corner, vdd, temperature, rscale and cscale as in signoff/eclap.limits.toml.
Run from the project's root. Prints the loop's figures and the run time.
"""

import argparse
import re
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

import loop            # noqa: E402
import spice           # noqa: E402

BLOCKS = ["ibias", "refbuf", "wingen", "apd", "pac", "pump", "prechg", "ring", "outbuf",
          "div", "pfd", "dzc", "pump2"]
CORNERS = {"tt": ("TT", 0.70, 25, 1.0), "ss": ("SS", 0.665, 125, 1.15), "ff": ("FF", 0.735, -40, 0.85)}
MODELS = "/opt/pdk/asap7/models"


def subckts(text):
    """{name: text of .subckt name ... .ends} in a netlist."""
    found = {}
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", text):
        found[match.group(1).lower()] = match.group(0)
    return found


def netlist(transistors, cells):
    """The cells: transistor blocks from cells (or analog/), the rest behavioural, lpf always."""
    behavioural = (HERE / "behavioural.sp").read_text()
    funcs = "\n".join(line for line in behavioural.splitlines() if line.lower().startswith(".func"))
    stand_ins = subckts(behavioural)
    parts = ["* bring-up cells", funcs, Path("analog/lpf.sp").read_text()]
    for block in BLOCKS:
        if block in transistors:
            if cells is None:
                path = Path(f"analog/{block}.sp")
                if not path.is_file():
                    raise SystemExit(f"{path} does not exist: {block} can't run as transistors")
                parts.append(path.read_text())
        else:
            parts.append(stand_ins[block])
    if cells is not None and transistors:
        # the whole cells netlist, less the blocks that stay behavioural and the filter
        text = Path(cells).read_text()
        found = subckts(text)
        missing = [b for b in transistors if b not in found]
        if missing:
            raise SystemExit(f"{cells} has no subckt {', '.join(missing)}")
        for name in [b for b in BLOCKS if b not in transistors] + ["lpf"]:
            if name in found:
                text = text.replace(found[name], f"* {name}: behavioural stand-in or analog/lpf.sp")
        parts.append(text)
    return "\n".join(parts) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--chan", type=int, default=28)
    parser.add_argument("--corner", choices=sorted(CORNERS), default="tt")
    parser.add_argument("--transistors", default="", help="comma-separated blocks run as transistors")
    parser.add_argument("--cells", default=None, help="a cells netlist written by signoff")
    parser.add_argument("--cycles", type=int, default=loop.CYCLES)
    parser.add_argument("--out", default="/tmp/eclap-bringup")
    args = parser.parse_args()
    transistors = [b for b in args.transistors.split(",") if b]
    unknown = [b for b in transistors if b not in BLOCKS]
    if unknown:
        raise SystemExit(f"unknown blocks {unknown}; choose from {BLOCKS}")
    name = "-".join([args.corner, str(args.chan)] + (transistors or ["behavioural"]))
    folder = Path(args.out) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {MODELS}/osdi/bsimcmg.osdi\n")
    process, vdd, temp, scale = CORNERS[args.corner]
    header = folder / "header.sp"
    header.write_text(f".include {MODELS}/ngspice/7nm_{process}.pm\n.param vdd={vdd} rscale={scale} "
                      f"cscale={scale}\n.temp {temp}\n")
    cells = folder / "cells.sp"
    cells.write_text(netlist(transistors, args.cells))
    loop.VDD = vdd
    loop.CYCLES = args.cycles
    head = spice.deck_head(f"Eclap loop bring-up {name}", header, cells)
    start = time.time()
    try:
        figures = loop.run_loop(head, folder, args.chan, power=bool(transistors))
    except spice.SimulationError as error:
        print(f"bring-up run failed: {error}", file=sys.stderr)
        return 1
    loop.report(figures)
    log = (folder / "loop.log").read_text()
    match = re.search(r"Total analysis time \(seconds\) = (\S+)", log)
    print(f"transistors: {', '.join(transistors) or 'none'}; corner {args.corner}; N = {args.chan}; "
          f"{args.cycles} reference cycles; loop analysis {match.group(1) if match else '?'} s; "
          f"all runs {time.time() - start:.0f} s; folder {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
