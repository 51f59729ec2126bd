Design failures
===============

Each entry is a failure met while building the circuit, with its cause and the fix. Figures come from
``signoff sim`` or ``signoff run`` on ``signoff/laggyrofront.toml``. Entries up to the cascodes in
triode come from the schematic; later ones name the view they use.

Operating point lost to the transient fallback
----------------------------------------------

The first whole-circuit runs read a gain error of 94 % and a feedback pole of 22 kHz at ss_hot, and
63 nV/rtHz of noise. ngspice had failed to find the operating point and fallen back to a transient
one, which left the inputs about 0.6 V below the outputs while the sensor's capacitors were still
charging through the pseudo-resistor's junctions. The inputs are held only by the pseudo-resistors,
whose resistance runs from 17 Gohm at ff_hot to beyond 1 Pohm when cold, and the last step of gmin
stepping removes a 1e-12 S shunt that is larger than that. A first fix ran every bench with
``noopiter``, ``gmin=1e-15`` and ``itl1=1000`` and placed a noiseless 100 Gohm resistor across each
pseudo-resistor.

That fix held until the input pair grew to 640u/0.6u a side, when the noise bench at ss_hot fell
back to the transient operating point again (66.7 nV/rtHz). Runs at ss_hot with parts of the circuit
removed showed that the operating point converges with the pseudo-resistors and ideal feedback
capacitors, and with the kit's cap_cmim and ideal 100 Gohm feedback, but not with both. The likely
cause, not proven, is that each cap_cmim carries a 55 mOhm series resistor to an internal node, so
the input node couples at 18 S to a node that has no other path at DC, next to a conductance below
1e-11 S to everything else. Raising
the iteration limit, ``.nodeset`` on the inputs, outputs and tail, other pivot tolerances, and a
helper resistor of 10 or 30 Gohm did not help.

Fix: every bench also runs with ``rshunt=1e14``, a 100 Tohm shunt from every node to ground. The
operating point then converges directly at every corner and every mismatch sample (no bench log of
the sign-off run holds a transient fallback), and the noise at ss_hot reads 10.8 nV/rtHz. The
shunts inside the pseudo-resistor's devices leak about 0.2 pA through it, which puts the input dc
21 mV below the output in an operating-point run of the noise deck at ss_hot. The gain bench run
with and without the shunts (``signoff sim`` at tt, ss_cold and ff_hot) moves the feedback pole
from 1.65 to 1.62 Hz at tt and from 12.0 to 11.9 Hz at ff_hot, leaves it at 1.446 Hz at ss_cold,
and moves the gain error by less than 0.002 points. The 100 Gohm resistor lowers R_FB where the
cell is above it (tt and the cold and slow corners), which raises the feedback pole there to about 1.5 Hz and
changes nothing at 31.8 kHz.

This fix has since been withdrawn: the helpers and the shunts hid a DC feedback that the circuit did
not define. The pseudo-resistor is now biased to a bounded resistance, and the operating point is found
as described under "Operating point of the bounded pseudo-resistor" below.

Input stall after power-up
--------------------------

A transient from a supply ramp leaves each input 0.4 to 0.7 V below its output for milliseconds, and
it closes only slowly after that, because the pseudo-resistor is a teraohm device between its
start-up junctions' knee and zero. The output common mode and the reference settle in about 10 us
regardless, and the PMOS input pair keeps working at the lower input level. The charge gain is wrong
while the stall lasts.

Fix: the bias-controlled pseudo-resistor and its settle mode. The settle timer holds the gates low until
about a millisecond after the supply ramp starts, so the inputs follow the outputs through a few hundred
kilohms, and the startup bench reads the inputs within 4.2 mV of their final dc from 2 ms on at every
corner.

Output common mode 3.2 % off at ss_hot
--------------------------------------

The output common mode sat at 1.393 V against 1.350 V at ss_hot (limit of the start-up window 2 %).
The error amplifier had diode loads and a gain near one, so any error in its tail current appeared as
input offset, and at 3.0 V and 80 C its tail was losing headroom under a strongly inverted pair.
Fix: a weak-inversion error pair (20u/1u) and a 1:1 mirror into a single trim finger of each sink.
At the end of the startup bench in the sign-off run the common mode is within 0.3 % of 0.45 VDD at
every corner.

Common-mode phase margin of 47 degrees
--------------------------------------

The first common-mode loop had 47 degrees at 3.5 MHz. A 55 fF bypass across each sense resistor
formed a pole-zero pair near 1 MHz with the error pair's gate, and the VCMC diode's pole sat at
about 13 MHz. Fix: 300 fF bypass capacitors and a smaller error pair. The sign-off run reads 70.2
to 72.4 degrees.

Common-mode offset from finger widths
-------------------------------------

An early cut placed the output common mode 1.9 % low at tt. The sinks were drawn with 4.8 um fingers
and their bias replica with one 3.2 um finger, so the fixed sinks carried 2 % more than intended.
Fix: every NMOS sink, replica and CMFB diode uses 3.2 um fingers, and every PMOS source 4 um fingers.

Noise above its budget at tt
----------------------------

A first noise deck, with ideal stand-ins for the reference and the pseudo-resistors, read
15.0 nV/rtHz at tt against a budget of 14. The pair's thermal noise dominated,
followed by the sinks and the PMOS sources. Fix: the PMOS sources went to 20u/4u and the sinks to
5.25 um length, and the pair to 640u/0.6u a side (gm 1.68 mS at tt). The noise bench now reads 9.3 nV/rtHz at tt.

Cascodes in triode at 3.0 V
---------------------------

The first operating-point table of the whole circuit found both tail cascodes in triode at 3.0 V.
Before any swing allowance, the OTA's tail cascode (XMTC) was 15 mV short of saturation at ss_hot
and 32 mV short at ff and 3.0 V, and the CMFB's tail cascode was 188 mV short at ss_hot, 203 mV at
ff and 3.0 V and 76 mV even at tt and 3.0 V. The NMOS sinks kept only 51 mV at ss_cold. The PMOS
current sources had been made long against flicker noise (20u/4u for 50 uA), which put them at 0.6
to 1.0 V of overdrive, and the long VCP diode then gave each source about 0.8 V. The tail sits a
source-gate voltage above the input common mode of 0.45 VDD, so only about 1.0 V remains above it at
3.0 V, and the source and cascode took more than that. The CMFB's error pair sits 0.8 V above the
output common mode and fared worse.

Fix: every PMOS source runs at 1.25 uA per square (four 4 um fingers at 2 um for each 10 uA), with a
saturation voltage of 0.25 V at ss_hot instead of 0.62 V. The VCP diode is 4u/3.5u, which places the
sources 0.13 to 0.23 V past saturation, and the VCN diode is 1u/5u, which gives the sinks at least
0.12 V. The op bench subtracts each node's swing (75 mV at the tail and the pair, 0.12 V at the
output cascodes), and after that every device of the OTA, bias and CMFB keeps at least 122 mV at the
four corners and the crossings (see the Operating point document). In the 13 of 30 mismatch samples
at ss_hot that found an operating point, the least margin is 109 mV. The noise at tt rose from 9.3
to 9.6 nV/rtHz, because the sources' gm rose with the lower overdrive.

