laggyrofront whole circuit in transient
.include spice/ota.spice
.include spice/chargeamp.spice
.include spice/laggyrofront.spice
.include benches/sensor.spice

vdd vdd 0 dc {vdd}
vdrive drive 0 dc 0 sin(0 2 31830.99)
xdut vdd 0 sp sn outp outn 0 laggyrofront
xsensor sp sn drive sensor qcor=20f qquad=100f
clp outp 0 2p
cln outn 0 2p

* replica sensor into 0 v shorts: the short-circuit charge
xreplica rp rn drive sensor qcor=20f qquad=100f
vshortp rp 0 0
vshortn rn 0 0

* spare array: c_fb at this corner, from the current through the output plates, so that the
* electrodes' own capacitance to vss is not counted as feedback
xspare cap hold cap hold 0 cfb_array
vcap cap 0 dc 0 sin(0 1 31830.99)
vhold hold 0 dc 0

.control
set wr_singlescale
set wr_vecnames
op
let vres = v(vdd)-v(xdut.xamp.xref.ra)
let settle = v(xdut.xamp.settle)
print sp sn outp outn vres settle > state.txt

save outp outn sp sn cap vdd vdd#branch vshortp#branch vshortn#branch vcap#branch vhold#branch
+ @n.xdut.xamp.xrfbp.xma.nsg13_hv_pmos[ids] @n.xdut.xamp.xrfbn.xma.nsg13_hv_pmos[ids]
+ @n.xdut.xamp.xrfbp.xma.nsg13_hv_pmos[sdint] @n.xdut.xamp.xrfbn.xma.nsg13_hv_pmos[sdint]
* the motional branches settle with 2L/R0 = 33 us, so the last four periods start after 8 time constants
tran 0.1u 400u 0 0.2u
let vd = v(outp)-v(outn)
let idm = i(vshortp)-i(vshortn)
let vcfb = v(cap)
let icfb = i(vhold)/2
let idd = -i(vdd)
* psp reports ids in its own drain-source orientation, and sdint is -1 where it swapped them
let ifbp = @n.xdut.xamp.xrfbp.xma.nsg13_hv_pmos[ids]*@n.xdut.xamp.xrfbp.xma.nsg13_hv_pmos[sdint]
let ifbn = @n.xdut.xamp.xrfbn.xma.nsg13_hv_pmos[ids]*@n.xdut.xamp.xrfbn.xma.nsg13_hv_pmos[sdint]
let vabp = v(outp)-v(sp)
let vabn = v(outn)-v(sn)
wrdata tran.txt vd idm vcfb icfb vdd idd ifbp ifbn vabp vabn
.endc
.end
