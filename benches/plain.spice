laggyrofront in a user's plain deck
.include spice/ota.spice
.include spice/chargeamp.spice
.include spice/laggyrofront.spice
.include benches/sensor.spice

vdd vdd 0 dc {vdd}
vdrive drive 0 dc 0 ac 0
xdut vdd 0 sp sn outp outn 0 laggyrofront
xsensor sp sn drive sensor qcor=20f qquad=0
clp outp 0 2p
cln outn 0 2p

* replica sensor into 0 v shorts: the short-circuit charge
xreplica rp rn drive sensor qcor=20f qquad=0
vshortp rp 0 0
vshortn rn 0 0

* spare array for c_fb at this corner
xspare cap hold cap hold 0 cfb_array
vcap cap 0 dc 0 ac 1
vhold hold 0 dc 0

.control
op
let vres = v(vdd)-v(xdut.xamp.xref.ra)
let settle = v(xdut.xamp.settle)
print sp sn outp outn vres settle > state.txt

ac lin 1 31830.99 31830.99
let omega = 2*pi*frequency
let qdm = (i(vshortp)-i(vshortn))/j(omega)
let cfb = i(vhold)/(2*j(omega))
let plain_err_pct = 100*abs(mag(v(outp)-v(outn))*mag(cfb)/mag(qdm)-1)
print plain_err_pct

* the point that the ac analysis solved for itself, solved again
op
let vres = v(vdd)-v(xdut.xamp.xref.ra)
let settle = v(xdut.xamp.settle)
print sp sn outp outn vres settle > state_ac.txt
.endc
.end