Operating point of the bounded pseudo-resistor
----------------------------------------------

The tuned pseudo-resistor carries at most about 4 pA, and its conductance falls by orders of magnitude
once the voltage across it passes about 0.1 V or its gate shift is off by a few tens of millivolts. From
a cold start, Newton's first steps move the OTA and the bias far from their solution, the inputs are then
almost unconnected, and ngspice lost the operating point in 11 of 32 bench runs at the four corners and in
14 of 30 tt mismatch samples of cmrr. Nodesets at the expected voltages, gmin and source stepping options,
other pivot settings and ``rshunt`` each helped one case and broke another. A 100 Gohm resistor across
each pseudo-resistor, an ideal element, made every corner run converge, and 1 to 10 Tohm rescued single
failing samples, which located the trouble.

Fix, in three parts. Each bench first powers the amplifier up in a transient and takes its voltages
just before the settle release as nodesets, with each gate one replica shift below its terminal
(benches/seed.spice and seedrun.spice). The shifters were made harder to starve (next entry). And the
device-current tolerance ``abstol`` is 0.1 nA instead of 1 pA, because at 1 pA 7 of 60 tt mismatch runs
still failed to converge from the seed. With all three, no run of the corners or of the 60 tt mismatch
runs fell back to a transient operating point, and the figures agree with ``abstol`` at
1 pA to five digits where both converge. With the extracted input pair the inputs settle 3 to 5 mV away
from the outputs in the operating point, and by a different amount with a 0 V probe in series, so the dc
at the inputs is known to a few millivolts only. The benches that need a dc level at that precision
take it from the transient.

Shifter follower starved when cold
----------------------------------

In the first sizing each shifter's follower carried only 11 nA at ss_cold, because the diode needed
135 nA of the 147 nA that the top source gave at a reference of 7.2 uA. A follower that close to off made
the operating point fragile, and in mismatch samples it could turn off. Fix: two 200 nA units feed each
shifter, the VTUNE sink is 1u/25u, and a limiter in series with each sink keeps it below about 300 nA.
The followers now carry 95 nA at ss_cold and 470 nA at ff_hot (operating-point run of the cell alone).

Replica loop rest state with VTUNE at zero
------------------------------------------

With no current in a shifter's diode, its gate node is held by leakage only. The first replica loop
could then rest with VTUNE at zero, the replica's gate floating low, the replica on and its integrating
node high, which gmin stepping found as a solution. Fix: every shifter has a 10 nA floor sink on
VFLOOR, so a gate is always defined, and at the floor the shift is below every corner's need, so the
loop always leaves that state.

Replica loop oscillation with the cells attached
------------------------------------------------

The first replica loop integrated the difference between the replica's current and 417 pA on a node
of about 100 fF. Alone it settled in 200 to 400 us, but with the four cell sinks on VTUNE the pole there
fell near the loop's crossover and the shift oscillated between 0.13 and 0.35 V at tt (power-up
transient of prbias with two cells). A larger integrating capacitor made the loop stable but slow to
recover from its power-up overshoot, up to 0.9 ms. Fix: the loop was rebuilt as a diode-connected
reference device at 417 pA and a 40 nA error amplifier whose output node, loaded by the sink gates, sets
the dominant pole. The reference gate settles before the release at every corner; the power-up ramp
couples it up through its gate capacitance, and it then discharges at 417 pA, which takes up to about
0.8 ms at ss_cold against a release at 1.4 ms.

Settle timer latch defeated at power-up
---------------------------------------

A PMOS latch from VDD to the timer node, gated by SETTLE, was added to hold the timer node firmly at
VDD once released. At power-up SETTLE starts low, so the latch charged the timer node with the supply
and the settle mode never engaged (seeding transient at tt, where the inputs stayed far below the
outputs). Fix: the
latch was removed. The timer node sits at VDD in the operating point through its source, and the
comparator's slow crossing gives a gradual release.

Power-up transient abandoned at the reference
---------------------------------------------

The records of the crossings and of the mismatch runs (the Crossings and Mismatch records documents)
found ngspice giving up on the seeding power-up with "timestep too small" at the reference's diode
node, 2 to 4 us into the supply ramp: in the op bench at ff with wcs passives, 3.6 V and -40 C, and in
2 of 30 gain samples at ss_cold. With no seed the operating point then fell back to a transient one, and
the state check failed the run. The same abort met the nominal startup bench at ss_cold during a trial
of a 60u CMFB pair, the dmloop and cmloop benches at ff with wcs passives, 3.0 V and -40 C after the
40u pair went in, and, in the sign-off run, the planted start-up fault at ff_hot, where the reference
without its start-up leg snaps on from leakage 35 us into the run; signoff then had no value for that
run, and the fault counted as not caught. Raising the iteration limit ``itl4`` to 100 changed nothing.
A second power-up with the trapezoidal rule inside the deck made the runs complete, but signoff fails a
run whose log holds the abort, so that was withdrawn.

Fix, numerical only: the power-up runs at ``reltol`` 1e-5 instead of 1e-4. With it, the op bench at
ff with wcs passives, 3.6 V and -40 C and the dmloop and cmloop benches at 3.0 V and -40 C run through
(``make crossings``: no transient operating point in any crossing), all 30 gain samples at ss_cold
give a figure (``make records-mismatch``), and the planted fault is caught at all four corners
(``.ci/run``). Against 1e-4 in the sign-off run (``signoff run signoff/laggyrofront.toml``, both with the 40u
pair), the figures of the small-signal rows, power, function, drift and headroom agree to 0.01 % or
better, startup_ref and startup_cm move by up to 0.9 %, dc_shift by 0.1 %, and input_settle and
release_offset, which are tens of microvolts and a few microvolts, by up to 45 %.

No operating point in one ff_hot mismatch sample
------------------------------------------------

Sample 14 of the ff_hot mismatch runs finds no operating point from its seed in the cmrr, psrr and gain
benches: gmin stepping and source stepping fail, ngspice falls back to a transient operating point with
the inputs about 70 mV below the outputs, and the state check fails the run (``make
records-mismatch``). Its power-up transient is sound: the inputs sit within 4 mV of the output common
mode from the release at 0.49 ms to the end of the run at 3 ms and move by 0.1 mV in that time, so the
fallback's state is not the circuit's rest. Three attempts, each on the cmrr deck of that sample, left
the fallback in place: the power-up at ``reltol`` 1e-5; the iteration limits ``itl1`` at 500 and 2000,
``itl6`` at 500, ``gminfactor`` at 2 and ``abstol`` at 1 pA, each alone and the first three together;
and nodesets from the end of the power-up instead of from just before the release. Not fixed at the
time. Since ``gmin=1e-15`` the sample converges in all three benches, and the open item is closed
(``make records-mismatch``, with the gain_ss_cold run made again after the gain bench took back its
seed); the cause of the earlier failure is still not known.

Drift bench at -40 C after a change of the CMFB
-----------------------------------------------

The drift bench seeded its operating point once at 27 C and then solved it at -40 and 80 C from the
27 C solution. After the CMFB pair was widened, the -40 C point fell back to a transient one at tt.
Fix: the bench powers the amplifier up at each of its three temperatures and seeds each point from its
own power-up (the seeding steps are now a file of their own, which every bench runs once and drift
three times). The row reads 9.5 ppm/C at tt (``signoff sim signoff/laggyrofront.toml drift --corner
tt``).

