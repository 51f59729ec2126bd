.include spice/ota.spice
.include spice/chargeamp.spice
.include spice/laggyrofront.spice
.include benches/sensor.spice

vdd vdd 0 dc {vdd} pwl(0 {flat*vdd} 10u {vdd})
vdrive drive 0 dc 0
xdut vdd 0 sp sn outp outn 0 laggyrofront
xsensor sp sn drive sensor qcor=0 qquad=0 noisy=1
clp outp 0 2p
cln outn 0 2p

* test charge: a current from sn into sp, whose differential charge is 2 i/(j w)
itest sn sp dc 0 ac 1

* spare array: c_fb at this corner, from the current through the output plates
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
wrnodev nodes.txt

* sensor and amplifier
noise v(outp,outn) itest @SWEEP@
setplot noise1
let total = inoise_spectrum
op
let vres = v(vdd)-v(xdut.xamp.xref.ra)
let settle = v(xdut.xamp.settle)
print sp sn outp outn vres settle > state_noise1.txt

* amplifier alone, the motional resistances silent
alter @r.xsensor.r0p[noisy] = 0
alter @r.xsensor.r0n[noisy] = 0
noise v(outp,outn) itest @SWEEP@
setplot noise3
let amplifier = inoise_spectrum
let total = noise1.total
wrdata noise.txt total amplifier
op
let vres = v(vdd)-v(xdut.xamp.xref.ra)
let settle = v(xdut.xamp.settle)
print sp sn outp outn vres settle > state_noise2.txt

* charge gain
ac @SWEEP@
let omega = 2*pi*frequency
let vd = v(outp)-v(outn)
let qdm = 2/j(omega)
let cfb = i(vhold)/(2*j(omega))
wrdata gain.txt vd qdm cfb
op
let vres = v(vdd)-v(xdut.xamp.xref.ra)
let settle = v(xdut.xamp.settle)
print sp sn outp outn vres settle > state_ac.txt
.endc
.end
