laggyrofront differential output after a power-up with the sensor's signals present
.include spice/ota.spice
.include spice/chargeamp.spice
.include spice/laggyrofront.spice
.include benches/sensor.spice

.param carrier=31830.988618
.csparam carrier=carrier

vdd vdd 0 dc {vdd} pwl(0 {flat*vdd} 10u {vdd})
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
let carrier_hz = carrier
print carrier_hz > timing.txt

* a power-up of its own with the nominal charges, at the seeding run's integration settings as in
* the powerup deck
alterparam flat = 0
reset
option method=gear reltol=1e-5
save outp outn vdd xdut.xamp.settle
tran 1u 4m 0 1u uic
let settle = v(xdut.xamp.settle)
wrdata powerup.txt vdd settle outp outn
.endc
.end
