.include benches/sensor.spice

* both pseudo-resistors with their bias chain, wired and loaded as in chargeamp, and the input
* common-mode loop's cell on terminals of its own, its common plate held, for its injection pair
.subckt rfb VDD VSS OUTP SP OUTN SN IP IN INJI
XPDI VDD VSS VSS PDB pd_inverter
XREF VDD VSS IREF VSS PDB cgm_ref
XBIAS VDD VSS IREF VBP VCP VCN VBN VSS PDB bias
XPRB VDD VSS IREF VTUNE VFLOOR VPR SETTLE VSS PDB prbias
XRFBP OUTP SP VTUNE VFLOOR VPR SETTLE VDD VSS pseudo_r
XRFBN OUTN SN VTUNE VFLOOR VPR SETTLE VDD VSS pseudo_r
XICM VDD VSS VDD IP IN INJO INJI VBP VBN VCN VTUNE VFLOOR VPR SETTLE icmfb
XC5 VBP VSS cparasitic c=30f
XC6 VCP VSS cparasitic c=30f
XC7 VCN VSS cparasitic c=30f
XC8 VBN VSS cparasitic c=30f
XC10 VTUNE VSS cparasitic c=30f
XC11 VPR VSS cparasitic c=30f
XC13 VFLOOR VSS cparasitic c=30f
XC12 SETTLE VSS cparasitic c=30f
.ends rfb

* named like the amplifier's own instances, so that its nodesets apply
.subckt top VDD VSS OUTP SP OUTN SN IP IN INJI
XAMP VDD VSS OUTP SP OUTN SN IP IN INJI rfb
.ends top

vdd vdd 0 dc {vdd}
xdut vdd 0 outp sp outn sn ip in inji top

* terminals at the amplifier's dc
vop outp 0 dc @VOUTP@ ac 0
vsp sp 0 dc @VSP@ ac 0
von outn 0 dc @VOUTN@ ac 0
vsn sn 0 dc @VSN@ ac 0

* the array alone, electrodes driven, output plates held
xarray ap aop an aon 0 cfb_array
vap ap 0 dc 0 ac 0
vaop aop 0 dc 0
van an 0 dc 0 ac 0
vaon aon 0 dc 0

* the injection pair, electrodes driven, common plate held
vip ip 0 dc @VSP@ ac 0
vin in 0 dc @VSN@ ac 0
vinji inji 0 dc 0

@NODESETS@

.control
set wr_singlescale
set wr_vecnames
op
let settle = v(xdut.xamp.settle)
let vres = v(vdd)-v(xdut.xamp.xref.ra)
print settle vres > state_feedback.txt

* sp side driven
alter @vsp[acmag] = 1
alter @vap[acmag] = 1
alter @vip[acmag] = 1
ac @SWEEP@
let rfb_transfer_p = i(vop)
let rfb_electrode_p = -i(vsp)
let array_transfer_p = i(vaop)
let array_cross_p = i(vaon)
let array_electrode_p = -i(vap)
let injection_p = i(vinji)

* sn side driven
alter @vsp[acmag] = 0
alter @vap[acmag] = 0
alter @vip[acmag] = 0
alter @vsn[acmag] = 1
alter @van[acmag] = 1
alter @vin[acmag] = 1
ac @SWEEP@
let rfb_transfer_n = i(von)
let rfb_electrode_n = -i(vsn)
let array_transfer_n = i(vaon)
let array_cross_n = i(vaop)
let array_electrode_n = -i(van)
let injection_n = i(vinji)
let rfb_transfer_p = ac1.rfb_transfer_p
let rfb_electrode_p = ac1.rfb_electrode_p
let array_transfer_p = ac1.array_transfer_p
let array_electrode_p = ac1.array_electrode_p
let array_cross_p = ac1.array_cross_p
let injection_p = ac1.injection_p
wrdata feedback.txt rfb_transfer_p rfb_electrode_p array_transfer_p array_cross_p array_electrode_p injection_p rfb_transfer_n rfb_electrode_n array_transfer_n array_cross_n array_electrode_n injection_n
op
let settle = v(xdut.xamp.settle)
let vres = v(vdd)-v(xdut.xamp.xref.ra)
print settle vres > state_feedback_ac.txt
.endc
.end
