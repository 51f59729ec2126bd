laggyrofront operating point of every transistor
.include spice/ota.spice
.include spice/chargeamp.spice
.include spice/laggyrofront.spice
.include benches/sensor.spice

vdd vdd 0 dc {vdd}
vdrive drive 0 dc 0
xdut vdd 0 sp sn outp outn 0 laggyrofront
xsensor sp sn drive sensor qcor=20f qquad=0
clp outp 0 2p
cln outn 0 2p

.control
op
let vres = v(vdd)-v(xdut.xamp.xref.ra)
let settle = v(xdut.xamp.settle)
print sp sn outp outn vres settle > state.txt

* psp reports vds, vgs and vdss times ctype (-1 for pmos), and sdint is -1 where it swapped drain
* and source, so the signed drain-source voltage is sdint*vds. The names need --schematic.
* A failed let keeps the last device's value, so every quantity is unset first and a device that
* is not found leaves a short line, which the post rejects.
echo device ctype sdint vds vdss vgs vth ids gm > op.txt

* pmos
foreach device xota.xmt xota.xmtc xota.xmps1 xota.xmcp1 xota.xmps2 xota.xmcp2 xbias.xmp2 xbias.xmp2c xbias.xmp3 xbias.xmp4 xbias.xmp4c xbias.xmp5 xbias.xmp5c xcmfb.xmt xcmfb.xmtc xcmfb.xma xcmfb.xmb xref.xmp1 xref.xmp2 xref.xmp1c xref.xmp2c xref.xmp3 xref.xmp3c xref.xms3 xicm.xmt xicm.xma xicm.xmb xicm.xmpa xicm.xmpb xbias.xmpdp xbias.xmpdc xcmfb.xmpdr xref.xmpda xref.xmpds
  unlet ctype sdint vds vdss vgs vth ids gm
  let ctype = @n.xdut.xamp.{$device}.nsg13_hv_pmos[ctype]
  let sdint = @n.xdut.xamp.{$device}.nsg13_hv_pmos[sdint]
  let vds = @n.xdut.xamp.{$device}.nsg13_hv_pmos[vds]
  let vdss = @n.xdut.xamp.{$device}.nsg13_hv_pmos[vdss]
  let vgs = @n.xdut.xamp.{$device}.nsg13_hv_pmos[vgs]
  let vth = @n.xdut.xamp.{$device}.nsg13_hv_pmos[vth]
  let ids = @n.xdut.xamp.{$device}.nsg13_hv_pmos[ids]
  let gm = @n.xdut.xamp.{$device}.nsg13_hv_pmos[gm]
  echo $device $&ctype $&sdint $&vds $&vdss $&vgs $&vth $&ids $&gm >> op.txt
end

* nmos
foreach device xota.xmsn1 xota.xmsn2 xota.xmsp1 xota.xmsp2 xota.xmcn1 xota.xmcn2 xbias.xmn1 xbias.xmn2 xbias.xmn3 xbias.xmn4c xbias.xmn4 xbias.xmn5 xcmfb.xmda xcmfb.xmdb xref.xmn2 xref.xmn2c xref.xmn1 xref.xmn1c xref.xms2 xref.xms1 xicm.xmsa xicm.xmsb xicm.xmca xicm.xmcb xbias.xmpdi xbias.xmpdn xbias.xmpdk xcmfb.xmpdv xcmfb.xmpdp xcmfb.xmpdn xref.xmpdb xref.xmpdu
  unlet ctype sdint vds vdss vgs vth ids gm
  let ctype = @n.xdut.xamp.{$device}.nsg13_hv_nmos[ctype]
  let sdint = @n.xdut.xamp.{$device}.nsg13_hv_nmos[sdint]
  let vds = @n.xdut.xamp.{$device}.nsg13_hv_nmos[vds]
  let vdss = @n.xdut.xamp.{$device}.nsg13_hv_nmos[vdss]
  let vgs = @n.xdut.xamp.{$device}.nsg13_hv_nmos[vgs]
  let vth = @n.xdut.xamp.{$device}.nsg13_hv_nmos[vth]
  let ids = @n.xdut.xamp.{$device}.nsg13_hv_nmos[ids]
  let gm = @n.xdut.xamp.{$device}.nsg13_hv_nmos[gm]
  echo $device $&ctype $&sdint $&vds $&vdss $&vgs $&vth $&ids $&gm >> op.txt
end
.endc
.end
