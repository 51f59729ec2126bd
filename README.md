# laggyrofront

laggyrofront is a fully differential charge amplifier for the two sense electrodes of a vibrating MEMS
gyroscope, on IHP SG13G2 with the 3.3 V devices. Each electrode is held at a virtual ground, and a
matched cap_cmim feedback capacitor on each side turns its charge into voltage, so that
V(OUTP) − V(OUTN) = −(q_SP − q_SN)/C_FB with C_FB = 1 pF (1 mV/fC). Drive feedthrough reaches both
electrodes alike and leaves the differential output, which is the amplifier's headline figure:
common-mode charge rejection. A constant-gm reference biases the OTA, so its loop gain holds over
process and temperature.

The DC feedback is a pseudo-resistor on each side whose resistance is bounded: a replica loop sets
its gates so that each cell is 4 to 40 Gohm at every corner, which puts the feedback pole between 4
and 40 Hz. At power-up a settle timer holds the pseudo-resistors low for 0.45 to 1.4 ms, so the
inputs follow the outputs quickly, and then releases them.

```
 VDD
  │
 cgm_ref ──IREF──┬─▶ bias ──VBP VCP VCN VBN──▶ ota (ota_pair) ◀──VCMC── cmfb ◀── OUTP, OUTN
                 │                                                       (0.45 VDD inside)
                 └─▶ prbias ──VTUNE VFLOOR VPR SETTLE──▶ pseudo_r, both sides

 SP ──┬──────────── VIN ──▶ ota ──▶ VOP ── OUTP
      ├── cfb_array ─────────────────────── OUTP
      └── pseudo_r ──────────────────────── OUTP
 SN ──┬──────────── VIP ──▶ ota ──▶ VON ── OUTN
      ├── cfb_array ─────────────────────── OUTN
      └── pseudo_r ──────────────────────── OUTN
```

## Results

From `.ci/run` on a clean clone of commit ea0e829 (2026-12-24, signoff 1.6c, ngspice 45): `make test`
runs `signoff run` on each configuration. Every figure of the whole amplifier is simulated from the
extraction of the drawn ota_pair and cfb_array and from the SPICE netlists of the other cells (the
view column says so; signoff itself prints "met on the schematic" because not every cell is drawn).
The worst figure is over the four corners of the limits copy, `signoff/laggyrofront.limits.toml` (tt at 3.3 V and 27 °C,
ss_cold at 3.0 V and −40 °C, ss_hot at 3.0 V and 80 °C, ff_hot at 3.6 V and 80 °C), and for cmrr and
psrr over their 30 mismatch samples at tt. The rows from noise to model_noise are the
specification's, and drift is its stretch row; headroom, fb_window, input_settle, release_offset and
dc_shift are the project's own rows for the headroom and the DC feedback.

| Row | Limit | Worst | Where | Range | View | Status |
|---|---|---|---|---|---|---|
| noise | at most 20 nV/rtHz | 10.998 | ss_hot | 8.6389 to 10.998 | schematic, extracted core | met |
| gain | at most 3 % | 0.76341 | ff_hot | 0.62023 to 0.76341 | schematic, extracted core | met |
| fb_pole | at most 7.95 kHz | 0.017492 | ff_hot | 0.010769 to 0.017492 | schematic, extracted core | met |
| cmrr | at least 40 dB | 69.444 | tt sample 13 | 69.444 to 103.03 | schematic, extracted core | met |
| psrr | at most 5 mV/V | 0.53118 | tt sample 13 | 0.00084083 to 0.53118 | schematic, extracted core | met |
| pm_dm | at least 55 deg | 83.347 | ss_cold | 83.347 to 84.278 | schematic, extracted core | met |
| pm_cm | at least 55 deg | 63.804 | ff_hot | 63.804 to 66.754 | schematic, extracted core | met |
| startup_ref | at most 20 us | 8.5215 | ss_cold | 5.5042 to 8.5215 | schematic, extracted core | met |
| startup_cm | at most 20 us | 10.278 | ss_cold | 10.152 to 10.278 | schematic, extracted core | met |
| power | at most 2 mW | 1.3491 | tt |  | schematic, extracted core | met |
| function_tt | at most 3 % | 0.73149 | tt |  | schematic, extracted core | met |
| function | at most 3 % | 0.76201 | ff_hot | 0.61914 to 0.76201 | schematic, extracted core | met |
| model_noise | at most 1.5 dB |  |  |  | none | open: the model and its bench are not built (issue 6) |
| drift | at most 50 ppm/C | 9.5089 | tt |  | schematic, extracted core | met (stretch) |
| headroom | at least 50 mV | 122.44 | ss_cold | 122.44 to 184.72 | schematic, extracted core | met |
| fb_window | at least 0.004, at most 0.04 kHz | 0.010769 | ss_hot | 0.010769 to 0.017492 | schematic, extracted core | met |
| input_settle | at most 10 mV | 1.0493 | ff_hot | 0.072 to 1.0493 | schematic, extracted core | met |
| release_offset | at most 1 mV | 0.016355 | ff_hot | 0.0049273 to 0.016355 | schematic, extracted core | met |
| dc_shift | at most 10 mV | 8.279 | ss_cold | 7.6226 to 8.279 | schematic, extracted core | met |