Tail cascode of the CMFB at ss with bcs passives
------------------------------------------------

At ss with bcs passives, 3.0 V and 80 C, a crossing outside the four corners, the CMFB tail cascode
kept only 36 mV past saturation against the headroom row's 50 mV (``make crossings``). The low
resistance raises the constant-gm bias, and the 20u error pair then needed a vsg that pushed its
sources up against the cascode. Fix: the error pair is 40u a side. The op bench at that crossing
then reads 116 mV (``signoff sim signoff/records/crossings.toml op --corner ss_bcs_hot``), and pm_cm
falls from 70 to 72 deg to 64 to 67 deg at tt, ss_cold and ff_hot (``signoff sim`` of cmloop). A 60u
pair gave 137 mV but took pm_cm down to 60 deg at ff_hot.

Second operating point with the inputs near ground
--------------------------------------------------

In sample 23 of the ff_hot mismatch run, cmrr read 38.3 dB and the gain error 43.7 %, with a feedback
pole of 0.047 Hz (``make records-mismatch``), although the state printed after the operating point was
the intended one. The ac analysis solves the operating point again, and there it found a second
solution: both inputs at 83 mV, the outputs at 1.60 and 1.67 V, the input pair's tail at 0.82 V and its
devices in triode (the gain deck of that sample, run again with an op after its ac analysis). At that
state each pseudo-resistor's input-side gate cannot shift below its terminal, the cells carry almost no
current, and the inputs rest where junction leakage balances. Fix, in the benches: each one now solves
the operating point again after every ac or noise analysis, from that analysis's own solution, and the
state check judges it as it judges the first, so a run in the second state fails instead of printing a
figure. With the 40u CMFB pair the same sample converges to the intended state, with 103 dB of cmrr,
0.79 % of gain error (against the C_FB reference of that time, see "Feedback capacitance read with the
electrode's own capacitance") and a pole of 18.8 Hz (``make records-mismatch``); the check stays. The
overload record (``make records-overload``) does not end in this state at any corner. It ends in
another one, described under "Inputs pumped up by an overload".


Feedback capacitance read with the electrode's own capacitance
--------------------------------------------------------------

The gain and tran benches divided by a C_FB measured on a spare cfb_array from the current into its
electrodes. That current also charges each electrode's top plate and wiring against VSS, about 10 fF
a side in the extraction, so C_FB read 1.0173 pF at tt where the plates couple 1.0074 pF, and the gain
error read 0.73 % where the charge gain is within 0.13 % of 1/C_FB. The model bench showed it: the
feedback array alone gave 1.0074 pF, and the model's gain error could not be squared with the bench's.
Fix: the spare array's output plates are held by a 0 V source, and C_FB is read from the current
through it. At tt the gain row then reads 0.133 % and function_tt 0.135 % (``signoff sim
signoff/laggyrofront.toml gain tran --corner tt``). Records of the gain made before this change (the
crossings and the gain mismatch samples) were run again with it.

Input capacitance of the OTA taken in open loop
-----------------------------------------------

The model bench's first cut measured the OTA alone with its outputs free. The open loop's output swing
reaches the input pair, most likely through the output conductance of the NMOS cascodes, so the OTA's
input read 1.61 pF a side instead of 1.07 pF with the outputs held. The short-circuit current noise of
one input read 10.6 fA/rtHz, where the difference of both inputs with the outputs held reads 0.30 fA/rtHz
a side, so most of it was common to both inputs. The model then put the amplifier-only charge noise 7.0 dB above the transistors at
tt (0.085 against 0.038 aC/rtHz). Fix: the OTA alone is measured with its outputs held at their
operating point, e_n from the differential output current, and i_n from the difference of the two
inputs' short-circuit currents. The model then agrees within 0.09 dB at every corner (``signoff sim
signoff/laggyrofront.toml model``).

Output range held by the pseudo-resistor's gate shifter
-------------------------------------------------------

Under a rising Coriolis charge the inputs' DC starts to drift, by 1 mV/ms, once an output swings 0.80 V
a side at ss_cold and ss_hot (3.0 V), 0.99 V at tt and 1.14 V at ff_hot (``make records-range``).
Above that the inputs run away before the gain has compressed by 1 %, so at tt and ss_cold the 1 %
point (1.23 and 1.03 V a side) is a figure of the staircase's dwell, not a settled range. A copy of the
range deck that saves the shifter's nodes shows the likely cause at tt: with the output at 2.60 V the
output-side follower sits 36 mV below VDD, its current source leaves saturation, and the gate lags its
terminal by 0.47 V instead of 0.28 V. The output-side device then conducts far beyond its forward
current on every high peak and pumps charge onto the input. This is likely, not proven, and the
junction of the middle node to the input device's well was not ruled out. Not fixed: the datasheet
rates the range a side by the drift onset, which is more than six times the full signal's 0.12 V.

Inputs pumped up by an overload
-------------------------------

A burst of twice the 1 % range (2.2 to 2.5 pC an electrode for five periods) lifts both inputs by 0.9 to
1.4 V within two periods, by the mechanism above. Afterwards they return only at the bounded element's
rate: 2.9 to 4.4 mV/ms at the end of the 4.7 ms record at every corner, with the inputs near 2.1 to 2.8 V,
the outputs hundreds of millivolts apart and the charge gain 14 % low at tt (``make records-overload``).
A run of 60 ms at ss_cold (``signoff sim signoff/records/overload.toml overload --corner
ss_cold_burst --at after=1900 --at maxstep=0.75u``) still had the inputs 0.72 V high at its end and
falling at 0.85 mV/ms, so the return takes well over a second (an extrapolation, not a run). Not fixed: re-entering the settle mode when the
inputs leave the output common mode would bound the recovery, and is left for a later change with its
own review. The datasheet states the recovery as it stands.

Model gain error without the array's cross coupling
---------------------------------------------------

The model's first gain error sat 0.21 to 0.26 points above the transistors' at every corner (0.365
against 0.133 % at tt). In common centroid each electrode's top plates lie beside the other side's
bottom plates, which couple 0.585 fF to the other output at tt. In the differential mode that output
moves in antiphase, so the coupling subtracts from the feedback capacitance, while the spare array of
the benches, driven alike on both electrodes, adds it to C_FB. Fix: the feedback array's block run
also reads the current into the other side's output plate, and the model's gain takes the coupling
both ways. The two gain errors then agree within 0.001 points at tt (0.1335 against 0.1327 %,
``signoff sim signoff/laggyrofront.toml model --corner tt``).


A user's plain deck lands in the settle mode
--------------------------------------------

A deck of the top cell with the bench sensor, ``op`` and then ``ac``, and nothing else, read a charge
gain error of 96.4 to 97.8 % at tt, ss_cold and ss_hot (0.19 % at ff_hot). Dynamic gmin, true gmin and
source stepping all failed, and ngspice fell back to a transient operating point that ends while the
settle timer still holds the pseudo-resistors low. ngspice's default gmin of 1e-12 S across every
junction was the cause: at an input it is as large as the few picoamperes that the pseudo-resistor
carries. Fix: the option ``gmin=1e-15``. The plain deck then finds the intended point at all four
corners with no stepping failure (``signoff sim signoff/laggyrofront.toml plain``), and the figures of
the gain, noise, loop, start-up, tran and drift benches at tt agree with the earlier run to four digits.

