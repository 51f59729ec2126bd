laggyrofront start-up from a supply ramp
.include spice/ota.spice
.include spice/chargeamp.spice
.include benches/sensor.spice

* the top's wiring with a 0 v probe in the reference current
.subckt opened VDD VSS SP SN OUTP OUTN IREFO IREFI
XAMP VDD VSS SP SN OUTP OUTN SP SN OUTP OUTN IREFO IREFI INJ INJ VSS chargeamp
.ends opened

vdd vdd 0 dc {vdd} pwl(0 {flat*vdd} 10u {vdd})
vdrive drive 0 dc 0
xdut vdd 0 sp sn outp outn irefo irefi opened
viref irefo irefi 0
xsensor sp sn drive sensor qcor=0 qquad=0
clp outp 0 2p
cln outn 0 2p

* the power-up transient that seeds the operating point is this bench's start-up run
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

* the power-up run from the seeding transient
setplot $seedplot
let vres = v(vdd)-v(xdut.xamp.xref.ra)
let iref = i(viref)
let vcm = (v(outp)+v(outn))/2
let vd = v(outp)-v(outn)
let settle = v(xdut.xamp.settle)
wrdata startup.txt vres iref vcm vdd vd sp sn settle
.endc
.end
