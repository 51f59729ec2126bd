laggyrofront re-settles at the edge of the output range
.include spice/ota.spice
.include spice/chargeamp.spice
.include spice/laggyrofront.spice
.include benches/sensor.spice

* A deck cannot tell the corners apart, so every corner runs the Coriolis charge of the largest
* 1 % compression point of the four, tt's 1249.89 fC a side (runs/range/values.csv), which drives
* the other corners past their own. The sensor's 2 pA of leakage flows into sp.
* the run starts at the supply ramp, and the settle release comes by 1.4 ms at every corner, so at
* least 2 ms at the full swing follow it
.param carrier=31830.99 qrange=1249.89f periods=112 maxstep=0.75u
.csparam carrier=carrier periods=periods maxstep=maxstep

vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vdrive drive 0 dc 0 sin(0 2 {carrier})
xdut vdd 0 sp sn outp outn laggyrofront
xsensor sp sn drive sensor qcor={qrange} qquad=100f
ileak 0 sp dc 2p
clp outp 0 2p
cln outn 0 2p

.control
set wr_singlescale
set wr_vecnames
op
let vres = v(vdd)-v(xdut.xamp.xref.ra)
let settle = v(xdut.xamp.settle)
print sp sn outp outn vres settle > state.txt

let stop = periods/carrier
save sp sn outp outn vdd xdut.xamp.settle xdut.xamp.tail
* power-up from every node at 0 v, at the overload benches' integration method
option method=gear
tran 0.1u $&stop 0 $&maxstep uic
let settle = v(xdut.xamp.settle)
let tail = v(xdut.xamp.tail)
wrdata settle.txt settle vdd sp sn outp outn tail
.endc
.end
