laggyrofront input dc settling after power-up
.include spice/ota.spice
.include spice/chargeamp.spice
.include spice/laggyrofront.spice
.include benches/sensor.spice

vdd vdd 0 dc {vdd} pwl(0 {flat*vdd} 10u {vdd})
vdrive drive 0 dc 0
xdut vdd 0 sp sn outp outn 0 laggyrofront
xsensor sp sn drive sensor qcor=0 qquad=0
clp outp 0 2p
cln outn 0 2p

.include benches/seed.spice
.include benches/seedrun.spice

.control
set wr_singlescale
set wr_vecnames

* final dc, the operating point itself
op
let vres = v(vdd)-v(xdut.xamp.xref.ra)
let settle = v(xdut.xamp.settle)
print sp sn outp outn vres settle > state.txt

* a power-up of its own, long enough to follow the inputs well past the release; it runs with the
* seeding run's integration settings, because those carry the ramp through the reference's start
alterparam flat = 0
reset
option method=gear reltol=1e-5
save sp sn outp outn vdd xdut.xamp.settle
tran 1u 10m 0 1u uic
let settle = v(xdut.xamp.settle)
wrdata powerup.txt vdd settle sp sn outp outn
.endc
.end
