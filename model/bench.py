import argparse
import csv
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure import MeasureError
from measure.gain import gain_error_pct as spice_gain_error_pct
from measure.loop import check_probe, return_ratio
from measure.post import F0
from measure.state import FALLBACK, REFERENCE_WINDOW, SETTLE_RELEASED, check_state, read_state
from measure.wrdata import read, read_printed, scale
from model.charge import Blocks, Sensor, differential_noise, error_db, gain_error_pct

DECKS = Path(__file__).parent
WIRE_LOADS = Path("spice/chargeamp.spice")
ATTOCOULOMB = 1e-18
FAILURES = re.compile(r"\berror\b|timestep too small|simulation\(s\) aborted|" + FALLBACK, re.IGNORECASE)

# the held outputs of the ota alone take next to nothing at the amplifier's own point
OUTPUT_CURRENT = 1e-6


PER_DECADE = 10


def sweep_card(below, above):
    # decades below and above the carrier, on a grid that holds the carrier itself
    steps_below = round(below * PER_DECADE)
    steps_above = round(above * PER_DECADE)
    if steps_below < 1 or steps_above < 1 or abs(steps_below - below * PER_DECADE) > 1e-9 or abs(steps_above - above * PER_DECADE) > 1e-9:
        raise MeasureError(f"the span must be whole tenths of a decade, at least one each side of the carrier")
    start = F0 * 10 ** (-steps_below / PER_DECADE)
    stop = F0 * 10 ** (steps_above / PER_DECADE)
    return f"dec {PER_DECADE} {start:.12g} {stop:.12g}"


def expand(path, depth=0):
    # project files written out in place: ngspice mishandles an .include inside .control
    if depth > 4:
        raise MeasureError(f"{path} nests its includes too deep")
    lines = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            lines.append(expand(words[1], depth + 1))
        else:
            lines.append(line)
    return "\n".join(lines)


def simulate(name, folder, header, netlist, replacements):
    body = expand(DECKS / f"{name}.spice")
    for key, value in replacements.items():
        body = body.replace(f"@{key}@", value)
    if "@" in re.sub(r"@[\w.]+\[", "", body):
        raise MeasureError(f"{name}.spice keeps a placeholder that the bench does not fill")
    deck = folder / f"{name}.sp"
    deck.write_text(f"laggyrofront model block {name}\n.include {header}\n.include {netlist}\n{body}")

    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited {result.returncode} on {deck.name} (see {log.name})")
    found = FAILURES.search(text)
    if found:
        raise MeasureError(f"{log.name}: '{found.group(0)}', so the {name} run is not the circuit's")


def amplifier_state(folder, names):
    for name in names:
        try:
            check_state(read_state(folder / name))
        except MeasureError as error:
            raise MeasureError(f"{name}: {error}") from None
    return read_state(folder / names[0])


def nodesets(folder):
    # the amplifier's operating point as the blocks' starting point; each block is still solved in full
    lines = []
    for line in (folder / "nodes.txt").read_text().splitlines():
        if line.startswith(".ic "):
            lines.append(".nodeset " + line[4:])
    if not lines:
        raise MeasureError("nodes.txt holds no node voltage")
    return "\n".join(lines)


def wire_load(path, node):
    pattern = re.compile(rf"^X\S+\s+{node}\s+VSS\s+cparasitic\s+c=([0-9.]+)f\s*$", re.IGNORECASE | re.MULTILINE)
    found = pattern.findall(Path(path).read_text())
    if len(found) != 1:
        raise MeasureError(f"{path} has {len(found)} wire loads on {node}, one expected")
    return float(found[0]) * 1e-15


def frequencies_of(data):
    return scale(data["frequency"], "frequency")


def same_frequencies(reference, other, what):
    if reference.shape != other.shape or np.max(np.abs(other / reference - 1)) > 1e-9:
        raise MeasureError(f"{what} was swept at other frequencies than the amplifier")


def ota_blocks(folder, frequency):
    for name in ("state_ota.txt", "state_ota_ac.txt"):
        current = read_printed(folder / name, ("iout",))["iout"]
        if abs(current) > OUTPUT_CURRENT:
            raise MeasureError(
                f"{name}: the held outputs take {current * 1e6:.4g} uA, so the ota alone is not at the amplifier's point"
            )

    noise = read(folder / "ota_noise.txt", ["frequency", "en", "in"])
    inputs = read(folder / "ota_input.txt", ["frequency", "yin_sp", "yin_sn", "gm"])
    same_frequencies(frequency, frequencies_of(noise), "the ota's noise")
    same_frequencies(frequency, frequencies_of(inputs), "the ota's input")
    omega = 2 * np.pi * frequency
    return {
        "e_n": np.abs(noise["en"]),
        "i_n": np.abs(noise["in"]) / np.sqrt(2),
        "c_in_sp": inputs["yin_sp"].imag / omega,
        "c_in_sn": inputs["yin_sn"].imag / omega,
        "g_m": np.abs(inputs["gm"]),
    }


