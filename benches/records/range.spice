laggyrofront output range a side, from a staircase of Coriolis charge
.include spice/ota.spice
.include spice/chargeamp.spice
.include spice/laggyrofront.spice
.include benches/records/sensor.spice

* Charge staircase, times in carrier periods. The post measures the last two periods of each level,
* four periods after its step, when the motional branch (2L/R0 = 33 us) has settled. The inputs' dc
* has not settled there above a swing of about 0.8 V, and the post prints how fast it drifts.
.param carrier=31830.988618
* The grid follows the supply, as the range does. In the run of make records-range, every second
* level alone moves range_v by 1.05 mV at tt, 0.42 mV at ss_cold and 0.05 mV or less at ss_hot and
* ff_hot (interp_mv), so the straight line between the 12.5 fC levels adds some tenths of a millivolt
* to a range of about 1 V.
.param qsmall=20f qjump={200f*vdd} qstep=12.5f first=8 dwell=6 levels=61
.csparam carrier=carrier first=first dwell=dwell levels=levels

vdd vdd 0 dc {vdd} pwl(0 {flat*vdd} 10u {vdd})
vdrive drive 0 dc 0 sin(0 2 {carrier})
xdut vdd 0 sp sn outp outn 0 laggyrofront
xsensor sp sn drive sensor_records qcor={qsmall} qquad=0 qjump={qjump} qstep={qstep}
+ first={first} dwell={dwell} freq={carrier}
clp outp 0 2p
cln outn 0 2p

* replica sensor into 0 v shorts: the short-circuit charge
xreplica rp rn drive sensor_records qcor={qsmall} qquad=0 qjump={qjump} qstep={qstep}
+ first={first} dwell={dwell} freq={carrier}
vshortp rp 0 0
vshortn rn 0 0

.include benches/seed.spice
.include benches/seedrun.spice

.control
set wr_singlescale
set wr_vecnames
op
let vres = v(vdd)-v(xdut.xamp.xref.ra)
let settle = v(xdut.xamp.settle)
print sp sn outp outn vres settle > state.txt

* each level ends three quarters of a period past a whole one, where the next step starts
let carrier_hz = carrier
let jump_period = first
let step_periods = dwell
let level_count = levels
let lead = 0.75
print carrier_hz jump_period step_periods level_count lead > grid.txt
let stop = (first + levels*dwell + lead)/carrier

save outp outn sp sn vshortp#branch vshortn#branch
tran 0.1u $&stop 0 0.2u
let idm = i(vshortp)-i(vshortn)
wrdata range.txt outp outn sp sn idm
.endc
.end
