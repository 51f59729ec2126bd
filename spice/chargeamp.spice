.subckt chargeamp VDD VSS SP SN OUTP OUTN VIN VIP VOP VON IREFO IREFI INJO INJI PD

* the ota's inputs and outputs, the reference current and the input common-mode injection are ports
* of their own, so that a probe bench can break them; laggyrofront joins them

XPDI VDD VSS PD PDB pd_inverter
XREF VDD VSS IREFO PD PDB cgm_ref
XBIAS VDD VSS IREFI VBP VCP VCN VBN PD PDB bias
XPRB VDD VSS IREFI VTUNE VFLOOR VPR SETTLE PD PDB prbias
XOTA VDD VSS VIP VIN VOP VON VBP VCP VCN VBN VCMC TAIL ota
XCMFB VDD VSS OUTP OUTN VCMC VBP VCP VREF PD PDB cmfb
XICM VDD VSS TAIL SP SN INJO INJI VBP VBN VCN VTUNE VFLOOR VPR SETTLE icmfb

* feedback
XCFB SP OUTP SN OUTN VSS cfb_array
XRFBP OUTP SP VTUNE VFLOOR VPR SETTLE VDD VSS pseudo_r
XRFBN OUTN SN VTUNE VFLOOR VPR SETTLE VDD VSS pseudo_r

* estimated wire loads
XC1 SP VSS cparasitic c=10f
XC2 SN VSS cparasitic c=10f
XC3 OUTP VSS cparasitic c=20f
XC4 OUTN VSS cparasitic c=20f
XC5 VBP VSS cparasitic c=30f
XC6 VCP VSS cparasitic c=30f
XC7 VCN VSS cparasitic c=30f
XC8 VBN VSS cparasitic c=30f
XC9 VCMC VSS cparasitic c=20f
XC10 VTUNE VSS cparasitic c=30f
XC11 VPR VSS cparasitic c=30f
XC13 VFLOOR VSS cparasitic c=30f
XC12 SETTLE VSS cparasitic c=30f
XC14 INJI VSS cparasitic c=20f
XC15 PDB VSS cparasitic c=30f
XC16 TAIL VSS cparasitic c=20f
.ends chargeamp