Not every case is mended. With mismatch, the plain bench lost 5 of 30 samples at ss_cold and 4 of 30 at
ss_hot to a transient operating point (``signoff sim signoff/laggyrofront.toml plain --corner
ss_cold,ss_hot --samples 30``), and without the power-up seed the noise bench at ss_cold, the drift
bench at ss_cold and ss_hot and the model's amplifier deck at ss_cold fell back as well. Three further
attempts were recorded on failing ss_cold decks. The options ``gmin`` at 1e-13, 1e-14 and 1e-18,
``vntol``, ``reltol`` at 1e-4, ``abstol`` at 1e-11 and 1e-12 and ``itl1`` did not help. Nodesets inside
the cells (the middle node, the gates, SETTLE and the timer node) did not help. ``gshunt=1e-13``
converged to a wrong state, with the inputs 0.9 to 1.2 V below the outputs. As diagnostics only, an
ideal 1 Gohm across each pseudo-resistor or 1 Tohm from its middle node to each terminal rescued the
failing sample (the latter left 2 of 60 ss samples failing), which places the trouble at the middle
node of the element, held only by the two channels when their gates are wrong during Newton's steps.
The noise, drift and model benches therefore keep the power-up seed, and the tran bench keeps it for
the next entry. The cmrr and psrr benches dropped it at first, and all 30 tt samples converged while
prbias carried an extra re-settle switch, but with that switch removed again the sign-off run lost 3 of
30 samples, so they keep the seed too. The startup bench keeps its seeding power-up as its run: in both
unseeded versions tried, with the operating point solved before or after its own power-up, the planted
start-up fault was not caught. The gain bench dropped it too, and converged at the four corners, but
``make records-mismatch`` then lost 5 of 30 of its ss_cold samples, so it keeps the seed as well (the
gain_ff_hot run of that page was made unseeded, with all 30 samples converging). The loop, op and plain
benches start from a plain ``op``.

dc_shift moved by the gmin change
---------------------------------

With ``gmin=1e-15`` and the tran bench solving its own operating point, dc_shift read 11.09 mV at ff_hot
against the row's 10 mV, where the seeded run had read 8.2 mV. The seed's power-up left ``method=gear``
and ``reltol=1e-5`` in force for the tran bench, while the plain bench runs at ngspice's default
``reltol`` of 1e-3, and the traced picoampere current of the pseudo-resistor is sensitive to it. Fix:
the tran bench keeps the power-up seed, whose settings stay in force for its transient.

Output-side gate shifter out of headroom
----------------------------------------

A DC sweep of one pseudo-resistor with its real bias (B held at the output common mode) showed the
output-side follower's current source leaving saturation once V(A) passed the common mode by 0.55 V at
ss_hot, 0.65 V at ss_cold, 0.77 V at tt and 0.93 V at ff_hot, since the follower sat 0.85 V above A. Its
current collapsed (349 nA to 1.5 nA at ss_hot), the gate stopped following A, and the output-side device
conducted 1.7 to 4 nA against its forward current of 3 to 6 pA. This is the cause of the drift onset and
of the pumped inputs after an overload, and the middle node's junction is not: for V(A) above V(B) it is
reverse-biased. Fix: the output-side shifter takes the same three drops in another order, a diode down
from A first (its 80 nA comes from the OTA output), then the follower up, then a second diode down to
the gate, so that no node rises more than 0.3 V above A. The input side and the replica keep the order
follower, diode, diode, with the same devices at the same currents, so the shifts match by construction.
Shift A then stays within 1.5 mV of shift B up to 1.12 V of swing at ss_hot and up to 1.22 V elsewhere,
and 30 mismatch samples of the element give sigma(ln R_FB) of 0.197 at ss_cold and 0.122 at ff_hot
(0.319 and 0.169 before). The drift onset of the range record rose from 0.80 to 1.02 V at ss_hot, to
1.15 V at tt and to 1.31 V at ff_hot, and reached 1.23 V at ss_cold, where the staircase ended before
the 1 % point (``make records-range`` on that cell).

The reordered shifter was then withdrawn, and the cell is the one described in the datasheet. With it
the op-only plain deck at tt fell back to a transient operating point in 30 of 30 mismatch samples (0
of 30 with the cell before), and the seeded cmrr bench in 7 of 30 with the detector below. The present
cell no longer repeats the 0 of 30 (see "Reordered shifter loses the plain deck's operating point"). The drift
onset and the pumped overload therefore stand as recorded in the datasheet, and a shifter with the
reordered drops must first find its operating point in a plain deck over the mismatch samples.

A first order, diode first with the old 0.5u/16u diode, was rejected before it was built: the diode
dropped 1.34 V at ss_cold and would have left its node 0.01 V above VSS. The diode is therefore split
into two, 8u/2u and 20u/1u.

Release step of the split-diode shifter
---------------------------------------

With the new shifter, input_settle at ff_hot rose from 1.04 to 4.84 mV, because the settle pull-down on
the input-side gate dragged the follower's source and well 1.3 V below the input, and the release kicked
the input. Fix: a switch (XMPB, 4u/0.4u) between the diodes and the gate, so that the settle pull-down
takes the gate alone. At 1 um wide the switch lost the plain deck's operating point at ss_cold. At 4 um
every corner converges, and input_settle is 1.14 mV at ff_hot (startup bench).

Middle node rectifies coupled charge
------------------------------------

At tt the range record's drift onset is still 1.15 V against a 1 % point of 1.26 V. A sine on A with B
held showed the second mechanism: the middle node is coupled about half to A, is pushed above B on each
rise and dumps that charge forward through the input-side device, and returns only at the forward
current. The average current into B is 1.2 pA at 1.0 V of amplitude and 3.2 pA at 1.3 V (21.8 and
1844 pA with the old shifter). It is sensitive to 0.1 fF of imbalance at the middle node. A 100 fF
cap_cmim from the middle node to B made it worse (8.5 pA). Not fixed: the element's middle node must be
drawn symmetric, and an element whose devices are bounded in both directions is a candidate.

Reordered shifter loses the plain deck's operating point
--------------------------------------------------------

A second look at the reordered shifter of "Output-side gate shifter out of headroom", without the
detector, did not find why it loses the operating point, and the cell was left as it is. Each figure
below is the number of tt mismatch samples of the op-only plain deck whose log holds ``Transient op
started``, from ``signoff sim signoff/laggyrofront.toml plain --corner tt --samples 30 -j 3`` on a copy
of the project that differs only in the cells named (schematic of pseudo_r and prbias, extraction of
ota_pair and cfb_array). A change of the netlist draws the mismatch anew, so each count is of another set
of samples, and counts that differ by two or three are within chance.

