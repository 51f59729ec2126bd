laggyrofront power-down and wake-up
.include spice/ota.spice
.include spice/chargeamp.spice
.include spice/laggyrofront.spice
.include benches/sensor.spice

* The settle timer releases by 1.5 ms at every corner, so pd rises at 2 ms. The run ends 3.1 ms after
* pd falls, so the wake-up's own release, 0.5 to 1.5 ms after the fall, lies well inside it.
.param freq=31.830989k tpd=2m tdown=0.5m edge=100n

vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vdrive drive 0 dc 0 sin(0 2 {freq})
* pd at vdd levels with real edges, through the 1 kohm of a driver and its wire
vpd pdsrc 0 dc 0 pwl(0 0 {tpd} 0 {tpd+edge} {vdd} {tpd+tdown} {vdd} {tpd+tdown+edge} 0)
rpd pdsrc pd 1k
xdut vdd 0 sp sn outp outn pd laggyrofront
xsensor sp sn drive sensor
clp outp 0 2p
cln outn 0 2p

.control
set wr_singlescale
set wr_vecnames

* final dc, solved as in a user's plain deck with pd low
op
let vres = v(vdd)-v(xdut.xamp.xref.ra)
let settle = v(xdut.xamp.settle)
print sp sn outp outn vres settle > state.txt

* power-up, power-down and wake-up in one run from 0 v
* method=gear integrates by backward differences, which damp the stiff steps where the reference and
* the switches turn, and reltol=1e-5 sets each step's relative error a hundred times below the default,
* as in the seeding power-ups. At the default trapezoidal rule and reltol the run stopped with
* "timestep too small" at an edge of pd at tt and ff_hot.
option method=gear reltol=1e-5
save vdd vdd#branch pd sp sn outp outn xdut.xamp.xref.ra xdut.xamp.settle
tran 0.5u 5.6m 0 0.5u uic
let vres = v(vdd)-v(xdut.xamp.xref.ra)
let vcm = (v(outp)+v(outn))/2
let idd = -i(vdd)
let settle = v(xdut.xamp.settle)
wrdata powerdown.txt vdd idd pd vres vcm sp sn settle
.endc
.end
