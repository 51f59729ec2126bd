import os
from pathlib import Path

from measure import MeasureError
from measure.post import parser, run
from measure.wrdata import read_printed

INPUT_WINDOW = 0.05
REFERENCE_WINDOW = (0.02, 0.08)
SETTLE_RELEASED = 0.3
FALLBACK = "Transient op started"
NAMES = ("sp", "sn", "outp", "outn", "vres", "settle")


def read_state(path):
    return read_printed(path, NAMES)


def read_log(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None


def check_log(path):
    text = read_log(path)
    if FALLBACK in text:
        raise MeasureError("ngspice fell back to a transient operating point, so the state is not the circuit's")


def check_state(values):
    output_cm = (values["outp"] + values["outn"]) / 2
    offset = max(abs(values["sp"] - output_cm), abs(values["sn"] - output_cm))
    if offset > INPUT_WINDOW:
        raise MeasureError(f"an input sits {offset * 1e3:.4g} mV from the output common mode (at most {INPUT_WINDOW * 1e3:.0f} mV)")
    low, high = REFERENCE_WINDOW
    if not low <= values["vres"] <= high:
        raise MeasureError(f"the reference resistor carries {values['vres'] * 1e3:.4g} mV, outside {low * 1e3:.0f} to {high * 1e3:.0f} mV: the reference is not running")
    if values["settle"] > SETTLE_RELEASED:
        raise MeasureError(f"settle is at {values['settle']:.4g} V, so the pseudo-resistors are still held low")
    return offset


def require(after=()):
    """Checks state.txt, and each state that a bench printed after a small-signal analysis.

    ngspice solves the operating point again for every ac and noise analysis, and at one ff_hot
    mismatch sample that solution left the state of state.txt for a second one with both inputs
    near ground. A bench therefore solves the point once more after each such analysis, from the
    analysis's own solution, and prints it to the file named in after.
    """
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    check_log(Path(folder) / "run.log")
    offset = check_state(read_state(Path(folder) / "state.txt"))
    for name in after:
        try:
            check_state(read_state(Path(folder) / name))
        except MeasureError as error:
            raise MeasureError(f"after a small-signal analysis ({name}): {error}") from None
    return offset


def measure(arguments):
    return [("input_offset_mv", require(arguments.after) * 1e3)]


def main(argv=None):
    arguments = parser("state", "Checks that the operating point in state.txt and run.log is the intended one")
    arguments.add_argument("--after", action="append", default=[], metavar="FILE",
                           help="a state printed after a small-signal analysis, checked alike; may be repeated")
    run("state", measure, arguments.parse_args(argv))


if __name__ == "__main__":
    main()
