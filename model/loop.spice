.include spice/ota.spice
.include spice/chargeamp.spice
.include benches/sensor.spice

* the top's wiring with tian probes at both ota outputs
.subckt opened VDD VSS SP SN OUTP OUTN VOP VON
XAMP VDD VSS SP SN OUTP OUTN SP SN VOP VON IREF IREF INJ INJ VSS chargeamp
.ends opened

vdd vdd 0 dc {vdd} pwl(0 {flat*vdd} 10u {vdd})
vdrive drive 0 dc 0
xdut vdd 0 sp sn outp outn op on opened
xsensor sp sn drive sensor qcor=0 qquad=0
clp outp 0 2p
cln outn 0 2p

vtp outp op dc 0 ac 0
vtn outn on dc 0 ac 0
itp 0 outp dc 0 ac 0
itn 0 outn dc 0 ac 0

.include benches/seed.spice
.include benches/seedrun.spice

.control
set wr_singlescale
set wr_vecnames
op
let vres = v(vdd)-v(xdut.xamp.xref.ra)
let settle = v(xdut.xamp.settle)
print sp sn outp outn vres settle > state.txt

* voltage injection, antiphase
alter @vtp[acmag] = 1
alter @vtn[acmag] = -1
ac @SWEEP@
let vx1 = (v(outp)-v(outn))/2
let vo1 = (v(op)-v(on))/2
let it1 = (i(vtp)-i(vtn))/2
op
let vres = v(vdd)-v(xdut.xamp.xref.ra)
let settle = v(xdut.xamp.settle)
print sp sn outp outn vres settle > state_ac1.txt

* current injection, antiphase
alter @vtp[acmag] = 0
alter @vtn[acmag] = 0
alter @itp[acmag] = 1
alter @itn[acmag] = -1
ac @SWEEP@
let vx2 = (v(outp)-v(outn))/2
let vo2 = (v(op)-v(on))/2
let it2 = (i(vtp)-i(vtn))/2
let vx1 = ac1.vx1
let vo1 = ac1.vo1
let it1 = ac1.it1
wrdata loop.txt vx1 vo1 it1 vx2 vo2 it2
op
let vres = v(vdd)-v(xdut.xamp.xref.ra)
let settle = v(xdut.xamp.settle)
print sp sn outp outn vres settle > state_ac2.txt
.endc
.end
