Design failures
===============

Each entry is a failure met while building the first whole circuit, with its cause and the fix. All
figures come from the schematic (no layout is extracted yet) and from ``signoff sim`` or ``signoff run``
on ``signoff/laggyrofront.toml``.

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
changes nothing at 31.8 kHz. Both stay in the benches until the pseudo-resistor is biased so that
its resistance is bounded at every corner.

Input stall after power-up
--------------------------

A transient from a supply ramp leaves each input 0.4 to 0.7 V below its output for milliseconds, and
it closes only slowly after that, because the pseudo-resistor is a teraohm device between its
start-up junctions' knee and zero. The output common mode and the reference settle in about 10 us
regardless, and the PMOS input pair keeps working at the lower input level. Not fixed: the
charge gain is wrong while the stall lasts, and a bias-controlled pseudo-resistor is the remedy.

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
