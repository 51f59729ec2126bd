import numpy as np
import pytest

from measure import MeasureError
from measure.capture import capture

CARRIER = 31830.988618


def run(offset, amplitude=0.1, release=1e-3, total=4e-3, points=40001):
    # settle high until the release, then a differential output of offset plus the carrier
    time = np.linspace(0, total, points)
    settle = np.where(time < release, 3.3, 0.001)
    differential = offset + amplitude * np.sin(2 * np.pi * CARRIER * time)
    return time, settle, differential


@pytest.mark.parametrize("offset", [-0.14, 0.0, 0.07])
def test_capture_reads_the_offset_and_the_amplitude(offset):
    time, settle, differential = run(offset)
    found, amplitude = capture(time, settle, differential, CARRIER)
    assert found == pytest.approx(offset, abs=1e-4)
    assert amplitude == pytest.approx(0.1, rel=1e-3)


def test_capture_fails_when_the_run_ends_too_soon():
    time, settle, differential = run(0.0, release=2.5e-3)
    with pytest.raises(MeasureError):
        capture(time, settle, differential, CARRIER)
