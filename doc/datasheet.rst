laggyrofront
============

laggyrofront is a fully differential charge amplifier for the two sense electrodes of a vibrating MEMS
gyroscope, on IHP SG13G2 with the 3.3 V devices (sg13_hv). Each electrode is held at a virtual ground
by one input of a folded-cascode OTA, and a cap_cmim feedback capacitor of 1 pF on each side turns
the electrode's charge into an output voltage:

.. math::

   V_{OUTP} - V_{OUTN} = -\frac{q_{SP} - q_{SN}}{C_{FB}}, \qquad C_{FB} = 1\ \mathrm{pF}\ (1\ \mathrm{mV/fC})

The drive feedthrough reaches both electrodes alike and leaves the differential output, so the
amplifier's headline figure is its common-mode charge rejection. The IP has no logic: it has no
digital inputs, no registers and no clock, so there is no logic testbench, synthesis or timing
for it.

Operation
---------

A constant-gm reference (cgm_ref) sets about 10 uA, from which the bias block derives the OTA's
currents and cascode voltages. Because the OTA's transconductance tracks the reference's, the loop
gain holds over process and temperature. A CMFB loop holds the output common mode at 0.45 VDD.

The DC path around each feedback capacitor is a pseudo-resistor: two 1u/2u PMOS devices in series,
each with its gate held a fixed shift below its own terminal, so that the element is odd in its
voltage and carries at most its forward current of a few pA. A replica loop in prbias sets that
shift from a 24 000-fold division of the reference current, so that each cell is 4 to 40 Gohm at
every corner and the feedback pole lies between 4 and 40 Hz. At power-up a settle timer holds the
pseudo-resistors at low resistance for about a millisecond (soonest at ff_hot, latest at ss_cold),
so that the inputs follow the outputs quickly, and then releases them.

An input common-mode loop (icmfb) holds the inputs still for common-mode charge as the OTA holds them
for differential charge. The input pair's sources (TAIL) follow the inputs' common mode, and a 3 pF
cap_cmim couples them onto a folded amplifier whose output drives a matched pair of 1 pF cap_cmim
units, one on each electrode. The sense is AC-coupled and the amplifier's output is fed back to its
input through a pseudo-resistor, so the loop acts at the carrier and has no gain at DC, where the
inputs' level stays the DC feedback's. Its loop gain at the carrier multiplies the inputs' common-mode
capacitance, so a mismatch of the electrodes' static capacitance turns little of the drive
feedthrough into differential charge.

The pin PD powers the IP down. An inverter and transistor switches in the cells hold every bias line
off, open the two rhigh dividers, gate the reference's start-up leg, empty the settle timer and pull
the outputs to VSS. When PD falls the IP starts as at power-up.

::

    VDD
     |
    cgm_ref --IREF--+--> bias --VBP VCP VCN VBN--> ota (ota_pair) <--VCMC-- cmfb <-- OUTP, OUTN
                    |                                                     (0.45 VDD inside)
                    +--> prbias --VTUNE VFLOOR VPR SETTLE--> pseudo_r, both sides
    PD -- pd_inverter --PD PDB--> cgm_ref, bias, prbias, cmfb
    ota TAIL --> icmfb --INJ--> 1 pF to SP, 1 pF to SN

    SP --+------------ VIN --> ota --> VOP -- OUTP
         +-- cfb_array ---------------------- OUTP
         +-- pseudo_r ----------------------- OUTP
    SN --+------------ VIP --> ota --> VON -- OUTN
         +-- cfb_array ---------------------- OUTN
         +-- pseudo_r ----------------------- OUTN

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 10 10 80

   * - Pin
     - Type
     - Function and range
   * - VDD
     - supply
     - 3.0 to 3.6 V against VSS
   * - VSS
     - ground
     - substrate and return
   * - SP, SN
     - input
     - sense electrodes; held at the output common mode (0.45 VDD) by the amplifier, and take the
       electrode's charge, up to 0.80 V times C_FB of antiphase charge an electrode at 3.0 V (880 fC
       with C_FB at its largest; with C_FB at its smallest, 880 fC at 3.0 V can run the inputs away;
       see Output range and overload). DC leakage into each electrode at most 2 pA.
   * - OUTP, OUTN
     - output
     - common mode 0.45 VDD; differential output -(q_SP - q_SN)/C_FB. Rated with 2 pF on each
       output and 0.80 V of swing a side at 3.0 V, where the gain holds but the inputs' DC drifts
       (see Output range and overload). Pulled to VSS in power-down.
   * - PD
     - input
     - power-down, VDD levels, high = down. Tie to VSS to run. With a supply that rises slower
       than the 10 us of the power-up figures, hold PD high until VDD is within its range. It
       drives only gates.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Range
     - Note
   * - Supply VDD
     - 3.0 to 3.6 V
     - 1.56 mW at 3.3 V
   * - Temperature
     - -40 to 80 C
     -
   * - Carrier
     - 31.83 kHz (2e5 rad/s)
     - the sensor's drive and sense resonance
   * - Sensor a side
     - C0 1 pF, feedthrough 100 fF, motional branch 1.5 Mohm, 25 H, 1 pF
     - the bench sensor of every figure here
   * - Load
     - 2 pF on each output
     -

