import os
from pathlib import Path

import numpy as np

from measure import MeasureError
from measure.post import load, parser, run
from measure.range import cut
from measure.startup import release_time
from measure.state import require
from measure.tran import average
from measure.wrdata import read_printed, scale

AFTER = 2e-3
WINDOW_PERIODS = 8


def capture(time, settle, differential, frequency, after=AFTER, periods=WINDOW_PERIODS):
    """Differential output dc and amplitude over the periods that end a fixed time after the release."""
    stop = release_time(time, settle) + after
    start = stop - periods / frequency
    if stop > time[-1]:
        raise MeasureError(f"the run ends at {time[-1] * 1e3:.4g} ms, before {stop * 1e3:.4g} ms")
    window_time, window = cut(time, differential, start, stop)
    return average(window_time, window), (window.max() - window.min()) / 2


def measure(arguments):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    require()
    frequency = read_printed(Path(folder) / "timing.txt", ["carrier_hz"])["carrier_hz"]
    data = load("powerup.txt", ["time", "vdd", "settle", "outp", "outn"])
    time = scale(data["time"], "time", strict=False)
    offset, amplitude = capture(time, data["settle"], data["outp"] - data["outn"], frequency)
    return [("offset_mv", offset * 1e3), ("amplitude_mv", amplitude * 1e3)]


def main(argv=None):
    arguments = parser("capture", "Differential output dc left by the settle release, from powerup.txt").parse_args(argv)
    run("capture", measure, arguments)


if __name__ == "__main__":
    main()
