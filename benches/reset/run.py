"""Bench reset: Eclap's logic after reset in Icarus Verilog.

Run by signoff (command bench `reset`, no_corners) from the project's root; it works
in $SIGNOFF_DIR (or the folder given as its argument). It compiles rtl/ and
benches/reset/reset_tb.sv with iverilog -g2012 there, then runs the testbench once
for each pattern of held input levels (all low, all high, each input alone high,
each alone low: PATTERNS runs), every register unknown at the start, and judges
every output bit at five points (reset with no clock edge, reset with the clock
running, 4 and 64 cycles after release with the inputs held, and past the band
search's first window, the first use of the div count, with div, upd and dnd
toggling), and reg_rdata at all 16 addresses at three of them (reset_tb.sv says
which). Printed: each
unknown output bit (`unknown: pattern K point name[bit]`), then
`unknown_outputs = N`, the number of output bits that were X or Z over all runs and
points (0 to pass). The bench exits non-zero, printing no figure, when it can't
compile or a run gives no RESULT line: a check that can't run is no pass.
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
RTL = ["eclap_pkg.sv", "eclap_rstsync.sv", "eclap_sync.sv", "eclap_divcnt.sv",
       "eclap_pulsecatch.sv", "eclap_regs.sv", "eclap_seq.sv", "eclap_ctrl.sv"]
NIN = 16                    # held inputs (reset_tb.sv)
PATTERNS = 2 + 2 * NIN

RESULT = re.compile(r"^RESULT pattern=(\d+) unknown=(\d+)\s*$")
UNKNOWN = re.compile(r"^UNKNOWN (\w) (\w+)\[(\d+)\]\s*$")


class ResetError(RuntimeError):
    """The reset test could not run, or its output was not readable."""


def parse_run(text, pattern):
    """Unknown bits of one run: (count, [(point, name, bit)]). The RESULT line must
    be there, name this pattern, and agree with the UNKNOWN lines."""
    bits = []
    result = None
    for line in text.splitlines():
        line = line.strip()
        m = UNKNOWN.match(line)
        if m:
            bits.append((m.group(1), m.group(2), int(m.group(3))))
            continue
        m = RESULT.match(line)
        if m:
            if result is not None:
                raise ResetError(f"pattern {pattern}: two RESULT lines")
            result = (int(m.group(1)), int(m.group(2)))
        elif line.startswith("ERROR") or line.startswith("UNKNOWN") or line.startswith("RESULT"):
            raise ResetError(f"pattern {pattern}: {line}")
    if result is None:
        raise ResetError(f"pattern {pattern}: no RESULT line (the run did not finish)")
    if result[0] != pattern:
        raise ResetError(f"pattern {pattern}: the run reports pattern {result[0]}")
    if result[1] != len(bits):
        raise ResetError(f"pattern {pattern}: RESULT says {result[1]} unknown bits, "
                         f"{len(bits)} listed")
    return result[1], bits


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ""))
    try:
        if not str(folder) or not folder.is_dir():
            raise ResetError("no run folder ($SIGNOFF_DIR or an argument)")
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise ResetError(f"{tool} is not on PATH")
        exe = folder.resolve() / "reset_tb.vvp"
        sources = [str(ROOT / "rtl" / f) for f in RTL] + [str(ROOT / "benches" / "reset" /
                                                              "reset_tb.sv")]
        proc = subprocess.run(["iverilog", "-g2012", "-o", str(exe)] + sources,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        (folder / "iverilog.log").write_text(proc.stdout)
        if proc.returncode != 0 or not exe.is_file():
            raise ResetError("iverilog failed: " + " | ".join(proc.stdout.splitlines()[-5:]))
        total = 0
        for k in range(PATTERNS):
            run = subprocess.run(["vvp", "-n", str(exe), f"+pattern={k}"],
                                 stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                 cwd=folder)
            (folder / f"pattern_{k}.log").write_text(run.stdout)
            if run.returncode != 0:
                raise ResetError(f"pattern {k}: vvp exited with {run.returncode}")
            count, bits = parse_run(run.stdout, k)
            for point, name, bit in bits:
                print(f"unknown: pattern {k} point {point} {name}[{bit}]")
            total += count
    except ResetError as err:
        print(f"reset: {err}", file=sys.stderr)
        return 1
    print(f"info: {PATTERNS} patterns of held inputs, 5 points each (reg_rdata at all 16 "
          f"addresses at 3), Icarus Verilog")
    print(f"unknown_outputs = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