Every figure in this datasheet comes from one of four corners: tt (3.3 V, 27 C), ss_cold (3.0 V,
-40 C, worst-speed passives), ss_hot (3.0 V, 80 C, worst-speed passives) and ff_hot (3.6 V, 80 C,
best-speed passives). The input pair (ota_pair) and the feedback array (cfb_array) are simulated
from their extracted layouts, and the other cells from their SPICE netlists.

Results
-------

The table is written by ``make results`` from the sign-off run of ``signoff/laggyrofront.toml``. The
worst figure is over the four corners, and for cmrr and psrr over their 30 mismatch samples at tt. The
rows from noise to model_noise are the specification's and drift is its stretch row. The rows from
headroom on are the project's own: the DC feedback's, the plain deck's, the rejection with mismatched
electrodes (cmrr_c0, 30 samples at tt as cmrr), the input common-mode loop's, the settle mode's loops
and the power-down's. In the run named under the table, signoff ended SIGNOFF PASS on the whole
amplifier and on both drawn cells.

.. results table: generated by make results from the sign-off run; edit measure/results.py

Made by ``.ci/run on a clean clone of main at 3746e53, 2026-12-25`` from ``build/signoff/laggyrofront/spec/table.md``.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Range
     - View
     - Status
   * - noise
     - at most 20 nV/rtHz
     - 10.931 nV/rtHz
     - ss_hot
     - 8.5517 to 10.931
     - schematic, extracted ota_pair and cfb_array
     - met on the schematic
   * - gain
     - at most 3 %
     - 0.26579 %
     - ff_hot
     - 0.13936 to 0.26579
     - schematic, extracted ota_pair and cfb_array
     - met on the schematic
   * - fb_pole
     - at most 7.95 kHz
     - 0.017479 kHz
     - ff_hot
     - 0.010763 to 0.017479
     - schematic, extracted ota_pair and cfb_array
     - met on the schematic
   * - cmrr
     - at least 40 dB
     - 59.601 dB
     - tt sample 9
     - 59.601 to 109.57
     - schematic, extracted ota_pair and cfb_array
     - met on the schematic
   * - psrr
     - at most 5 mV/V
     - 0.80396 mV/V
     - tt sample 7
     - 0.011783 to 0.80396
     - schematic, extracted ota_pair and cfb_array
     - met on the schematic
   * - pm_dm
     - at least 55 deg
     - 85.099 deg
     - ss_cold
     - 85.099 to 85.638
     - schematic, extracted ota_pair and cfb_array
     - met on the schematic
   * - pm_cm
     - at least 55 deg
     - 65.575 deg
     - ff_hot
     - 65.575 to 69.11
     - schematic, extracted ota_pair and cfb_array
     - met on the schematic
   * - startup_ref
     - at most 20 us
     - 8.4503 us
     - ss_cold
     - 5.5247 to 8.4503
     - schematic, extracted ota_pair and cfb_array
     - met on the schematic
   * - startup_cm
     - at most 20 us
     - 10.343 us
     - ss_cold
     - 10.202 to 10.343
     - schematic, extracted ota_pair and cfb_array
     - met on the schematic
   * - power
     - at most 2 mW
     - 1.5552 mW
     - tt
     - 
     - schematic, extracted ota_pair and cfb_array
     - met on the schematic
   * - function_tt
     - at most 3 %
     - 0.18411 %
     - tt
     - 
     - schematic, extracted ota_pair and cfb_array
     - met on the schematic
   * - function
     - at most 3 %
     - 0.26497 %
     - ff_hot
     - 0.14041 to 0.26497
     - schematic, extracted ota_pair and cfb_array
     - met on the schematic
   * - model_noise
     - at most 1.5 dB
     - 0.1061 dB
     - ff_hot
     - 0.038546 to 0.1061
     - model against the schematic, extracted ota_pair and cfb_array
     - met on the schematic
   * - drift
     - at most 50 ppm/C
     - 10.882 ppm/C
     - tt
     - 
     - schematic, extracted ota_pair and cfb_array
     - met on the schematic (stretch)
   * - headroom
     - at least 50 mV
     - 122.44 mV
     - ss_cold
     - 122.44 to 184.72
     - schematic, extracted ota_pair and cfb_array
     - met on the schematic
   * - fb_window
     - at least 0.004, at most 0.04 kHz
     - 0.010763 kHz
     - ss_hot
     - 0.010763 to 0.017479
     - schematic, extracted ota_pair and cfb_array
     - met on the schematic
   * - input_settle
     - at most 10 mV
     - 1.53 mV
     - ss_cold
     - 0.18201 to 1.53
     - schematic, extracted ota_pair and cfb_array
     - met on the schematic
   * - release_offset
     - at most 1 mV
     - 0.01663 mV
     - ff_hot
     - 0.0074858 to 0.01663
     - schematic, extracted ota_pair and cfb_array
     - met on the schematic
   * - dc_shift
     - at most 10 mV
     - 8.3601 mV
     - ss_hot
     - 5.3844 to 8.3601
     - schematic, extracted ota_pair and cfb_array
     - met on the schematic
   * - plain_gain
     - at most 3 %
     - 0.26426 %
     - ff_hot
     - 0.14032 to 0.26426
     - schematic, extracted ota_pair and cfb_array
     - met on the schematic
   * - cmrr_c0
     - at least 50 dB
     - 58.26 dB
     - tt sample 9
     - 58.26 to 82.826
     - schematic, extracted ota_pair and cfb_array
     - met on the schematic
   * - cmrr_c0_corners
     - at least 50 dB
     - 71.779 dB
     - ff_hot
     - 71.779 to 77.036
     - schematic, extracted ota_pair and cfb_array
     - met on the schematic
   * - pm_icm
     - at least 55 deg
     - 80.395 deg
     - ss_cold
     - 80.395 to 81.686
     - schematic, extracted ota_pair and cfb_array
     - met on the schematic
   * - icm_gain
     - at least 24
     - 41.527
     - ff_hot
     - 41.527 to 72.038
     - schematic, extracted ota_pair and cfb_array
     - met on the schematic
   * - settle_cm
     - at most 13 %
     - 3.2815 %
     - ff_hot
     - 2.3197 to 3.2815
     - schematic, extracted ota_pair and cfb_array
     - met on the schematic
   * - settle_icm
     - at most 13 %
     - 1.5301 %
     - ss_hot
     - 1.0216 to 1.5301
     - schematic, extracted ota_pair and cfb_array
     - met on the schematic
   * - pd_current
     - at most 1 uA
     - 0.0049045 uA
     - ff_hot
     - 0.00014491 to 0.0049045
     - schematic, extracted ota_pair and cfb_array
     - met on the schematic
   * - wake_settle
     - at most 10 mV
     - 8.9104 mV
     - ff_hot
     - 6.6803 to 8.9104
     - schematic, extracted ota_pair and cfb_array
     - met on the schematic
   * - wake_ref
     - at most 20 us
     - 0.72368 us
     - ss_hot
     - 0.39361 to 0.72368
     - schematic, extracted ota_pair and cfb_array
     - met on the schematic
   * - wake_cm
     - at most 20 us
     - 1.6738 us
     - tt
     - 1.2951 to 1.6738
     - schematic, extracted ota_pair and cfb_array
     - met on the schematic

