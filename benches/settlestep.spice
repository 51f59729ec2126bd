laggyrofront loops in the settle mode, from a supply step
.include spice/ota.spice
.include spice/chargeamp.spice
.include spice/laggyrofront.spice
.include benches/sensor.spice

* the supply ramps up in 10 us and steps up by 30 mV at 0.3 ms, inside the settle window at every
* corner (the earliest release is 0.44 ms, at ff_hot), so the output common mode steps with its
* reference of 0.45 vdd
.param tstep=0.3m
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd} {tstep} {vdd} {tstep+20n} {vdd+0.03})
vdrive drive 0 dc 0
xdut vdd 0 sp sn outp outn 0 laggyrofront
xsensor sp sn drive sensor qcor=0 qquad=0
clp outp 0 2p
cln outn 0 2p

.control
set wr_singlescale
set wr_vecnames
* as the power-up seed runs it, where the defaults stopped some power-ups with "timestep too small";
* at tt the defaults read 2.83 % for the output common mode against 2.92 %, and the same 1.10 % for
* the inputs
option method=gear reltol=1e-5
tran 0.1u 0.4m 0 0.1u uic
let vcm = (v(outp)+v(outn))/2
let vicm = (v(sp)+v(sn))/2
let vd = v(outp)-v(outn)
let vres = v(vdd)-v(xdut.xamp.xref.ra)
let settle = v(xdut.xamp.settle)
let inj = v(xdut.inj)
wrdata settlestep.txt vdd vcm vicm vd inj vres settle
.endc
.end
