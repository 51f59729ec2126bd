import math
from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23
KELVIN = 273.15


@dataclass(frozen=True)
class Sensor:
    """One electrode of the bench sensor: static capacitance, feedthrough and motional branch."""

    c0: float = 1e-12
    c_ft: float = 100e-15
    r0: float = 1.5e6
    l_m: float = 25.0
    c_m: float = 1e-12

    def motional(self, omega):
        # r0 alone at 2e5 rad/s, where lm and cm cancel; an infinite r0 removes the branch
        if math.isinf(self.r0):
            return np.zeros_like(np.asarray(omega, dtype=float), dtype=complex)
        return 1 / (self.r0 + 1j * omega * self.l_m + 1 / (1j * omega * self.c_m))


@dataclass(frozen=True)
class Blocks:
    """Block results at one corner and frequency, a side.

    e_n is the ota's differential input voltage noise, so each side carries e_n/sqrt(2). c_in holds
    every on-chip capacitance at the electrode besides c_fb: the ota's input, the array's plates to
    vss and to the other output, the pseudo-resistor's own and the wire load. c_cross is the part of
    it that couples the electrode to the other side's output, which moves in antiphase.
    """

    e_n: float
    i_n: float
    c_in: float
    c_fb: float
    r_fb: float
    c_rfb: float = 0.0
    c_cross: float = 0.0
    loop_gain: complex = complex(math.inf)


def thermal(temperature_c):
    return 4 * BOLTZMANN * (temperature_c + KELVIN)


def node_admittance(omega, sensor, blocks, motional=True):
    # everything the ota's input sees: the sensor, the feedback and the chip's own capacitance
    capacitance = sensor.c0 + sensor.c_ft + blocks.c_fb + blocks.c_in
    admittance = 1j * omega * capacitance
    if motional:
        admittance = admittance + sensor.motional(omega)
    return admittance


def side_terms(omega, temperature_c, sensor, blocks, sensor_noise=True):
    """Charge noise a side (C/rtHz) by its sources: feedback and motional resistances, i_n, e_n."""
    omega = np.asarray(omega, dtype=float)
    four_kt = thermal(temperature_c)

    conductance = 1 / blocks.r_fb
    if sensor_noise:
        conductance = conductance + sensor.motional(omega).real
    resistors = np.sqrt(four_kt * conductance) / omega

    current = np.full_like(omega, blocks.i_n) / omega
    voltage = blocks.e_n / math.sqrt(2) * np.abs(node_admittance(omega, sensor, blocks)) / omega
    return {"resistors": resistors, "current": current, "voltage": voltage}


def side_noise(omega, temperature_c, sensor, blocks, sensor_noise=True):
    terms = side_terms(omega, temperature_c, sensor, blocks, sensor_noise)
    return np.sqrt(sum(term**2 for term in terms.values()))


def differential_noise(omega, temperature_c, sensor, positive, negative, sensor_noise=True):
    """Noise of q_SP - q_SN, the charge that the differential output reads, from both sides."""
    return np.hypot(
        side_noise(omega, temperature_c, sensor, positive, sensor_noise),
        side_noise(omega, temperature_c, sensor, negative, sensor_noise),
    )


def charge_gain(omega, blocks):
    """Closed-loop gain from differential charge to differential output, against C_FB as the benches
    measure it: a spare array's electrodes driven alike, so both output plates count."""
    feedback = 1j * omega * (blocks.c_fb - blocks.c_cross + blocks.c_rfb) + 1 / blocks.r_fb
    loop = blocks.loop_gain
    closed = 1.0 if math.isinf(abs(loop)) else loop / (1 + loop)
    return 1j * omega * (blocks.c_fb + blocks.c_cross) / feedback * closed


def gain_error_pct(omega, blocks):
    return abs(abs(charge_gain(omega, blocks)) - 1) * 100


def error_db(model, reference):
    model = np.asarray(model, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if np.any(model <= 0) or np.any(reference <= 0):
        raise ValueError("a charge noise to compare is zero or negative")
    return 20 * np.log10(model / reference)