.. end of results table

Noise model
-----------

A Python model (``model/charge.py``) gives the charge noise of each side, referred to the electrode's
short-circuit charge, from the results of block simulations at the same corner:

.. math::

   q_n^2 = \frac{4kT\,(1/R_{FB} + \mathrm{Re}\,Y_m)}{\omega^2} + \frac{i_n^2}{\omega^2}
         + \frac{e_n^2}{2}\,\frac{\left|j\omega(C_0 + C_{ft} + C_{FB} + C_{in}) + Y_m\right|^2}{\omega^2}

Y_m is the motional branch's admittance, which is 1/R0 at the carrier. The two sides add in power
for q_SP - q_SN. e_n is the OTA's differential input voltage noise, so each side carries e_n/√2.
The voltage-noise term uses the node's whole admittance, because at the carrier R0 is worth 3.3 pF in
quadrature. Without the motional branch it is the capacitor sum exactly. The model's gain error is
that of the closed loop, T/(1 + T), with the feedback pole and the pseudo-resistor's own capacitance
across C_FB. Each electrode's plates also couple to the other side's output, which moves in antiphase,
so that coupling takes away from the feedback capacitance, while the spare array on which the
benches measure C_FB counts it with C_FB. The model's gain error includes both.

The model bench (``python3 -m model.bench``) simulates, at the corner it is given:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Block run
     - Figures
   * - OTA alone
     - e_n from the differential output current with the outputs held at their operating point;
       i_n from the difference of the two inputs' short-circuit currents; C_in a side with the
       inputs driven in antiphase
   * - Pseudo-resistors with their bias
     - R_FB from the real part of the transfer admittance, its capacitance across and to VSS
   * - Feedback array alone
     - C_FB from the current through the output plates, the electrode plate's capacitance to VSS
   * - Injection pair alone
     - each unit of icmfb's pair from the current through its held common plate
   * - Differential loop
     - the return ratio T at the OTA outputs (Tian's method)
   * - Whole amplifier
     - .noise of the differential output referred to a test current between the electrodes, with
       the motional resistances noisy and then silent, and the charge gain

C_in in the model is the OTA's input with every other on-chip capacitance at the electrode: the
array's plate, the pseudo-resistor's, the input common-mode loop's 1 pF injection unit and the wire
load. The injection pair's common plate carries only the common mode, so for the differential charge
each unit is a capacitance to ground. The row model_noise takes the worse of two
comparisons at the carrier: the total charge noise, which the sensor's own R0 dominates, and the
amplifier alone with R0 silent in both. The bench prints both charge noises and both gain errors.

At the carrier the model and the transistors agree within 0.11 dB at every corner (the results
table). Over 0.8 to 100 kHz the worst difference is 0.16 dB, in the amplifier-only comparison at
ff_hot and 12.7 kHz (``make records-noise``, runs/noise). No row judges the model's gain error, which
agrees with the transistors' within 0.001 points.

.. list-table:: At the carrier, from ``make records-noise`` (aC/rtHz for the charge noise of q_SP - q_SN)
   :header-rows: 1

   * - Corner
     - Total, model
     - Total, transistors
     - Amplifier, model
     - Amplifier, transistors
     - Gain error, model (%)
     - Gain error, transistors (%)
     - e_n (nV/rtHz)
     - R_FB (Gohm)
     - C_in (fF)
     - T (dB)
   * - tt
     - 0.7447
     - 0.7446
     - 0.0444
     - 0.04387
     - 0.1849
     - 0.1841
     - 8.105
     - 11.46
     - 2103
     - 47.99
   * - ss_cold
     - 0.6564
     - 0.6564
     - 0.04057
     - 0.04039
     - 0.1411
     - 0.1403
     - 7.236
     - 12.48
     - 2183
     - 49.4
   * - ss_hot
     - 0.808
     - 0.8079
     - 0.05224
     - 0.05164
     - 0.2233
     - 0.2228
     - 9.369
     - 13.24
     - 2162
     - 47.62
   * - ff_hot
     - 0.8076
     - 0.8076
     - 0.04627
     - 0.04571
     - 0.2651
     - 0.2643
     - 8.607
     - 9.955
     - 2040
     - 45.78

.. figure:: noise.png
   :width: 100%

   Differential charge noise against frequency at the four corners, transistors (solid) and model
   (dashed), total and with the motional resistances silent. Drawn by ``make figures`` from
   runs/noise.

Closed-loop response
--------------------

.. figure:: gain.png
   :width: 100%

   Differential charge gain against frequency at the four corners, from the gain bench of the sign-off
   run. The feedback pole lies between 10.8 and 17.5 Hz. The plateau follows C_FB, which moves by
   about 10 % with the passives' corner.

.. figure:: loops.png
   :width: 100%

   Loop gain of the differential loop and of the common-mode loop at the four corners (Tian's method
   at the OTA outputs), from the dmloop and cmloop benches of the sign-off run.

The gain error stays between 0.099 and 0.196 % and the feedback pole between 10.8 and 18.3 Hz from -40
to 80 C at tt, ss_hot and ff_hot (``make records-temperature``, runs/temperature, made before the
input common-mode loop went in and not run again).

.. figure:: cmrr.png
   :width: 100%

   Common-mode charge rejection of the 30 mismatch samples at tt, from the sign-off run.

Input common-mode loop
----------------------

The loop gain of the input common-mode loop at 31.8 kHz is 41.5 to 72.0 over the four corners, with
80.4 to 81.7 degrees of phase margin at the worse of its two crossings (the icmloop bench, Tian's
method between the amplifier's output INJO and the injection pair's common plate INJI). The lower
crossing lies near 20 Hz, below the high-pass of the sense, and the upper one near 10 MHz. In the
settle mode the output and input common mode overshoot a 30 mV supply step by 2.3 to 3.3 % and 1.0 to
1.5 % (the settlestep bench).

With the loop the inputs' common-mode capacitance is C_icm(1 + T_icm), about 276 pF at tt (the
electrodes record) against about 4.8 pF without it (that figure over 1 + T_icm, with T_icm = 57 at tt), so the rejection with mismatched electrodes is about C_icm(1 + T_icm)/ΔC0. With
1.00 and 1.05 pF electrodes the rejection is 58.3 dB worst of the 30 tt samples and 71.8 to 77.0 dB
at the four corners without mismatch (the cmrr_c0 and cmrr_c0_corners rows). In the mismatch run the
injection pair's own mismatch, which the loop now meets with all of the common-mode charge, also
limits the rejection with matched electrodes (the cmrr row, 59.6 dB worst of 30).