def feedback_blocks(folder, frequency):
    low, high = REFERENCE_WINDOW
    for name in ("state_feedback.txt", "state_feedback_ac.txt"):
        values = read_printed(folder / name, ("settle", "vres"))
        if not low <= values["vres"] <= high or values["settle"] > SETTLE_RELEASED:
            raise MeasureError(f"{name}: the feedback blocks' bias is not running, or settle still holds them low")

    columns = ["frequency"] + [
        f"{kind}_{side}"
        for side in ("p", "n")
        for kind in ("rfb_transfer", "rfb_electrode", "array_transfer", "array_cross", "array_electrode", "injection")
    ]
    data = read(folder / "feedback.txt", columns)
    same_frequencies(frequency, frequencies_of(data), "the feedback blocks")
    omega = 2 * np.pi * frequency

    blocks = {}
    for side, electrode in (("p", "sp"), ("n", "sn")):
        transfer = data[f"rfb_transfer_{side}"]
        if np.any(transfer.real <= 0):
            raise MeasureError(f"the {electrode} pseudo-resistor conducts backwards or not at all")
        array = data[f"array_transfer_{side}"]
        blocks[f"r_fb_{electrode}"] = 1 / transfer.real
        blocks[f"c_rfb_{electrode}"] = transfer.imag / omega
        blocks[f"c_rfb_ground_{electrode}"] = (data[f"rfb_electrode_{side}"] - transfer).imag / omega
        blocks[f"c_fb_{electrode}"] = array.imag / omega
        blocks[f"c_cross_{electrode}"] = data[f"array_cross_{side}"].imag / omega
        # the plates' capacitance to vss and to the other side, all of which loads the node
        blocks[f"c_array_ground_{electrode}"] = (data[f"array_electrode_{side}"] - array).imag / omega
        # the injection pair's common plate carries only the common mode, so for the differential
        # charge each electrode sees its unit to ground
        blocks[f"c_injection_{electrode}"] = data[f"injection_{side}"].imag / omega
    return blocks


def loop_gain(folder, frequency):
    data = read(folder / "loop.txt", ["frequency", "vx1", "vo1", "vx2", "vo2", "it2"])
    same_frequencies(frequency, frequencies_of(data), "the loop")
    check_probe(data["vx1"], data["vo1"], data["vx2"], data["vo2"])
    with np.errstate(divide="ignore", invalid="ignore"):
        gain = return_ratio(data["vx1"], data["vo1"], data["it2"])
    if not np.all(np.isfinite(gain)):
        raise MeasureError("the loop's return ratio is not finite")
    return gain


def side_blocks(index, electrode, ota, feedback, wire, loop):
    c_in = ota[f"c_in_{electrode}"][index] + feedback[f"c_array_ground_{electrode}"][index]
    c_in += feedback[f"c_rfb_ground_{electrode}"][index] + feedback[f"c_injection_{electrode}"][index]
    c_in += wire[electrode]
    return Blocks(
        e_n=float(ota["e_n"][index]),
        i_n=float(ota["i_n"][index]),
        c_in=float(c_in),
        c_fb=float(feedback[f"c_fb_{electrode}"][index]),
        r_fb=float(feedback[f"r_fb_{electrode}"][index]),
        c_rfb=float(feedback[f"c_rfb_{electrode}"][index]),
        c_cross=float(feedback[f"c_cross_{electrode}"][index]),
        loop_gain=complex(loop[index]),
    )


def spice_noise(folder, frequency):
    # the test current gives a differential charge of 2 i/(j w)
    data = read(folder / "noise.txt", ["frequency", "total", "amplifier"])
    same_frequencies(frequency, frequencies_of(data), "the amplifier's noise")
    omega = 2 * np.pi * frequency
    return 2 * np.abs(data["total"]) / omega, 2 * np.abs(data["amplifier"]) / omega


