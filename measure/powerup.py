import csv
import os
from pathlib import Path

import numpy as np

from measure import MeasureError
from measure.post import load, parser, run
from measure.startup import release_time
from measure.state import read_state, require
from measure.wrdata import scale

TIMES = (0.2e-3, 0.5e-3, 1e-3, 2e-3, 5e-3)
BANDS = (("settle10_ms", 10e-3), ("settle1_ms", 1e-3))


def band_entry(time, distance, band):
    """The moment from which distance stays within band to the end of the run."""
    outside = np.flatnonzero(np.abs(distance) > band)
    if outside.size == 0:
        return time[0]
    last = outside[-1]
    if last == time.size - 1:
        raise MeasureError(f"an input is still {abs(distance[-1]) * 1e3:.4g} mV from its final dc at the end of the run, outside {band * 1e3:.4g} mV")
    high, low = abs(distance[last]), abs(distance[last + 1])
    fraction = (high - band) / (high - low)
    return time[last] + fraction * (time[last + 1] - time[last])


def distance_table(time, distances, times=TIMES):
    # each input's distance at the chosen times and at the end of the run
    if time[-1] < times[-1]:
        raise MeasureError(f"the run ends at {time[-1] * 1e3:.4g} ms, before {times[-1] * 1e3:.4g} ms")
    moments = [*times, time[-1]]
    return moments, [[np.interp(moment, time, distance) for moment in moments] for distance in distances]


def write_table(path, moments, columns, names):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["time_ms", *(f"{name}_mv" for name in names)])
        for index, moment in enumerate(moments):
            writer.writerow([f"{moment * 1e3:.6g}", *(f"{column[index] * 1e3:.6g}" for column in columns)])


def measure(arguments):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    require()
    final = read_state(Path(folder) / "state.txt")
    data = load("powerup.txt", ["time", "vdd", "settle", "sp", "sn"])
    time = scale(data["time"], "time", strict=False)

    # inputs against the operating point, signed
    distances = [data["sp"] - final["sp"], data["sn"] - final["sn"]]
    moments, columns = distance_table(time, distances)
    write_table(Path(folder) / "powerup.csv", moments, columns, ("sp", "sn"))

    worst = np.maximum(np.abs(distances[0]), np.abs(distances[1]))
    figures = [("release_ms", release_time(time, data["settle"]) * 1e3)]
    figures += [(name, band_entry(time, worst, band) * 1e3) for name, band in BANDS]
    figures.append(("end_mv", worst[-1] * 1e3))
    return figures


def main(argv=None):
    arguments = parser("powerup", "Input dc settling after power-up from powerup.txt and the operating point").parse_args(argv)
    run("powerup", measure, arguments)


if __name__ == "__main__":
    main()
