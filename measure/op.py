import os
import re
from fnmatch import fnmatchcase
from pathlib import Path

from measure import MeasureError
from measure.post import parser, run
from measure.state import check_state, read_state

ROOT = Path(__file__).resolve().parents[1]
COLUMNS = ["device", "ctype", "sdint", "vds", "vdss", "vgs", "vth", "ids", "gm"]
TABLE = "op.txt"
REPORT = "op_table.txt"

# instance path of each cell below the top's chargeamp; the input pair is drawn, and its extracted
# devices carry other names, so it is left out
BLOCKS = {
    "xota": "ota",
    "xbias": "bias",
    "xcmfb": "cmfb",
    "xref": "cgm_ref",
    "xicm": "icmfb",
}
JUDGED = {"ota", "bias", "cmfb", "icmfb"}

# Vds lost at the swing extreme of the device's own node, in volts. The tail and the pair's sources
# follow the 75 mV of common-mode feedthrough at the inputs, and the output cascodes see up to 0.12 V
# of output swing, and the injection amplifier's output moves 0.2 V to carry the 200 fC of
# feedthrough. Every other node is a bias or folding node, which the loops hold still.
ALLOWANCE = {
    "xota.xmtc": 0.075,
    "xota.xmcn[12]": 0.12,
    "xota.xmcp[12]": 0.12,
    "xicm.xmcb": 0.2,
    "xicm.xmpb": 0.2,
}
REQUIRED_MV = 50

# power-down switches are fully on or fully off in running mode, so a saturation margin means nothing
SWITCHES = "*.xmpd*"

MODELS = {"sg13_hv_nmos": 1, "sg13_hv_pmos": -1}


def allowance(device):
    for pattern, volts in ALLOWANCE.items():
        if fnmatchcase(device, pattern):
            return volts
    return 0.0


def subcircuit_devices(path, cell):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    match = re.search(rf"^\.subckt\s+{cell}\b.*?^\.ends\b", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise MeasureError(f"{path} holds no subcircuit {cell}")

    body = re.sub(r"\n\+", " ", match.group(0))
    devices = {}
    for line in body.splitlines():
        fields = line.split()
        if not fields or not fields[0].lower().startswith("x"):
            continue
        models = [field.lower() for field in fields if field.lower() in MODELS]
        if not models:
            continue
        if len(fields) < 6 or fields[5].lower() != models[0]:
            raise MeasureError(f"{path}: cannot read the terminals of {fields[0]}")
        model = models[0]
        drain, source = fields[1].lower(), fields[3].lower()
        # dummies have drain and source on one net
        if drain == source:
            continue
        devices[fields[0].lower()] = MODELS[model]
    return devices


def expected_devices(folder=ROOT / "spice"):
    devices = {}
    for prefix, cell in BLOCKS.items():
        for name, ctype in subcircuit_devices(Path(folder) / f"{cell}.spice", cell).items():
            devices[f"{prefix}.{name}"] = (cell, ctype)
    return devices


def read_table(path):
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if not lines or [name.lower() for name in lines[0]] != COLUMNS:
        raise MeasureError(f"{path} does not start with the header '{' '.join(COLUMNS)}'")

    rows = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(COLUMNS):
            raise MeasureError(f"{path} line {number} has {len(fields)} fields, the header names {len(COLUMNS)}")
        device = fields[0].lower()
        if device in rows:
            raise MeasureError(f"{path} line {number}: {device} appears twice")
        values = {}
        for name, field in zip(COLUMNS[1:], fields[1:]):
            try:
                value = float(field)
            except ValueError:
                raise MeasureError(f"{path} line {number}: {name} of {device} is '{field}', not a number") from None
            if value != value or value in (float("inf"), float("-inf")):
                raise MeasureError(f"{path} line {number}: {name} of {device} is {value}")
            values[name] = value
        rows[device] = values
    return rows


def check_operating_point(path):
    try:
        log = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if "Transient op started" in log:
        raise MeasureError(f"{path}: the operating point fell back to a transient one")


def margins(rows, expected):
    missing = sorted(set(expected) - set(rows))
    if missing:
        raise MeasureError(f"the table lacks {len(missing)} device(s): {', '.join(missing)}")
    unknown = sorted(set(rows) - set(expected))
    if unknown:
        raise MeasureError(f"the table holds device(s) that no netlist has: {', '.join(unknown)}")

    result = []
    for device, (cell, ctype) in expected.items():
        values = rows[device]
        if values["ctype"] != ctype:
            raise MeasureError(f"{device} reads ctype {values['ctype']:g}, its netlist gives {ctype}")
        if values["sdint"] not in (1.0, -1.0):
            raise MeasureError(f"{device} reads sdint {values['sdint']:g}, not 1 or -1")
        vds = values["sdint"] * values["vds"]
        spare = allowance(device)
        result.append(
            {
                "device": device,
                "cell": cell,
                "type": "pmos" if ctype < 0 else "nmos",
                "id_ua": values["ids"] * 1e6,
                "vgs": values["vgs"],
                "vth": values["vth"],
                "vds": vds,
                "vdsat": values["vdss"],
                "allowance_mv": spare * 1e3,
                "margin_mv": (vds - values["vdss"] - spare) * 1e3,
                "judged": cell in JUDGED and not fnmatchcase(device, SWITCHES),
            }
        )
    return result


def worst(result):
    judged = [row for row in result if row["judged"]]
    if not judged:
        raise MeasureError("no judged device in the table")
    return min(judged, key=lambda row: row["margin_mv"])


def format_report(result):
    header = f"{'device':<20s} {'cell':<9s} {'type':<5s} {'id uA':>8s} {'vgs':>7s} {'vth':>7s} {'vds':>7s} {'vdsat':>7s} {'allow mV':>8s} {'margin mV':>9s}"
    lines = [header]
    for row in result:
        note = "" if row["judged"] else "  (not judged)"
        if row["judged"] and row["margin_mv"] < REQUIRED_MV:
            note = f"  below {REQUIRED_MV} mV"
        lines.append(
            f"{row['device']:<20s} {row['cell']:<9s} {row['type']:<5s} {row['id_ua']:8.2f} {row['vgs']:7.3f} "
            f"{row['vth']:7.3f} {row['vds']:7.3f} {row['vdsat']:7.3f} {row['allowance_mv']:8.0f} {row['margin_mv']:9.1f}{note}"
        )
    low = worst(result)
    lines.append("")
    lines.append(f"worst judged margin {low['margin_mv']:.1f} mV at {low['device']}")
    return "\n".join(lines) + "\n"


def analyse(folder, expected=None):
    folder = Path(folder)
    check_operating_point(folder / "run.log")
    check_state(read_state(folder / "state.txt"))
    if expected is None:
        expected = expected_devices()
    return margins(read_table(folder / TABLE), expected)


def measure(arguments):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    result = analyse(folder)
    (Path(folder) / REPORT).write_text(format_report(result))
    return [("margin_mv", worst(result)["margin_mv"])]


def main(argv=None):
    arguments = parser("op", "Worst saturation margin of the OTA, bias, CMFB and input common-mode loop from op.txt").parse_args(argv)
    run("op", measure, arguments)


if __name__ == "__main__":
    main()