.. figure:: electrodes.png
   :width: 100%

   Common-mode charge rejection against the electrodes' mismatch, with the prediction
   C_icm(1 + T_icm)/ΔC0 taken from the same run, at tt, ss_cold and ff_hot without mismatch
   (``make records-electrodes``, runs/electrodes, schematic with ota_pair and cfb_array extracted).

Output range and overload
-------------------------

The output range is measured with a staircase of antiphase Coriolis charge with the full drive
feedthrough (``make records-range``, runs/range, run again with the input common-mode loop and the
power-down switches in). Two figures are given. The drift onset is the swing a side at which the
inputs' DC starts to move by 1 mV/ms. The 1 % point is where the charge gain has fallen 1 % below its
small-signal value. At tt and ss_cold the inputs are already running away at the 1 % point (4.5 and
664 mV of input shift there). The drift onset is read on levels six periods long. At a held swing the
drift builds up over tens of milliseconds, and at 0.80 V a side at 3.0 V (ss_cold, ss_hot) the
inputs' DC was still rising, at a growing rate, when a run made outside the project's records (not
repeated here) ended. The drift onset is therefore not a settled range.

.. list-table::
   :header-rows: 1

   * - Corner
     - Drift onset (V a side)
     - 1 % point (V a side)
     - Charge there (fC)
   * - tt
     - 1.12
     - 1.20
     - 1225
   * - ss_cold
     - 0.92
     - 1.05
     - 1179
   * - ss_hot
     - 0.95
     - 0.91
     - 1023
   * - ff_hot
     - 1.27
     - 1.18
     - 1085