The verdict of that run: laggyrofront SIGNOFF OPEN (17 of 18 rows met, the planted start-up fault
caught; model_noise has no figure yet), ota_pair SIGNOFF PASS (area 2505.6 um²), cfb_array SIGNOFF
PASS (area 7501.6 um²). Only SIGNOFF PASS is signed off, so the amplifier is not. The open items are
in `signoff/pending`, which CI prints.

Records outside CI, each page naming its command: `doc/crossings.rst` (12 of 12 crossings met),
`doc/mismatch.rst` (cmrr worst 68.7 dB at ss_hot sample 13; ff_hot sample 14 finds no operating point
and is an open item), `doc/sideband.rst` (supply tone under the full signal) and
`doc/operating_point.rst` (every device at seven corner and supply combinations).

## Blocks

| Cell | Ports | Function |
|---|---|---|
| cgm_ref | VDD VSS IREF | beta multiplier (K = 4, rppd resistor) with a start-up leg |
| bias | VDD VSS IREF VBP VCP VCN VBN | cascoded mirrors of IREF and the cascode gate voltages |
| prbias | VDD VSS IREF VTUNE VFLOOR VPR SETTLE | divides IREF by 24 000 for a replica of one pseudo-resistor side, sets VTUNE by an error amplifier, and runs the settle timer |
| ota | VDD VSS VIP VIN VOP VON VBP VCP VCN VBN VCMC | folded cascode with a PMOS input pair, tail 200 uA |
| ota_pair | VIP VIN DP DN TAIL | input pair, drawn: 640u/0.6u a side in interleaved rows with dummies, well on TAIL |
| cmfb | VDD VSS VOP VON VCMC VBP VCP | rhigh output sense with MIM bypass, divider to 0.45 VDD, error amplifier |
| pseudo_r | A B VTUNE VFLOOR VPR SETTLE VDD VSS | two 1u/2u PMOS in series, each gate a tuned shift below its own terminal, so the element is odd and bounded |
| cfb_array | SP OUTP SN OUTN VSS | drawn: four 250 fF cap_cmim units a side in common centroid, dummy ring |
| chargeamp | VDD VSS SP SN OUTP OUTN VIN VIP VOP VON IREFO IREFI | all the wiring and the estimated wire loads; the OTA's inputs and outputs and IREF are ports, so a probe bench can break them |
| laggyrofront | VDD VSS SP SN OUTP OUTN | the top: chargeamp with those ports joined |

The cells are hand-written SPICE in `spice/`, one block a file. ota_pair and cfb_array are drawn in
`layout/core.py` (KLayout, run by `make layout`), and every bench simulates them from their Magic
extraction; their own sign-off configurations, `signoff/ota_pair.toml` and `signoff/cfb_array.toml`,
run DRC, LVS and the balance of their two sides. The testbenches are plain ngspice decks in
`benches/`, with the bench sensor (1 pF static, a 1.5 Mohm motional branch at 2e5 rad/s, 100 fF of
feedthrough to a 2 V drive, and Coriolis and quadrature charge) in `benches/sensor.spice`. Each bench
that needs an operating point first powers the amplifier up in a transient and seeds the point from
it (`benches/seed.spice`, `benches/seedsteps.spice`), and its post fails the run when the point, or
the point that an ac or noise analysis solved again, is not the intended state. The Python in
`measure/` reads the decks' data and prints each figure, with its unit tests in `tests/`. Under
`doc/` are the design review with the test or run that covers each finding, the design failures,
the operating point of every device, and the records of the crossings, mismatch and supply-tone
runs.

## Use

    make test              # unit tests, layout rules, signoff run on every configuration in signoff/, then the open list
    make sim               # the typical whole-circuit transient at tt, with its gain error and power
    make layout            # draw ota_pair and cfb_array into build/gds/
    make plots             # their layout plots, doc/ota_pair.png and doc/cfb_array.png
    make op                # operating point of every device at the corners and crossings, doc/operating_point.rst
    make crossings         # each block's shortest benches at the crossings of the ranges, doc/crossings.rst
    make records-mismatch  # cmrr, psrr and gain mismatch samples beyond tt, doc/mismatch.rst
    make records-sideband  # a supply tone under the full signal, doc/sideband.rst

The last four are records outside CI; each page is generated by its target and names its runs.

## Tools

The project needs `signoff`, the sign-off command installed on the machine, to judge every row. Its
last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failure is on the open list, `signoff/pending`, which is the state of the project now. The
simulations run in ngspice 45 on the IHP SG13G2 models under `$PDK_ROOT`. KLayout draws the core
cells (its Python module, the `klayout` package from PyPI, runs the rule checks of `make rules`), and
signoff extracts them with Magic and compares them with Netgen. `.ci/run` installs make and a Python
virtual environment with NumPy, pytest and klayout, and runs `make test`.
