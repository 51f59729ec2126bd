import argparse
import os
import sys
from pathlib import Path

import numpy as np

from measure import MeasureError
from measure.wrdata import read

OMEGA = 2e5
F0 = OMEGA / (2 * np.pi)


def load(filename, names):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return read(Path(folder) / filename, names)


def parser(program, description):
    return argparse.ArgumentParser(prog=f"python3 -m measure.{program}", description=description)


def run(program, measure, arguments):
    try:
        figures = measure(arguments)
        for name, value in figures:
            if not np.isfinite(value):
                raise MeasureError(f"{name} came out as {value}")
    except MeasureError as error:
        print(f"measure.{program}: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures:
        print(f"{name} = {value:.6g}")


def named_runs(program, items):
    """Splits NAME=FOLDER arguments, or exits with the item that is not one."""
    runs = []
    for item in items:
        name, _, folder = item.partition("=")
        if not name or not folder:
            print(f"measure.{program}: '{item}' is not NAME=FOLDER", file=sys.stderr)
            sys.exit(1)
        runs.append((name, folder))
    return runs
