laggyrofront input-referred noise
.include spice/ota.spice
.include spice/chargeamp.spice
.include benches/sensor.spice

* the top's wiring with a 0 v probe in series with the ota's vin
.subckt opened VDD VSS SP SN OUTP OUTN VIN
XAMP VDD VSS SP SN OUTP OUTN VIN SN OUTP OUTN IREF IREF INJ INJ VSS chargeamp
.ends opened

vdd vdd 0 dc {vdd} pwl(0 {flat*vdd} 10u {vdd})
vdrive drive 0 dc 0
xdut vdd 0 sp sn outp outn vin opened
vprobe vin sp dc 0 ac 1
xsensor sp sn drive sensor qcor=0 qquad=0 noisy=0
clp outp 0 2p
cln outn 0 2p

* seeded, because a plain op falls back to a transient one for this deck at tt
.include benches/seed.spice
.include benches/seedrun.spice

.control
op
let vres = v(vdd)-v(xdut.xamp.xref.ra)
let settle = v(xdut.xamp.settle)
print sp sn outp outn vres settle > state.txt
noise v(outp,outn) vprobe lin 1 31830.99 31830.99
let en_nv = 1e9*inoise_spectrum
print en_nv

* the noise analysis solved its own operating point; solved again from there, it must be the
* intended state, which measure.state checks
op
let vres = v(vdd)-v(xdut.xamp.xref.ra)
let settle = v(xdut.xamp.settle)
print sp sn outp outn vres settle > state_ac.txt
.endc
.end
