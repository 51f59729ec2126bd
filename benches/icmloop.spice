laggyrofront input common-mode loop gain
.include spice/ota.spice
.include spice/chargeamp.spice
.include benches/sensor.spice

* the top's wiring with a tian probe between the injection amplifier and its capacitor pair
.subckt opened VDD VSS SP SN OUTP OUTN INJO INJI
XAMP VDD VSS SP SN OUTP OUTN SP SN OUTP OUTN IREF IREF INJO INJI VSS chargeamp
.ends opened

vdd vdd 0 dc {vdd}
vdrive drive 0 dc 0
xdut vdd 0 sp sn outp outn injo inji opened
xsensor sp sn drive sensor qcor=0 qquad=0
clp outp 0 2p
cln outn 0 2p

vtp inji injo dc 0 ac 0
itp 0 inji dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
op
let vres = v(vdd)-v(xdut.xamp.xref.ra)
let settle = v(xdut.xamp.settle)
print sp sn outp outn vres settle > state.txt

* voltage injection; the sweep starts low enough to find the loop's lower crossing, below the
* high-pass of its sense
alter @vtp[acmag] = 1
ac dec 20 1 1g
let vx1 = v(inji)
let vo1 = v(injo)
let it1 = i(vtp)

* the first ac analysis solved its own operating point; solved again from there, it must be the
* intended state, which measure.state checks
op
let vres = v(vdd)-v(xdut.xamp.xref.ra)
let settle = v(xdut.xamp.settle)
print sp sn outp outn vres settle > state_ac1.txt

* current injection
alter @vtp[acmag] = 0
alter @itp[acmag] = 1
ac dec 20 1 1g
let vx2 = v(inji)
let vo2 = v(injo)
let it2 = i(vtp)

let vx1 = ac1.vx1
let vo1 = ac1.vo1
let it1 = ac1.it1
wrdata loop.txt vx1 vo1 it1 vx2 vo2 it2

* the second ac analysis solved its own operating point; solved again from there, it must be the
* intended state, which measure.state checks
op
let vres = v(vdd)-v(xdut.xamp.xref.ra)
let settle = v(xdut.xamp.settle)
print sp sn outp outn vres settle > state_ac2.txt
.endc
.end
