import csv
import os
from pathlib import Path

import numpy as np

from measure import MeasureError
from measure.post import OMEGA, load, parser, run
from measure.state import require
from measure.tran import STEPS_PER_PERIOD, average, phasor
from measure.wrdata import read_printed, scale

COMPRESSION = 0.01
# The pseudo-resistor carries at most about 4 pA, which moves the 2 pF of electrode and feedback
# capacitor by 2 mV/ms. An input drift of half that marks a level that the dc feedback can no longer hold.
DRIFT_LIMIT = 1.0
WINDOW_PERIODS = 2
GRID = ("carrier_hz", "jump_period", "step_periods", "level_count", "lead")
COLUMNS = ("charge_fc", "swing_v", "gain_rel", "outp_v", "outn_v", "input_shift_mv", "input_drift_mv_per_ms")


def cut(time, values, start, stop):
    # samples between start and stop, with both ends interpolated so that the window is exact; wrdata
    # prints the time to about six digits, so the last sample may lie a few nanoseconds short of the stop
    slack = 1e-5 * abs(time[-1])
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasureError(
            f"the window {start * 1e6:.4g} to {stop * 1e6:.4g} us lies outside the run ({time[0] * 1e6:.4g} to {time[-1] * 1e6:.4g} us)"
        )
    inside = (time > start) & (time < stop)
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_values = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return window_time, window_values


def level_windows(grid, periods=WINDOW_PERIODS):
    """Start and stop of the measured window at the end of each level, in seconds.

    Level 0 is the small signal before the jump; level k ends where step k starts.
    """
    period = 1 / grid["carrier_hz"]
    first, dwell, count, lead = (grid[name] for name in ("jump_period", "step_periods", "level_count", "lead"))
    if count < 2 or dwell <= periods or first < periods:
        raise MeasureError(
            f"a staircase of {count:g} levels of {dwell:g} periods after {first:g} periods leaves no {periods}-period window in each level"
        )
    ends = [(first + level * dwell + lead) * period for level in range(int(count) + 1)]
    return [(end - periods * period, end) for end in ends]


def check_steps(time, start, stop, frequency):
    inside = time[(time >= start) & (time <= stop)]
    if inside.size < 2 or np.max(np.diff(inside)) > (1 + 1e-6) / (frequency * STEPS_PER_PERIOD):
        raise MeasureError(f"the time steps from {start * 1e6:.4g} us are longer than 1/{STEPS_PER_PERIOD} of a period")


def levels(time, data, windows, frequency):
    rows = []
    period = 1 / frequency
    for start, stop in windows:
        check_steps(time, start, stop, frequency)
        output = {}
        for name in ("outp", "outn", "idm"):
            output[name] = phasor(*cut(time, data[name], start, stop), frequency)
        charge = abs(output["idm"]) / (2 * OMEGA)
        if charge == 0:
            raise MeasureError(f"the sensor gives no charge at f0 from {start * 1e6:.4g} us")
        inputs = (data["sp"] + data["sn"]) / 2
        last = average(*cut(time, inputs, stop - period, stop))
        before = average(*cut(time, inputs, stop - 2 * period, stop - period))
        rows.append(
            {
                "charge": charge,
                "swing": abs(output["outp"] - output["outn"]) / 2,
                "outp": abs(output["outp"]),
                "outn": abs(output["outn"]),
                "input": average(*cut(time, inputs, start, stop)),
                # volts per second, which is millivolts per millisecond
                "drift": (last - before) / period,
            }
        )
    small = rows[0]["swing"] / rows[0]["charge"]
    for row in rows:
        row["gain"] = row["swing"] / row["charge"] / small
        row["shift"] = row["input"] - rows[0]["input"]
    return rows


def compression_point(rows, limit=COMPRESSION):
    """The first crossing of the gain below 1 - limit, by straight interpolation between levels."""
    floor = 1 - limit
    for index in range(1, len(rows)):
        if rows[index]["gain"] < floor:
            if index == 1:
                raise MeasureError(
                    f"the gain is already {(1 - rows[1]['gain']) * 100:.3g} % down at the first level above the small signal ({rows[1]['charge'] * 1e15:.4g} fC)"
                )
            below, above = rows[index - 1], rows[index]
            share = (below["gain"] - floor) / (below["gain"] - above["gain"])
            return {key: below[key] + share * (above[key] - below[key]) for key in ("charge", "swing", "shift", "drift")}
    raise MeasureError(
        f"the gain is {(1 - rows[-1]['gain']) * 100:.3g} % down at the last level ({rows[-1]['charge'] * 1e15:.4g} fC); the staircase ends before {limit * 100:g} %"
    )


def held_point(rows, limit=DRIFT_LIMIT):
    # the first level whose input dc drifts up faster than the limit, interpolated like the gain
    for index in range(1, len(rows)):
        if rows[index]["drift"] > limit:
            if index == 1:
                raise MeasureError(f"the inputs drift by {rows[1]['drift']:.3g} mV/ms already at the first level above the small signal")
            below, above = rows[index - 1], rows[index]
            share = (limit - below["drift"]) / (above["drift"] - below["drift"])
            return {key: below[key] + share * (above[key] - below[key]) for key in ("charge", "swing")}
    raise MeasureError(f"the inputs drift by less than {limit:g} mV/ms up to the last level, so the held range is not found")


def interpolation_error(rows, point, limit=COMPRESSION):
    # the same crossing from every second level, both ways round; its distance from the full grid
    # bounds what the interpolation adds
    found = []
    for offset in (1, 2):
        try:
            found.append(compression_point([rows[0]] + rows[offset::2], limit)["swing"])
        except MeasureError:
            pass
    if not found:
        raise MeasureError("every second level alone gives no crossing, so the interpolation cannot be judged")
    return max(abs(value - point["swing"]) for value in found)


def write_table(path, rows):
    with open(path, "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(COLUMNS)
        for row in rows:
            table.writerow(
                [
                    f"{row['charge'] * 1e15:.5g}",
                    f"{row['swing']:.6g}",
                    f"{row['gain']:.6g}",
                    f"{row['outp']:.6g}",
                    f"{row['outn']:.6g}",
                    f"{row['shift'] * 1e3:.5g}",
                    f"{row['drift']:.5g}",
                ]
            )


def measure(arguments):
    require()
    folder = Path(os.environ["SIGNOFF_DIR"])
    grid = read_printed(folder / "grid.txt", GRID)
    data = load("range.txt", ["time", "outp", "outn", "sp", "sn", "idm"])
    time = scale(data["time"], "time", strict=False)
    rows = levels(time, data, level_windows(grid, arguments.periods), grid["carrier_hz"])
    write_table(folder / "range.csv", rows)
    point = compression_point(rows)
    held = held_point(rows)
    return [
        ("range_v", point["swing"]),
        ("range_fc", point["charge"] * 1e15),
        ("interp_mv", interpolation_error(rows, point) * 1e3),
        ("input_shift_mv", point["shift"] * 1e3),
        ("input_drift_mv_per_ms", point["drift"]),
        ("held_v", held["swing"]),
        ("held_fc", held["charge"] * 1e15),
    ]


def main(argv=None):
    commands = parser("range", "Output range a side to 1 % compression of the charge gain, from range.txt and grid.txt")
    commands.add_argument("--periods", type=int, default=WINDOW_PERIODS, help="whole periods measured at the end of each level")
    run("range", measure, commands.parse_args(argv))


if __name__ == "__main__":
    main()