.. list-table::
   :header-rows: 1
   :widths: 80 20

   * - Cell
     - Fallbacks
   * - present cell, at commit a0f1bf3
     - 2 of 30
   * - reordered shifter with the settle switch, replica with the split diode (commit 3355be7)
     - 14 of 30
   * - the same without the settle switch
     - 6 of 30
   * - the same reordered cell with the replica's single long diode
     - 7 of 30
   * - present order, with the split diode in both shifters and the replica
     - 3 of 30
   * - reordered cell, comparator of the settle timer over a series NMOS held on
     - 13 of 30
   * - reordered cell, ideal 1 Tohm from the middle node to each terminal (diagnostic)
     - 10 of 30
   * - reordered cell, ideal 1 Gohm across each element (diagnostic)
     - 5 of 30
   * - reordered cell, VTUNE held by an ideal source at 0.2115 V (diagnostic)
     - 29 of 30

The ideal helpers at the middle node and across the element leave a third and a sixth of the samples
failing, so the reordered cell loses its point elsewhere than at the element's own nodes, unlike the
present cell. The split diode alone costs little. In failing sample 4 of the first reordered cell, gmin
at 1e-12, 1e-13 or 1e-14 instead of 1e-15 fails as well. The cause is not found.

The present cell itself loses samples 8 and 24 of the 30 at tt, not none as stated in "Output-side gate
shifter out of headroom". That figure was likely taken while prbias still carried the re-settle switch
(see "A user's plain deck lands in the settle mode"), not proven.

Even with its operating point, the reordered cell would not reach the goal at tt. With the other cells
of commit a0f1bf3, its range run at tt (``signoff sim signoff/records/range.toml range --corner tt`` on the copy
with the commit 3355be7 cell) puts the drift onset at 1.146 V against a 1 % point of 1.256 V (schematic, with the extracted
ota_pair and cfb_array), by the mechanism of "Middle node rectifies coupled charge". Not fixed: the drift onset and the pumped overload
stand as recorded in the datasheet.

Comparator of the detector broke the plain deck
-----------------------------------------------

A first cut of an overload detector (ovl), which re-entered the settle mode when the tail node or an
output left its window for a few carrier periods, with a window on both sides of the tail node, sent the
plain deck back to a transient operating point at tt, ss_cold and ss_hot, with "singular matrix" at CMS
in every stepping stage. Tying that comparator off restored convergence. Fix: the tail window is high
side only (a differential overload drags the tail down with the lower input, but a common-mode one lifts
both inputs, and the higher side is what the rated signals approach). With 2 pA into SP the point fell
back again until the cell was rewritten with one tail-source unit and no sink, and the cause of that
second fallback was not isolated. With the detector wired in, 2 of 30 tt mismatch samples of the op-only
plain deck fell back. The detector was withdrawn with the shifter, since its rows could not run (next
entry), and the settle mode is again entered at power-up only.

Overload transients stop early
------------------------------

The first cut's overload, overload_cm and false_settle benches (a 5 pC burst a side for 1 ms, and
a run at the 1 % point with 2 pA of leakage) stopped with "timestep too small" (ngspice names the
reference's node NA, and with the reference replaced by an ideal source it names IREF). From the
operating point the antiphase burst stops 1.3 us into the burst at tt, when both outputs reach their
rails, and without ovl it stops 13 us in. Recorded attempts at tt, none of which let the run finish:
gear or the trapezoidal rule at reltol 1e-3, with trtol at 1 and xmu at 0.4, and maxstep 0.05 to 0.25 us;
a power-up from 0 V at gear and reltol 1e-5, which stopped 80 us into the burst; and 5 pF of cap_cmim
from each bias line to its rail, which stopped 1.3 us in. A tighter reltol set before the transient makes
the transient's own operating point fall back to a transient one, so it cannot be tested from the
operating point. As diagnostics only, the bias lines held by ideal sources let the run pass the burst's
first 60 us, and ideal 5 pF from each bias line to its rail let it reach 90 us, so the trouble lies in
the bias lines as the OTA slams into its rails. Not fixed: the detector and its rows overload_recovery,
overload_recovery_cm and false_settle are not in the design, and stand in the open list as unbuilt.

Overload detector, second cut
-----------------------------

A second detector was built on a copy of the project and not adopted. Two window pairs (the pair's
tail against a replica threshold 0.25 V above one V_SG, and either output against VDD less 0.35 V)
each drive a current-starved inverter, whose rising edges are coupled through 54 fF into an NMOS mirror
that takes about 0.1 pC a period from a 0.12 pF hold node against 417 pA. The hold node drives a switch
in series with the settle comparator of prbias. It was sized for three periods outside the window
before the settle mode is entered (at 5 pC the first period was enough), and the release came 0.1 to
0.2 ms after the last. The coupling capacitors carry no DC, so the
window takes no part in the operating point. Every figure below is from ``signoff sim
signoff/laggyrofront.toml`` with the copy's benches (schematic of every cell but ota_pair and
cfb_array, which are extracted).

