import numpy as np

from measure import MeasureError
from measure.post import load, parser, run
from measure.state import require
from measure.wrdata import scale


def entries(settle, vdd):
    """Times that settle rises through half the supply after its first fall, the power-up release."""
    if settle.size < 2:
        raise MeasureError("the run holds fewer than two samples of settle")
    above = settle > vdd / 2
    falls = np.flatnonzero(above[:-1] & ~above[1:])
    if falls.size == 0:
        raise MeasureError("settle never falls through half the supply, so the run holds no power-up release")
    after = above[falls[0] + 1:]
    return int(np.count_nonzero(after[1:] & ~after[:-1]))


def measure(arguments):
    require()
    data = load("settle.txt", ["time", "settle", "vdd", "sp", "sn", "outp", "outn", "tail"])
    time = scale(data["time"], "time", strict=False)
    if time[-1] <= 0:
        raise MeasureError("the run has no length")
    return [("false_settle", float(entries(data["settle"], data["vdd"][-1])))]


def main(argv=None):
    arguments = parser("false_settle", "Counts the settle entries in settle.txt after the power-up release").parse_args(argv)
    run("false_settle", measure, arguments)


if __name__ == "__main__":
    main()
