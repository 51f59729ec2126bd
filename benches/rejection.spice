* the cmrr bench, shared by the benches that differ from it in sn's static capacitance only; the
* including deck sets c0n and prints the rejection that this leaves in ac2 as rejection_db
.include spice/ota.spice
.include spice/chargeamp.spice
.include spice/laggyrofront.spice
.include benches/sensor.spice

vdd vdd 0 dc {vdd} pwl(0 {flat*vdd} 10u {vdd})
vdrive drive 0 dc 0 ac 0
xdut vdd 0 sp sn outp outn 0 laggyrofront
xsensor sp sn drive sensor qcor=20f qquad=0 c0p=1p c0n={c0n}
clp outp 0 2p
cln outn 0 2p

* seeded: both rows take 30 mismatch samples, and a plain op falls back in 2 of 30 at tt
.include benches/seed.spice
.include benches/seedrun.spice

.control
* 20 fC antiphase a side gives q_dm = 40 fC
op
let vres = v(vdd)-v(xdut.xamp.xref.ra)
let settle = v(xdut.xamp.settle)
print sp sn outp outn vres settle > state.txt
ac lin 1 31830.99 31830.99
let vd_dm = v(outp)-v(outn)

* the first ac analysis solved its own operating point; solved again from there, it must be the
* intended state, which measure.state checks
op
let vres = v(vdd)-v(xdut.xamp.xref.ra)
let settle = v(xdut.xamp.settle)
print sp sn outp outn vres settle > state_ac1.txt

* 0.4 V on the 100 fF feedthrough adds q_cm = 40 fC, taken out by superposition
alter @vdrive[acmag] = 0.4
ac lin 1 31830.99 31830.99
let vd_cm = v(outp)-v(outn)-ac1.vd_dm
let rejection_db = 20*log10(mag(ac1.vd_dm)/mag(ac2.vd_cm))

* the second ac analysis solved its own operating point; solved again from there, it must be the
* intended state, which measure.state checks
op
let vres = v(vdd)-v(xdut.xamp.xref.ra)
let settle = v(xdut.xamp.settle)
print sp sn outp outn vres settle > state_ac2.txt
.endc
