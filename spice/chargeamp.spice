.subckt chargeamp VDD VSS SP SN OUTP OUTN VIN VIP VOP VON IREFO IREFI

* the ota's inputs and outputs and the reference current are ports of their own, so that a probe
* bench can break them; laggyrofront joins them

XREF VDD VSS IREFO cgm_ref
XBIAS VDD VSS IREFI VBP VCP VCN VBN bias
XPRB VDD VSS IREFI VTUNE VFLOOR VPR SETTLE prbias
XOTA VDD VSS VIP VIN VOP VON VBP VCP VCN VBN VCMC ota
XCMFB VDD VSS OUTP OUTN VCMC VBP VCP cmfb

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
.ends chargeamp