def compare(folder, temperature, below, above, sensor=Sensor()):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    sweep = {"SWEEP": sweep_card(below, above)}

    # the whole amplifier first: its noise, its gain and the operating point for the blocks
    simulate("amplifier", folder, header, netlist, sweep)
    amplifier = amplifier_state(
        folder, ["state.txt", "state_noise1.txt", "state_noise2.txt", "state_ac.txt"]
    )
    seeds = {"NODESETS": nodesets(folder)}
    gain = read(folder / "gain.txt", ["frequency", "vd", "qdm", "cfb"])
    frequency = frequencies_of(gain)
    spice_total, spice_amplifier = spice_noise(folder, frequency)

    simulate("loop", folder, header, netlist, sweep)
    amplifier_state(folder, ["state.txt", "state_ac1.txt", "state_ac2.txt"])
    loop = loop_gain(folder, frequency)

    terminals = {"VOUTP": "outp", "VSP": "sp", "VOUTN": "outn", "VSN": "sn"}
    values = {key: f"{amplifier[node]:.10g}" for key, node in terminals.items()}
    simulate("ota_alone", folder, header, netlist, sweep | seeds | values)
    ota = ota_blocks(folder, frequency)

    simulate("feedback_alone", folder, header, netlist, sweep | seeds | values)
    feedback = feedback_blocks(folder, frequency)

    wire = {"sp": wire_load(WIRE_LOADS, "SP"), "sn": wire_load(WIRE_LOADS, "SN")}
    omega = 2 * np.pi * frequency
    rows = []
    for index, value in enumerate(frequency):
        positive = side_blocks(index, "sp", ota, feedback, wire, loop)
        negative = side_blocks(index, "sn", ota, feedback, wire, loop)
        model_total = differential_noise(omega[index], temperature, sensor, positive, negative)
        model_amplifier = differential_noise(omega[index], temperature, sensor, positive, negative, sensor_noise=False)
        rows.append(
            {
                "frequency_hz": value,
                "model_total_ac": float(model_total) / ATTOCOULOMB,
                "spice_total_ac": spice_total[index] / ATTOCOULOMB,
                "model_amp_ac": float(model_amplifier) / ATTOCOULOMB,
                "spice_amp_ac": spice_amplifier[index] / ATTOCOULOMB,
                "model_gain_err_pct": gain_error_pct(omega[index], positive),
                "spice_gain_err_pct": spice_gain_error_pct(frequency, gain["vd"], gain["qdm"], gain["cfb"], value),
                "e_n_nv": positive.e_n * 1e9,
                "i_n_fa": positive.i_n * 1e15,
                "c_in_sp_ff": positive.c_in * 1e15,
                "c_in_sn_ff": negative.c_in * 1e15,
                "c_fb_sp_ff": positive.c_fb * 1e15,
                "r_fb_sp_gohm": positive.r_fb / 1e9,
                "r_fb_sn_gohm": negative.r_fb / 1e9,
                "loop_gain_db": 20 * math.log10(abs(positive.loop_gain)),
            }
        )
    return rows


def worst_error_db(row):
    total = float(error_db(row["model_total_ac"], row["spice_total_ac"]))
    amplifier = float(error_db(row["model_amp_ac"], row["spice_amp_ac"]))
    return max(abs(total), abs(amplifier))


def write_table(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.6g}" for key, value in row.items()})


def parser():
    arguments = argparse.ArgumentParser(
        prog="python3 -m model.bench",
        description="Charge noise and gain error of the model from block runs, against the whole amplifier",
    )
    arguments.add_argument("--span", nargs=2, type=float, default=(0.1, 0.1), metavar=("BELOW", "ABOVE"),
                           help="decades swept below and above the carrier, in tenths (default 0.1 0.1)")
    return arguments


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        temperature = os.environ.get("SIGNOFF_TEMP")
        if not folder or temperature is None:
            raise MeasureError("SIGNOFF_DIR and SIGNOFF_TEMP must be set")
        rows = compare(Path(folder), float(temperature), *arguments.span)
        write_table(Path(folder) / "model.csv", rows)
        carrier = min(rows, key=lambda row: abs(math.log(row["frequency_hz"] / F0)))
        if abs(math.log(carrier["frequency_hz"] / F0)) > 1e-6:
            raise MeasureError("the sweep misses the carrier, where the model is judged")
        figures = [
            ("noise_err_db", worst_error_db(carrier)),
            ("model_total_ac", carrier["model_total_ac"]),
            ("spice_total_ac", carrier["spice_total_ac"]),
            ("model_amp_ac", carrier["model_amp_ac"]),
            ("spice_amp_ac", carrier["spice_amp_ac"]),
            ("model_gain_err_pct", carrier["model_gain_err_pct"]),
            ("spice_gain_err_pct", carrier["spice_gain_err_pct"]),
        ]
        for name, value in figures:
            if not math.isfinite(value):
                raise MeasureError(f"{name} came out as {value}")
    except (MeasureError, OSError, ValueError) as error:
        print(f"model.bench: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
