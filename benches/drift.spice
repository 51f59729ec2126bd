laggyrofront charge gain drift over temperature
.include spice/ota.spice
.include spice/chargeamp.spice
.include spice/laggyrofront.spice
.include benches/sensor.spice

vdd vdd 0 dc {vdd} pwl(0 {flat*vdd} 10u {vdd})
vdrive drive 0 dc 0 ac 0
xdut vdd 0 sp sn outp outn 0 laggyrofront
xsensor sp sn drive sensor qcor=20f qquad=100f
clp outp 0 2p
cln outn 0 2p

* seeded, because a plain op at -40 and 80 C falls back to a transient one for this deck at tt
.include benches/seed.spice
.include benches/seedrun.spice

.control
* the charge source is ideal, so |vd| is the gain at each temperature
option temp=27
op
let vres = v(vdd)-v(xdut.xamp.xref.ra)
let settle = v(xdut.xamp.settle)
print sp sn outp outn vres settle > state.txt
ac lin 1 31830.99 31830.99
let g_room = mag(v(outp)-v(outn))
* the ac analysis solved its own operating point; solved again from there, it must be the
* intended state, which measure.state checks
op
let vres = v(vdd)-v(xdut.xamp.xref.ra)
let settle = v(xdut.xamp.settle)
print sp sn outp outn vres settle > state_room.txt
* a power-up of its own at -40 C seeds the operating point there
alterparam flat = 0
reset
option temp=-40
.include benches/seedsteps.spice
option temp=-40
ac lin 1 31830.99 31830.99
let g_cold = mag(v(outp)-v(outn))
* the ac analysis at -40 C solved its own operating point; solved again from there, it must be the
* intended state, which measure.state checks
op
let vres = v(vdd)-v(xdut.xamp.xref.ra)
let settle = v(xdut.xamp.settle)
print sp sn outp outn vres settle > state_cold.txt
* a power-up of its own at 80 C seeds the operating point there
alterparam flat = 0
reset
option temp=80
.include benches/seedsteps.spice
option temp=80
ac lin 1 31830.99 31830.99
let g_hot = mag(v(outp)-v(outn))
* the ac analysis at 80 C solved its own operating point; solved again from there, it must be the
* intended state, which measure.state checks
op
let vres = v(vdd)-v(xdut.xamp.xref.ra)
let settle = v(xdut.xamp.settle)
print sp sn outp outn vres settle > state_hot.txt
let ppm_per_c = 1e6*abs(ac3.g_hot-ac2.g_cold)/(ac1.g_room*120)
print ppm_per_c
.endc
.end
