.subckt sensor SP SN DRIVE qcor=20f qquad=100f cor_sign=-1 quad_sign=-1 noisy=1 freq=31.830989k c0p=1p c0n=1p

* The bench drives DRIVE with sin(0 2 {freq}), or ac 2 at 0 degrees. Charges are short-circuit
* charges against the drive: feedthrough +C_ft*V on both electrodes, Coriolis in phase on SP and
* quadrature 90 degrees behind on SP, with SN set by the signs (-1 antiphase). At 2e5 rad/s the
* motional branch is R0 alone, so a source V gives V/(w*R0) of charge 90 degrees behind it, which is
* why the Coriolis source leads the drive. noisy=0 silences R0 in .noise, and c0p and c0n set the
* electrodes' static capacitance.

.param rmotion=1.5meg
.param vcor={qcor*2e5*rmotion}
.param vquad={qquad*2e5*rmotion}

* SP electrode
C0P SP 0 {c0p}
CFTP SP DRIVE 100f
R0P SP P1 {rmotion} noisy={noisy}
LMP P1 P2 25
CMP P2 P3 1p
VCORP P3 P4 dc 0 ac {vcor} 90 sin(0 {vcor} {freq} 0 0 90)
VQUADP P4 0 dc 0 ac {vquad} 0 sin(0 {vquad} {freq} 0 0 0)

* SN electrode
C0N SN 0 {c0n}
CFTN SN DRIVE 100f
R0N SN N1 {rmotion} noisy={noisy}
LMN N1 N2 25
CMN N2 N3 1p
VCORN N3 N4 dc 0 ac {cor_sign*vcor} 90 sin(0 {cor_sign*vcor} {freq} 0 0 90)
VQUADN N4 0 dc 0 ac {quad_sign*vquad} 0 sin(0 {quad_sign*vquad} {freq} 0 0 0)

.ends sensor