The input common-mode loop holds the inputs' common mode, so the output common mode carries no part of
the feedthrough and the range is the differential swing's alone, as before the loop (0.80 to 1.14 V
drift onset and 0.96 to 1.23 V 1 % point then).

Beyond the drift onset the output-side gate shifter of each pseudo-resistor runs out of headroom and
the element pumps charge onto its input. After five periods at twice the 1 % charge the inputs end the
run at 2.1 to 2.8 V, 1.5 to 2.0 V above the output common mode, and return at 3.4 to 4.9 mV/ms, so
the amplifier needs more than a second to recover (``make records-overload``, runs/overload, with the
bursts taken from the range record above). The input common-mode loop does not change this, and no
overload detector is in the design yet.

Power-up
--------

.. figure:: startup.png
   :width: 100%

   Power-up at tt from the startup bench of the sign-off run: supply, output common mode, both inputs
   and the settle signal.

The reference and the output common mode settle within 10.3 us of the start of the supply ramp (the
startup rows). These figures are for a supply ramp of 10 us. The settle timer counts from the start
of the ramp, so a slower ramp with PD low releases the pseudo-resistors before the output common mode
has risen and leaves the inputs far from their DC, which they regain only through the
pseudo-resistors (runs with slower ramps made outside the project's records, not repeated here). The
settle timer releases the pseudo-resistors about a millisecond after the ramp starts, soonest at
ff_hot and latest at ss_cold. The inputs are within 10 mV of their final DC from 0.05 ms on, and
within 1 mV from 0.45 ms (ff_hot), 0.79 ms (tt) and 5.9 ms (ss_hot) on. At ss_cold an input is still
1.06 mV from its final DC at the end of the 10 ms run, slower than before the input common-mode loop,
whose release step decays at the loop's lower crossing (``make records-powerup``, runs/powerup).

The settle mode ties the inputs to the outputs, so at the release the feedback capacitors start from
zero whatever the phase of the sensor's charge at that instant. With signals present the differential
output then carries that charge over C_FB as a DC offset, up to the signal's amplitude, which decays
with the feedback pole (4 to 40 Hz). With the bench sensor's nominal charges (20 fC Coriolis, 100 fC
quadrature) and its drive, the differential output over the eight periods that end 2 ms after the
release sat -173 mV from zero at ss_cold, 61 mV at ss_hot and 202 mV at ff_hot, against a differential
amplitude of 182 to 222 mV (the powerup_signals runs of ``make records-powerup``, runs/powerup,
schematic with ota_pair and cfb_array extracted). The tt run of that record stopped with "timestep too
small" at PDB 5 us into its supply ramp, so it gives no figure. The startup bench runs without signals
and does not show the offset.

