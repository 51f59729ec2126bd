laggyrofront supply ripple to differential output
.include spice/ota.spice
.include spice/chargeamp.spice
.include spice/laggyrofront.spice
.include benches/sensor.spice

vdd vdd 0 dc {vdd} ac 1 pwl(0 {flat*vdd} 10u {vdd})
vdrive drive 0 dc 0
xdut vdd 0 sp sn outp outn 0 laggyrofront
xsensor sp sn drive sensor qcor=0 qquad=0
clp outp 0 2p
cln outn 0 2p

* seeded: the row takes 30 mismatch samples, and a plain op falls back in 2 of 30 at tt
.include benches/seed.spice
.include benches/seedrun.spice

.control
op
let vres = v(vdd)-v(xdut.xamp.xref.ra)
let settle = v(xdut.xamp.settle)
print sp sn outp outn vres settle > state.txt
ac lin 1 31830.99 31830.99
let dvout_mv_per_v = 1000*mag(v(outp)-v(outn))
print dvout_mv_per_v

* the ac analysis solved its own operating point; solved again from there, it must be the
* intended state, which measure.state checks
op
let vres = v(vdd)-v(xdut.xamp.xref.ra)
let settle = v(xdut.xamp.settle)
print sp sn outp outn vres settle > state_ac.txt
.endc
.end