Operating point. Every version that let a window reach the timer or the hold node at DC cost
operating points. Window sinks into prbias's timer made the plain deck fall back at tt and ss_hot, and
with either window alone 3 and 5 of 30 tt mismatch samples fell back. A 2.5 nA sink into the hold node,
switched by the window, lost 4 of 30. With the coupling alone the plain deck converged at the four
corners and lost 0 of 30 tt samples with one shared coupling capacitor, and 3 of 30 in the final
version (against 2 of 30 for the cell without a detector, "Reordered shifter loses the plain deck's
operating point"). With both windows on one node and one capacitor, however, the tail window stayed
past its threshold through the whole burst, gave a single edge, and the IP stayed in the pumped state,
so each window got a capacitor of its own.

Transients. At the project's tolerances (reltol 1e-3, abstol 1e-10) the 5 pC burst stopped with
"timestep too small" at tt in every one of four runs whose burst started at period 13, 14, 15 or 17,
within 3 to 340 us of the burst's start. The node that ngspice names, the reference's NA, is only the
first free node of the netlist and not where the trouble lies. The amplifier without a detector stopped
in two of the same four runs, in the one examined with an output-side shifter's follower within
25 mV of VDD, and 5 fF of wire load on each follower and gate node of the shifters let all four finish (a copy, not
adopted). With the detector, the wire loads did not help. Limiting each window edge to 200 nA moved
the stop from the first window edge to the first settle entry, and a fast release drove the
pseudo-resistor's middle node about 4 V below VSS, since the channel charge had no other place to go,
so the copy also carried 1 pF on SETTLE to slow both edges. Gear integration, itl4 at 200, trtol 1,
vntol 1e-7 and chgtol 1e-16 did not help. At reltol 1e-4 and abstol 1e-12 every run finished, and the
benches ran at those tolerances from a supply ramp, releasing at about 0.9 ms and starting the burst
at 3.5 ms.

Figures. The recovery to 10 mV took 50 ms at tt, 231 ms at ss_cold, 167 ms at ss_hot and 132 ms at
ff_hot after the antiphase burst, and 67, 72, 165 and 51 ms after the common-mode burst, against the
2 ms of the overload rows (``overload overload_cm --corner tt,ss_cold,ss_hot,ff_hot``). Each is carried
on along the exponential decay over the last 20 periods of a run that ends 3 ms after the burst. The
recovery to 1 mV took 158 to 463 ms and 94 to 340 ms. Without a detector the same burst leaves the IP
in the pumped state for more than a second (previous entries). In the false_settle run at the 1 %
point with 2 pA into SP, the IP entered the settle mode again and again after the power-up release at
tt, ended the run in the settle mode at tt and ss_hot, entered it twice at ff_hot, and fell back to a
transient operating point at ss_cold.

Cause. In the settle mode the inputs and outputs are tied, so at the release the feedback capacitors
start from zero whatever the phase of the carrier. The differential output then carries the sensor
charge of that instant over C_FB as a DC offset, which only the feedback pole (4 to 40 Hz) removes.
With the nominal quadrature this offset reaches the signal's amplitude. The same holds for the power-up
release with signals present: in the copy, about 2 to 2.6 ms after it, the differential output sat
-138 mV (tt), -129 mV (ss_cold), 70 mV (ss_hot) and -192 mV (ff_hot) from zero, with a differential
amplitude of 184 to 225 mV, and the cell without a detector does the same (the datasheet, "Power-up"). At the 1 % point the offset adds up to a full swing, drives an output past its
threshold at once, and the detector fires again. A re-settle after an overload therefore cannot meet
10 mV within 2 ms. A release that keeps the carrier on C_FB is the candidate: an intermediate phase in
which the element sits near 100 Mohm, above 1/(omega C_FB) of about 5 Mohm, restores the DC in about
0.1 ms without a capture. Doubling each shifter's diode current would lower the element by about two
decades, but it would starve the followers at ss_cold. Not built: the detector is not in the design,
and the overload rows stay in the open list.

Restore phase after each release
--------------------------------

A third attempt added to the second cut a restore path in each pseudo-resistor and a restore timer in
prbias, on a copy of the project. The path is a copy of the core two hundred times wider over length
(two 50u/0.5u PMOS on the core's own gates), joined to the input by an NMOS switch, so that it sits near
60 Mohm, well above 1/(omega C_FB) of about 5 Mohm. The timer holds the switch closed while SETTLE is
high and for about 0.6 ms after each release (417 pA on 0.29 pF). The charge that a release leaves on
C_FB then drains in tens of microseconds while the carrier stays on C_FB. The benches of the second cut
were run again (``signoff sim signoff/laggyrofront.toml overload overload_cm false_settle --corner
tt,ss_cold,ss_hot,ff_hot -j 6``, schematic with ota_pair and cfb_array extracted), with the post's
reference taken as each level's mean over the eight periods before the burst.

The capture is gone. After the power-up release the differential output settles at 25 to 28 mV at tt,
where without the path it sits 163 mV away 2 ms after the release and falls only with the feedback
pole (powerup_signals of ``make records-powerup``), and 25 to 28 mV is where the run returns after a
burst. The recovery to 10 mV after the antiphase burst took 0.79 ms at
tt, 0.88 ms at ss_cold and 0.63 ms at ff_hot, and after the common-mode burst 0.85 ms at tt and
0.66 ms at ff_hot, all within the 2 ms of the rows. Three cases missed. At ss_hot the antiphase burst
left the inputs about 22 mV below their level before the burst, returning only with the feedback pole
(89.6 ms, carried on along the decay), and the common-mode burst missed alike (87.3 ms). At ss_cold
the common-mode run stopped with "timestep too small" during the burst. At ff_hot the common-mode run
gave no time to 1 mV, since SN was still moving away from its level at the end (4.5 mV). The
false_settle run failed at every corner: at tt, ss_cold and ss_hot an input ended 0.84 to 1.1 V from
the output common mode at the 1 % point, and at tt the inputs stayed there with the tail window held
past its threshold, which gives the detector no edges (the range record's
drift onset lies below the 1 % point at every corner, "Output range held by the pseudo-resistor's gate
shifter"), and at ff_hot the run ended in the settle mode. Joining the core's middle node to the
restore path's did not help (ss_hot then read 1.56 s).

The whole sign-off run of the copy (``signoff run signoff/laggyrofront.toml``) failed where the
design without the detector passes. Two of the 30 tt cmrr samples gave no value, the first of them
stopping with "timestep too small" 7.8 us into its power-up, and the drift bench at tt and the planted
start-up fault at ff_hot stopped alike within the first 36 us. The op, dmloop, cmloop and plain benches fell back to a transient operating point at ss_cold.
dc_shift read 10.78 mV at ss_cold against its 10 mV, and model_noise 3.8 to 5.2 dB against its 1.5 dB.
In the model's block run of the feedback alone the element read 0.30 Gohm at the carrier at tt,
against 11.5 Gohm without the path, so the path was not open in that block. This was not looked into
The plain deck's tt mismatch run lost 1 of 30 samples with the path at a hundred times the
core and 0 of 30 at two hundred times.

With only the input switch open, the input-side half of the path followed the output through the
output-side half, and its gate, the core's GB, is coupled to its well. The path was therefore split by
a second switch at its middle, and the open input-side half was held at the output common-mode sense
(CMS) by a PMOS switch, so that it has a DC level of its own and no differential signal. The
model_noise and dc_shift misses went away with that change, which places their cause in the coupling
of GB to the output. The shifters' wire loads, which the first
transients had needed, were dropped, and the power-up of the seed ran at abstol 1e-12, with 1e-10 set
again for the operating point. With these changes the whole sign-off run of the copy met every row
but the detector's own. The recovery to 10 mV took 0.82 ms at tt, 0.82 ms at ss_cold, 66.8 ms at ss_hot
and 0.66 ms at ff_hot after the antiphase burst, and 0.85, 0.91, 60.3 and 0.69 ms after the
common-mode burst. The time to 1 mV was 0.94 ms at tt and 32 to 284 ms elsewhere after the antiphase
burst, and was not found for two common-mode runs. false_settle failed at every corner as before.

The numerical margin of the power-up was gone, though. The drift bench, which powers the amplifier up
at three temperatures, stopped with "timestep too small" at its first step at -40 C at tt, and at
abstol 1e-11 also at ss_cold. At the project's 1e-10 the drift bench stopped 1.9 us into a power-up at
tt and one of the 30 tt cmrr samples 7.7 us into its power-up. Every change tried moved these stops
from one bench to another rather than removing them. Not adopted: the detector, the restore path and
the three rows stay out of the design, and the open list keeps them with the figures above. A restore
path whose power-up is as robust as the design's, a detector that also sees a window held past its
threshold, and a shifter whose drift onset passes the 1 % point are what the rows need. The branch
commits are not kept in main.


Shared cmrr deck moved the cmrr figures
---------------------------------------

The cmrr bench and the new cmrr_c0 bench share their deck, ``benches/rejection.spice``. In the first
version each bench placed its own sensor, after the loads and the seed. At tt without mismatch cmrr
then read 153.4483 dB against 153.4498 dB, and SP sat 0.64 uV higher in all three printed states,
because ngspice's solution depends on the order of the elements. Fix: the sensor stays where the cmrr
bench had it, inside the shared deck, and each bench sets SN's static capacitance as the parameter
c0n. The flattened cmrr deck then differs from the old one in the sensor's line and the print only,
and cmrr_db and the three states agree to every printed digit (``signoff sim`` of both decks at tt
with ``--samples 0``).

Mismatch samples run in place of a nominal run
----------------------------------------------

``signoff sim signoff/laggyrofront.toml cmrr --corner tt`` ran the row's 30 mismatch samples, because
the cmrr row has ``samples = 30``, and ``--corner ss_cold,ss_hot,ff_hot`` ran them at ss_cold as well.
Fix: a nominal run of the cmrr or cmrr_c0 bench passes ``--samples 0``.

No operating point at ss_cold with the first input common-mode loop
-------------------------------------------------------------------

With the first cut of icmfb (commit 3fda53f), the cmrr_c0 bench read 68.85 dB at tt, 68.72 dB at
ss_hot and 68.00 dB at ff_hot (``signoff sim`` with ``--samples 0``, schematic with ota_pair and
cfb_array extracted), but at ss_cold ngspice fell back to a transient operating point that
ended in the settle mode (SETTLE at 3.0 V), and the state check failed the run. The unchanged cmrr,
gain and psrr benches fail in the same way at ss_cold on that commit, so the cause lies in the
design and not in the bench. Seeding icmfb's nodes from the power-up as well, including the gates of
its pseudo-resistor, did not recover the point (a copy of the ss_cold run deck).

The tt mismatch runs lose samples too. In the cmrr_c0 run 4 of 30 samples gave no figure. The
operating point of samples 1, 8 and 16 ended with "Transient op failed, timestep too small", and the
power-up of sample 5 stopped with "timestep too small" at the reference's node NA 12 us in. In the
cmrr run of the same commit 5 of 30 failed. Sample 1 fell back to a transient operating point,
samples 5 and 16 failed as samples 1, 8 and 16 of cmrr_c0 did, and the power-ups of samples 3 and 27
stopped at NA, 0.63 ms and 13 us in. The electrodes record lost all five ss_cold runs, four to the
transient fallback and the run at 2 % to "timestep too small" at NA 4 us into its power-up. The posts
failed every such run, so no figure of a wrong state was reported. Fixed by the sized loop (the entries
on the input common-mode loop below): its operating point holds at every corner, and the seed now
covers its nodes, after which the 30 tt samples of cmrr and psrr converge.

Prediction row left unmeasured by the runs with equal electrodes
----------------------------------------------------------------

The first configuration of ``make records-electrodes`` held the prediction C_icm(1+T_icm)/ΔC0 as a
stretch row. The runs with equal electrodes print no prediction, so signoff reported the row "not
measured" and left it out of values.csv, where the plot could not find it. Fix: prediction_db is
printed only. ``measure/record_table.py`` now writes every figure of every run to the record's
runs.csv as well, and the electrodes plot reads that file.

Power-down current read across the edge of PD
---------------------------------------------

The first post of the powerdown bench averaged the supply current over the 200 us that end where PD
falls through half the supply. The last samples of that window lie inside the 100 ns edge, where the
inverter, the switch gates and the restarting reference draw microamperes, and the mean read 3.0 nA at
tt where the flat part of power-down draws 0.06 nA. Fix: the window ends 10 us before the crossing, and
the same run then reads 0.064 nA.

Power-down transient stopped at the edges of PD
-----------------------------------------------

At ngspice's default trapezoidal rule and reltol of 1e-3, the powerdown bench stopped with "timestep
too small" at node pd, 0.2 us after PD began to fall at tt and 0.03 us after it began to rise at ff_hot.
Fix, numerical only: the run uses gear integration and reltol 1e-5, the settings of the seeding
power-ups, and completes at the four corners in about a minute each.

Noise deck at tt lost its point with the series switches
--------------------------------------------------------

With the first cut of the power-down switches, the noise bench at tt fell back to a transient operating
point from its seed, both for its first point and for the one after the noise analysis, where it had
converged without them. The seed gives no nodeset to the new nodes between a series switch and its
divider, nor to PDB, so Newton starts them at 0 V although they sit at VDD. Fix: nodesets at VDD on
PDB, on the top of the VREF string and on the top of prbias's common-mode copy (``benches/seed.spice``).
The noise bench then converges at tt, ss_hot and ff_hot (9.570, 10.93 and 10.27 nV/rtHz), and falls back
at ss_cold as it does without the switches. The node of the start-up leg's switch gets no nodeset,
because the planted start-up fault removes it.

Series switch of the VREF string moved the output common mode
-------------------------------------------------------------

With a 4u/0.5u switch on top of the CMFB's reference string, the output common mode at ff_hot sat
0.47 mV lower, and input_settle rose from 9.08 to 9.56 mV (startup bench), because the inputs' crawl
after the release (next entry) is measured against an operating point that moved with it. Fix: the
switch is 16u/0.5u, and the common mode moves by 0.12 mV. input_settle at ff_hot then reads 9.41 mV.
The rest of the change comes from the timer's discharge switch. With it the timer node at ff_hot sits
about 4 mV higher after the first microsecond of the supply ramp, and the release comes 0.3 to 0.6 %
earlier at the four corners (0.445 against 0.447 ms at ff_hot). Without that switch the release time at
ff_hot is the same as before to four digits.

Inputs after the wake-up start from the injection node's old state
------------------------------------------------------------------

wake_settle read 13.5 mV at tt against its 10 mV (``signoff sim signoff/laggyrofront.toml powerdown
--corner tt``, schematic with the extracted ota_pair and cfb_array). After the wake-up's release the inputs' dc falls at about 3 mV/ms, from 1.486 V to
1.476 V at the end of the run, where after the power-up's release it rises at about 4 mV/ms, and the
final dc is 1.489 V. A copy of the tt deck that saved the nodes of icmfb showed the cause. In
power-down the injection node INJ floats near 1.05 V, since both of its drivers are off, so the wake-up
starts the input common-mode loop from there and not from 0 V as at power-up. INJ then jumps to 2.6 V
and returns slowly through the loop's pseudo-resistor. As a diagnostic only, an NMOS from INJ to VSS
gated by PD in a copy of that deck made the wake-up repeat the power-up's course, and the inputs' dc
then stayed within 6.1 mV of the final dc from 2 ms after the fall. Not fixed: INJ lies in icmfb and
chargeamp, which this change leaves alone, and icmfb has no PD port. The same slow course sets
input_settle, 5.7 to 9.4 mV at tt, ss_hot and ff_hot. At ss_hot and ff_hot wake_settle reads 2.4 and
5.7 mV. The sized loop changed the course after the wake-up (entry "Wake-up inputs pulled by the
loop's release step" below).

No power-down figures at ss_cold
--------------------------------

At ss_cold the powerdown bench's operating point falls back to a transient one, so its post prints no
figure. The op, plain, dmloop, cmloop, gain and noise benches fall back at ss_cold alike, and did so
at commit 3fda53f before any switch was added (``signoff sim`` of those benches on a copy of that
commit). Read from the transient alone, the ss_cold run draws 0.027 nA in power-down, its reference
and output common mode settle 0.62 and 1.73 us after PD falls, and the wake-up releases its settle
mode 1.47 ms after the fall. Fixed by the sized loop, with which the powerdown bench finds its point
at ss_cold as well.

Sense node of the input common-mode loop with no DC conductance
---------------------------------------------------------------

The first cut of icmfb held the gate of a common-source stage at its own trip point through two
diode-connected PMOS back to back from the output. At tt the plain deck fell back to a transient
operating point, and with an ideal 10 Gohm in place of the pair (a copy, for the diagnosis only) it
converged. Near zero bias the pair conducts femtoamperes, so the sense node had no conductance at the
intended point. Fix: the DC path is a pseudo_r cell, about 12 Gohm at tt, and the amplifier's input
sits near 1.5 V, where that cell works.

Sense halved by the amplifier's own capacitance
-----------------------------------------------

A mirror-loaded PMOS pair with the sense on the output side gave a gain of 82 at the carrier, and the
sense node reached only 0.56 of TAIL's swing (``ac`` of the top at tt), because the sense device's
gate-drain capacitance sees the full gain. Fix: a folded amplifier, whose sense device drains into a
cascode's source. Later, back-to-back diodes across the pseudo-resistor on the sense node did the same
through their few femtofarads, 0.6 of TAIL's swing at the carrier, and were dropped.

Supply ripple through the loop's reference
------------------------------------------

With the amplifier referred to the CMFB's reference (0.45 VDD), psrr read 2.5 mV/V worst of the 30 tt
samples, against 0.53 mV/V without the loop (``signoff sim signoff/laggyrofront.toml psrr --corner
tt``). The loop makes the inputs follow its reference's ripple, and the injection pair's mismatch turns
the charge that this takes into differential charge. Fix: the reference is VCN, the NMOS cascode gate,
a level tied to VSS. psrr then read 0.94 mV/V.

Pseudo-resistor on the CMFB's reference
---------------------------------------

A filtered copy of that reference, taken through a pseudo-resistor with its own settle mode, disturbed
the reference at the settle release. The output common mode stepped by about 14 mV for a few
microseconds, startup_cm read 790 us at tt, and the inputs stayed 20 mV high after the release
(input_settle 11.8 mV). The release's charge lands on the reference string's 1.6 Mohm node, and the
filter capacitor kept the disturbed level. Fix: nothing of the loop connects to that string.

Slow DC loop of the injection amplifier
---------------------------------------

With a gain of about 3400 and its pole near 2 kHz, the amplifier's DC loop through the bounded
pseudo-resistor had, by hand calculation, two poles below its crossing near 9 kHz. At power-up the output sat 0.5 V below its
final DC and crept back at 19 mV/ms, and the inputs followed. The icmloop bench's operating point also fell back at tt with the
amplifier at twice its current. Fix: a 2.6 Mohm rhigh load to the mirror's gate holds the gain near 330
with its pole near 55 kHz, the DC loop's crossing (about 4 kHz) then has one pole below it, and the
pseudo-resistor on the sense node has the settle mode, so that the sense node starts at its DC.

Settle release moved the sense node
-----------------------------------

With that settle mode the release left about 0.07 mV on the sense node, which the gain turned into a
30 mV step of the injection node and a 5 mV step of the inputs. The step then decayed at the loop's
lower crossing near 60 Hz, and input_settle read 7.06 mV at ss_cold and 2.9 mV at tt (startup bench).
Fix: the amplifier's reference comes through a matched pseudo-resistor onto a matched capacitor, so
that its release leaves the same step on both inputs of the amplifier. input_settle then read 0.91 mV
at ss_cold and 0.05 mV at tt.

Wake-up inputs pulled by the loop's release step
------------------------------------------------

With 1 pF on the sense node and on the reference, wake_settle read 12.9 mV at tt, 11.0 mV at ss_hot and
15.6 mV at ff_hot (powerdown bench, schematic with the extracted core). A copy of the tt deck that
saved icmfb's nodes showed both nodes 12 mV high after the release and 0.26 mV apart, so the injection
node jumped 86 mV, and the two nodes' return to VCN at about 1 mV/ms needs a current through the
bounded pseudo-resistor that only an offset of tens of millivolts at the injection node gives. The
injection pair couples that offset into the inputs. Fix: 3 pF on both nodes, which divides the release
step by three. wake_settle then read 8.5, 8.1 and 9.0 mV at tt, ss_hot and ff_hot. The margin is thin,
and the figure also holds the DC shift that the signals themselves leave (the dc_shift row).


Planted start-up fault stopped at PDB
-------------------------------------

With the power-down switches in, the planted start-up fault was caught at three corners only. At
ff_hot its power-up transient stopped with "timestep too small" at PDB 35 us in, while the reference,
which has no start-up leg in that copy, began to start on its own leakage (``signoff run
signoff/laggyrofront.toml --only faults``). On a copy of that run's deck the transient ran through when
the PMOS switches of bias and prbias took their gates from VDD instead of PDB, and when the inverter's
PMOS was 8u/1u instead of 2u/1u. The cause in ngspice was not found. Fix: pd_inverter's PMOS is 8u/1u,
and the fault is caught at every corner. An NMOS of 4u/1u beside it, for a threshold nearer
mid-supply, lost the dmloop and cmloop operating points at ss_cold in the clean-clone CI run of commit
bbf1a3b, so the NMOS stays 1u/1u, and both benches then converge at every corner.

Plain deck with mismatch lost more samples
------------------------------------------

With the input common-mode loop and the power-down switches in, the plain deck falls back to a transient
operating point in 2 of 30 mismatch samples at tt (samples 2 and 9), 15 of 30 at ss_cold and 5 of 30 at
ss_hot (``signoff sim signoff/laggyrofront.toml plain --corner tt,ss_cold,ss_hot --samples 30``, on
commit 15593e0), against 2, 5 and 4 of 30 before. The nominal plain deck holds at the four corners,
and the seeded benches hold in every sample of the sign-off run. In the failing runs gmin and source
stepping both fail, and five ss_cold runs name a singular matrix at the CMFB pair's gate. Nodesets on
the injection amplifier's nodes at 1.6 V, given in a copy of the plain deck for the diagnosis only,
raised the ss_cold count to 21 of 30, and nodesets on PDB and the two divider tops at VDD gave 12 of
30, so neither hint went into the cells. Not fixed.

Power-up record with the loop
-----------------------------

``make records-powerup`` run again with the input common-mode loop and the power-down switches in
(commit 15593e0 and its successors' cells) left two failed runs. At ss_cold an input is still 1.06 mV
from its final DC at the end of the 10 ms run, where it was within 1 mV from 3.37 ms before the loop,
because the settle release's step decays at the loop's lower crossing near 20 Hz. The tt run with the
signals stopped with "timestep too small" at PDB 5 us into the supply ramp. On a copy of that deck cut
to 200 us, the run went through with a 2u/1u inverter PMOS, with a 100 fF cap_cmim from PDB to VDD,
and with an 8u/0.5u PMOS, so the stop depends on small changes around that node as the planted start-up
fault's did, and its cause was not found. Neither run is mended, and the record shows both reasons.

Crossing ff_wcs_cold lost its plain operating point
---------------------------------------------------

``make crossings`` run again with the input common-mode loop and the power-down switches in met every
row at eleven of its twelve crossings. At ff with wcs passives, 3.6 V and -40 C the op, dmloop and
cmloop benches, which start from a plain ``op``, fell back to a transient operating point, so the
headroom, pm_dm and pm_cm rows have no value there. The seeded benches at the same crossing (startup,
gain, noise) met their rows, and so did the same corner at 3.0 V. Before the loop all twelve were met.
This is the fragility of the plain deck with mismatch (entry above) at a corner without mismatch. Not
mended. The open list names it.

