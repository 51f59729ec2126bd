laggyrofront closed-loop charge gain and feedback pole
.include spice/ota.spice
.include spice/chargeamp.spice
.include spice/laggyrofront.spice
.include benches/sensor.spice

vdd vdd 0 dc {vdd} pwl(0 {flat*vdd} 10u {vdd})
vdrive drive 0 dc 0 ac 0
xdut vdd 0 sp sn outp outn 0 laggyrofront
xsensor sp sn drive sensor qcor=20f qquad=0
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

* seeded: the nominal point is found without it, but the mismatch record runs this deck over 30
* samples at ss_cold and ff_hot, where a plain op loses up to half of them (plain deck, 15 of 30)
.include benches/seed.spice
.include benches/seedrun.spice

.control
set wr_singlescale
set wr_vecnames
op
let vres = v(vdd)-v(xdut.xamp.xref.ra)
let settle = v(xdut.xamp.settle)
print sp sn outp outn vres settle > state.txt
* the corner search needs the high-pass roll-off from 1 uHz up
ac dec 20 1u 10meg
let omega = 2*pi*frequency
let vd = v(outp)-v(outn)
let qdm = (i(vshortp)-i(vshortn))/j(omega)
let cfb = i(vhold)/(2*j(omega))
wrdata gain.txt vd qdm cfb

* the ac analysis solved its own operating point; solved again from there, it must be the
* intended state, which measure.state checks
op
let vres = v(vdd)-v(xdut.xamp.xref.ra)
let settle = v(xdut.xamp.settle)
print sp sn outp outn vres settle > state_ac.txt
.endc
.end