Modes
-----

.. list-table::
   :header-rows: 1
   :widths: 16 44 40

   * - Mode
     - State
     - Transition
   * - running
     - PD low, pseudo-resistors 4 to 40 Gohm, input common-mode loop active at the carrier
     - entered at the settle timer's release, about a millisecond after the supply ramp or PD's
       fall, soonest at ff_hot and latest at ss_cold (0.52 to 1.47 ms after PD's fall, printed as
       wake_release_ms by the sign-off run's powerdown bench, a transient from 0 V with no nodeset)
   * - settle
     - pseudo-resistors, including the two inside icmfb, at a few hundred kilohms, inputs tied to the
       outputs
     - at power-up (a supply ramp of 10 us; hold PD high through a slower one) and after PD falls.
       The reference settles 0.39 to 0.72 us and the output common mode 1.30 to 1.67 us after
       PD's fall (the wake_ref and wake_cm rows)
   * - power-down
     - PD high, 0.00014 to 0.0049 uA of supply current, outputs at VSS, inputs floating
     - every current stops and the rhigh dividers open with PD's edge
   * - overload
     - none in this design: the overload detector and its restore phase are on the open list
     -

After PD falls the inputs are within 8.9 mV of their final DC from 2 ms on, with the bench
sensor's nominal signals present (the wake_settle row). That figure holds the DC shift that the signals
themselves leave. Each settle release with signals present leaves the sensor's charge of that instant
on C_FB, as at power-up.

Input leakage
-------------

A pseudo-resistor carries at most its forward current of a few pA, so a DC leakage into an electrode
moves the input's DC by about 10 to 12 mV/pA. With the same leakage into both electrodes the inputs stay
within 50 mV of the output common mode and the gain row holds up to 2 pA at ss_cold, 2.5 pA at ss_hot
and 3 pA at tt and ff_hot. Leakage of opposite signs splits the outputs and holds to 2.5 to 5 pA.
Runs from 3 pA at ss_cold, 5 pA at tt and ss_hot and 10 pA at ff_hot find no operating point at all
(``make records-leakage``, runs/leakage, with the sweep's steps of 0.5 to 1 pA near the limits). That
record was made before the input common-mode loop and the power-down switches went in, and was not run
again with them.

Simulating the IP
-----------------

The IP is simulated in ngspice 45 with the kit's models, as the top cell ``laggyrofront`` with its
ports VDD, VSS, SP, SN, OUTP, OUTN and PD, with PD tied to VSS to run. Its only needed option is

::

    .option gmin=1e-15

ngspice's default gmin places 1 pS across every junction. At an input that conductance is as large as
the few picoamperes that the pseudo-resistor carries, so Newton's steps there are set by the simulator's
shunts rather than the circuit, and with the default the operating point falls back to a transient one
that ends inside the settle mode at tt, ss_cold and ss_hot (charge gain 2 to 4 % of 1/C_FB). At
1e-15 S ngspice's gmin stepping completes and finds the intended point at every corner. The project's own benches also set
``abstol=1e-10`` (device currents converged to 0.1 nA), which moves no figure by more than the fifth
digit where both settings converge.

A user's deck needs no nodeset, initial condition or power-up transient. The plain deck of the
sign-off run, ``benches/plain.spice``, is an example: it includes the cells, instantiates the top with
the bench sensor and 2 pF loads, and runs ``op`` and then ``ac`` at 31.8 kHz, with a spare cfb_array
that gives C_FB at the same corner. Its charge gain error is the plain_gain row of the results table.

The operating point is found less reliably with mismatch, most of all at the slow corners, where
2 of 30 samples at tt, 15 of 30 at ss_cold and 5 of 30 at ss_hot of a plain deck still fall back to a transient operating point (``signoff sim
signoff/laggyrofront.toml plain --corner tt,ss_cold,ss_hot --samples 30``). The project's noise, gain, cmrr, cmrr_c0, psrr, startup, drift and model benches therefore still power the amplifier up in a transient first and take its
voltages as nodesets (``benches/seed.spice``), as does every record outside the sign-off run. A
transient operating point leaves the IP in its settle mode and no error in the log: check the log for
``Transient op started`` before trusting a figure.

Layout
------

The input pair and the feedback array are drawn (``make layout``) and simulated from their
extraction in every figure above.

.. figure:: ota_pair.png
   :width: 60%

   ota_pair, the input pair, 640u/0.6u a side in interleaved rows with dummies (``make plots``).

.. figure:: cfb_array.png
   :width: 60%

   cfb_array, four 250 fF cap_cmim units a side in common centroid with a dummy ring (``make plots``).

