laggyrofront charge gain under a dc leakage into each electrode
.include spice/ota.spice
.include spice/chargeamp.spice
.include spice/laggyrofront.spice
.include benches/sensor.spice

* leak into sp, and polarity times leak into sn; a positive current flows into the electrode
.param leak=0 polarity=1

vdd vdd 0 dc {vdd} pwl(0 {flat*vdd} 10u {vdd})
vdrive drive 0 dc 0 ac 0
xdut vdd 0 sp sn outp outn 0 laggyrofront
xsensor sp sn drive sensor qcor=20f qquad=0
ileakp 0 sp dc {leak}
ileakn 0 sn dc {polarity*leak}
clp outp 0 2p
cln outn 0 2p

* replica sensor into 0 v shorts: the short-circuit charge
xreplica rp rn drive sensor qcor=20f qquad=0
vshortp rp 0 0
vshortn rn 0 0

* spare array: c_fb at this corner, from the current through the output plates, so that the
* electrodes' own capacitance to vss is not counted as feedback
xspare cap hold cap hold 0 cfb_array
vcap cap 0 dc 0 ac 1
vhold hold 0 dc 0

.include benches/seed.spice
.include benches/seedrun.spice

.control
set wr_singlescale
set wr_vecnames
op
let vres = v(vdd)-v(xdut.xamp.xref.ra)
let settle = v(xdut.xamp.settle)
print sp sn outp outn vres settle > state.txt
ac dec 20 1u 10meg
let omega = 2*pi*frequency
let vd = v(outp)-v(outn)
let qdm = (i(vshortp)-i(vshortn))/j(omega)
let cfb = i(vhold)/(2*j(omega))
wrdata gain.txt vd qdm cfb

* the ac analysis solved its own operating point; solved again from there, it must be the
* same state
op
let vres = v(vdd)-v(xdut.xamp.xref.ra)
let settle = v(xdut.xamp.settle)
print sp sn outp outn vres settle > state_ac.txt

* the seeding power-up, with the leakage on from the start
setplot $seedplot
let settle = v(xdut.xamp.settle)
wrdata powerup.txt settle sp sn outp outn
.endc
.end
