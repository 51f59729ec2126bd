* recovery from a burst of 5 pC a side at the carrier, shared by overload and overload_cm, which set
* burst_sign; times are in carrier periods, and the burst adds to the nominal signals

.include spice/ota.spice
.include spice/chargeamp.spice
.include spice/laggyrofront.spice
.include benches/records/sensor.spice

.param carrier=31830.988618
.param qburst=5p qcor=20f qquad=100f
* the motional branches ring down in about 170 us, so the reference periods start after 250 us
.param burst_start=16 burst_periods=32 after=80 maxstep=0.25u
.csparam carrier=carrier qburst=qburst burst_start=burst_start burst_periods=burst_periods after=after
.csparam maxstep=maxstep burst_sign=burst_sign

vdd vdd 0 dc {vdd}
vdrive drive 0 dc 0 sin(0 2 {carrier})
xdut vdd 0 sp sn outp outn laggyrofront
xsensor sp sn drive sensor_records qcor={qcor} qquad={qquad} qburst={qburst}
+ burst_start={burst_start} burst_periods={burst_periods} burst_sign={burst_sign} freq={carrier}
clp outp 0 2p
cln outn 0 2p

* replica sensor into 0 v shorts: the short-circuit charge
xreplica rp rn drive sensor_records qcor={qcor} qquad={qquad} qburst={qburst}
+ burst_start={burst_start} burst_periods={burst_periods} burst_sign={burst_sign} freq={carrier}
vshortp rp 0 0
vshortn rn 0 0

.control
set wr_singlescale
set wr_vecnames
op
let vres = v(vdd)-v(xdut.xamp.xref.ra)
let settle = v(xdut.xamp.settle)
print sp sn outp outn vres settle > state.txt

let carrier_hz = carrier
let burst_fc = qburst*1e15
let burst_period = burst_start
let burst_length = burst_periods
let burst_sign = burst_sign
print carrier_hz burst_fc burst_period burst_length burst_sign > timing.txt
let stop = (burst_start + burst_periods + after)/carrier

save outp outn sp sn vdd xdut.xamp.xref.ra xdut.xamp.settle xdut.xamp.run vshortp#branch vshortn#branch
+ xdut.xamp.tail xdut.xamp.xota.dp xdut.xamp.xota.dn
* gear integration, which the kit's mos models tolerate better than the trapezoidal rule at the
* hard edges of an overload
option method=gear
tran 0.1u $&stop 0 $&maxstep
let idm = i(vshortp)-i(vshortn)
let icm = (i(vshortp)+i(vshortn))/2
let vres = v(vdd)-v(xdut.xamp.xref.ra)
let settle = v(xdut.xamp.settle)
let run = v(xdut.xamp.run)
let tail = v(xdut.xamp.tail)
let dp = v(xdut.xamp.xota.dp)
let dn = v(xdut.xamp.xota.dn)
wrdata overload.txt outp outn sp sn idm icm vres settle run tail dp dn vdd
.endc
