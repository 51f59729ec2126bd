laggyrofront supply tone sidebands under the full sensor signal
.include spice/ota.spice
.include spice/chargeamp.spice
.include spice/laggyrofront.spice
.include benches/sensor.spice

* carrier at 2e5 rad/s
.param carrier=31830.988618 tone=10m tone_freq=100

* the tone rides on the supply, off while the seeding run powers up
vsupply supply 0 dc {vdd} pwl(0 {flat*vdd} 10u {vdd})
vtone vdd supply dc 0 sin(0 {flat*tone} {tone_freq})
vdrive drive 0 dc 0 sin(0 2 {carrier})
xdut vdd 0 sp sn outp outn 0 laggyrofront
xsensor sp sn drive sensor qcor=20f qquad=100f freq={carrier}
clp outp 0 2p
cln outn 0 2p

.include benches/seed.spice
.include benches/seedrun.spice

.control
set wr_singlescale
set wr_vecnames
op
let vres = v(vdd)-v(xdut.xamp.xref.ra)
let settle = v(xdut.xamp.settle)
print sp sn outp outn vres settle > state.txt

save outp outn vdd
tran 0.5u 50m 0 0.5u
let vd = v(outp)-v(outn)
let supply = v(vdd)
wrdata sideband.txt vd supply
.endc
.end
