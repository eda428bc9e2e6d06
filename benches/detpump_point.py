"""Design study: bench detpump at a gain code and control voltage of one's choosing.

Bench detpump (benches/detpump.py) takes its gain code and the filter's control
voltage from its table OPERATING_POINTS, one row a corner, since it cannot measure the
loop's trim itself. This study runs the same bench, the same 20 seeds and keyed draw
(benches/mismatch.py), at another code and control voltage, so that the table's rows
can be chosen by the bench's own figures (the bench's header, "Gain code and control
voltage", records the runs). Not run by signoff or CI; no row reads its figures.

Run from the project's root, with the header and cells of a signoff run of bench
detpump at the corner (its run folder holds header.spice and cells.spice):

    python3 benches/detpump_point.py RUN_FOLDER CODE VCTL OUT_FOLDER

for instance `python3 benches/detpump_point.py build/signoff/dp_ss/spec/detpump/ss 8
0.30 build/point/ss_c8`. SPICE_USERINIT_DIR must name the folder of the kit's start-up
file (signoff writes one under its run folder, in spice/). ECLAP_JOBS sets the pool as
in the bench. The bench's own log lines go to stdout; its first line names the code
and control voltage and says that they are a study's.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import detpump        # noqa: E402
import detpump_share  # noqa: E402
import spice          # noqa: E402


def parse_point(code_text, vctl_text):
    """(code, vctl) from the command line's words; garbled or out-of-range values fail."""
    try:
        code = int(code_text)
        vctl = float(vctl_text)
    except ValueError:
        raise spice.SimulationError(f"CODE must be a whole number and VCTL a voltage, not {code_text!r} {vctl_text!r}") from None
    return detpump.check_point(code, vctl)


def main(argv):
    if len(argv) != 5:
        raise spice.SimulationError("usage: detpump_point.py RUN_FOLDER CODE VCTL OUT_FOLDER")
    run, point, out = Path(argv[1]), parse_point(argv[2], argv[3]), Path(argv[4])
    detpump_share.study_environment(run, out)
    return detpump.main(point=point)


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except spice.SimulationError as error:
        print(f"detpump_point: {error}", file=sys.stderr)
        sys.exit(1)
