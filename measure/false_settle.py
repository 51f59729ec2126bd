import numpy as np

from measure import MeasureError
from measure.post import load, parser, run
from measure.state import require
from measure.wrdata import scale


def entries(settle, vdd):
    """Times that settle rises through half the supply, counted from a run that starts released."""
    if settle.size < 2:
        raise MeasureError("the run holds fewer than two samples of settle")
    if settle[0] > vdd / 2:
        raise MeasureError(f"settle starts at {settle[0]:.4g} V, so the run does not start released")
    above = settle > vdd / 2
    return int(np.count_nonzero(above[1:] & ~above[:-1]))


def measure(arguments):
    require()
    data = load("settle.txt", ["time", "settle", "vdd", "sp", "sn", "outp", "outn", "tail"])
    time = scale(data["time"], "time", strict=False)
    if time[-1] <= 0:
        raise MeasureError("the run has no length")
    return [("false_settle", float(entries(data["settle"], data["vdd"][-1])))]


def main(argv=None):
    arguments = parser("false_settle", "Counts the settle entries in settle.txt after the release").parse_args(argv)
    run("false_settle", measure, arguments)


if __name__ == "__main__":
    main()
