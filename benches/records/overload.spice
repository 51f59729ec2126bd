laggyrofront recovery from a burst of twice the output range
.include spice/ota.spice
.include spice/chargeamp.spice
.include spice/laggyrofront.spice
.include benches/records/sensor.spice

* qrange is the corner's output range in charge, which each corner of signoff/records/overload.toml
* sets. The burst adds to the Coriolis charge, antiphase and in phase with it, so that the two
* together carry twice qrange for burst_periods. Times are in carrier periods.
* At a maximum step of 0.75 us the tt run stopped with "timestep too small" at the reference during
* the burst, so the step stays at 0.25 us.
.param carrier=31830.988618
.param qrange=0 qcor=20f qquad=100f
.param burst_start=20 burst_periods=5 after=150 maxstep=0.25u
.param qburst={2*qrange-qcor}
.csparam carrier=carrier qrange=qrange burst_start=burst_start burst_periods=burst_periods after=after
.csparam maxstep=maxstep

vdd vdd 0 dc {vdd} pwl(0 {flat*vdd} 10u {vdd})
vdrive drive 0 dc 0 sin(0 2 {carrier})
xdut vdd 0 sp sn outp outn 0 laggyrofront
xsensor sp sn drive sensor_records qcor={qcor} qquad={qquad} qburst={qburst}
+ burst_start={burst_start} burst_periods={burst_periods} freq={carrier}
clp outp 0 2p
cln outn 0 2p

* replica sensor into 0 v shorts: the short-circuit charge
xreplica rp rn drive sensor_records qcor={qcor} qquad={qquad} qburst={qburst}
+ burst_start={burst_start} burst_periods={burst_periods} freq={carrier}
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

let carrier_hz = carrier
let range_fc = qrange*1e15
let burst_period = burst_start
let burst_length = burst_periods
print carrier_hz range_fc burst_period burst_length > timing.txt
let stop = (burst_start + burst_periods + after)/carrier

save outp outn sp sn vdd xdut.xamp.xref.ra xdut.xamp.settle vshortp#branch vshortn#branch
+ xdut.xamp.tail xdut.xamp.xota.dp xdut.xamp.xota.dn
tran 0.1u $&stop 0 $&maxstep
let idm = i(vshortp)-i(vshortn)
let vres = v(vdd)-v(xdut.xamp.xref.ra)
let settle = v(xdut.xamp.settle)
let tail = v(xdut.xamp.tail)
let dp = v(xdut.xamp.xota.dp)
let dn = v(xdut.xamp.xota.dn)
wrdata overload.txt outp outn sp sn idm vres settle tail dp dn
.endc
.end
