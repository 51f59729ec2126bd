.subckt prbias VDD VSS IREF VTUNE VFLOOR VPR SETTLE PD PDB

* ten microamps from the reference, a copy of the bias block's input diode
XMN0 VPR IREF VSS VSS sg13_hv_nmos w=6u l=3u ng=1

* vpr, 200 nA a unit
* units of 1u/5u here and in every shifter source
XMPA VPR VPR VDD VDD sg13_hv_pmos w=50u l=5u ng=50

* division to 10 nA (vfloor) and 417 pA, 24 000 in all, in repeated units of each polarity
* long units hold each mirror to a few percent in weak inversion
XMP1 VFLOOR VPR VDD VDD sg13_hv_pmos w=1u l=5u ng=1
XMNB VFLOOR VFLOOR VSS VSS sg13_hv_nmos w=40u l=8u ng=20
XMN2 PC VFLOOR VSS VSS sg13_hv_nmos w=2u l=8u ng=1
XMPC PC PC VDD VDD sg13_hv_pmos w=24u l=5u ng=24
XMP3 ND PC VDD VDD sg13_hv_pmos w=1u l=5u ng=1
XMND ND ND VSS VSS sg13_hv_nmos w=2u l=8u ng=1

* common-mode copy near 0.45 vdd, 1.3 uA; its level only sets the replica's headroom, since every
* shift is measured from the device's own source
* series switch for power-down
XMPDC SRT PD VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1
XRC1 SRT SR VSS rhigh w=0.5u l=440u
XRC2 SR VSS VSS rhigh w=0.5u l=360u

* reference gate: 100 units of the cell's device as a diode at 100 times its current, 417 pA at tt,
* so the cell's forward current is iref/2.4e6 and its resistance 2 ut/if, about 12 Gohm at every corner
XMR GREF GREF SR SR sg13_hv_pmos w=100u l=2u ng=100
XMN5 GREF ND VSS VSS sg13_hv_nmos w=2u l=8u ng=1

* replica shifter, a copy of one side of the cell, driven from the common-mode copy
XMFR VSS SR FR FR sg13_hv_pmos w=2u l=4u ng=1
XMDR GS GS FR FR sg13_hv_pmos w=0.5u l=16u ng=1
XMUR FR VPR VDD VDD sg13_hv_pmos w=2u l=5u ng=2
XMNR GS VTUNE KR VSS sg13_hv_nmos w=1u l=25u ng=1
XMKR KR VFLOOR VSS VSS sg13_hv_nmos w=30u l=2u ng=2
XMLR GS VFLOOR VSS VSS sg13_hv_nmos w=2u l=8u ng=1

* error amplifier
* vtune moves the replica shifter's output onto the reference gate; a 40 nA tail keeps its gain low
* enough that the sink gates alone set the dominant pole
XMET ET VPR VDD VDD sg13_hv_pmos w=1u l=25u ng=1
XMEA EA GS ET ET sg13_hv_pmos w=4u l=4u ng=1
XMEB VTUNE GREF ET ET sg13_hv_pmos w=4u l=4u ng=1
XMLA EA EA VSS VSS sg13_hv_nmos w=2u l=10u ng=1
XMLB VTUNE EA VSS VSS sg13_hv_nmos w=2u l=10u ng=1

* settle timer
* 417 pA into 0.6 pF crosses the comparator's threshold after about 1 ms; settle stays high until then
XMPT T PC VDD VDD sg13_hv_pmos w=1u l=5u ng=1
XCT T VSS cap_cmim w=20u l=20u
XMCMP SETTLE T VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XMUS SETTLE VPR VDD VDD sg13_hv_pmos w=1u l=5u ng=1

* power-down, vpr to VDD and the sink gates to VSS
XMPDR VPR PDB VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XMPDF VFLOOR PD VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XMPDV VTUNE PD VSS VSS sg13_hv_nmos w=1u l=1u ng=1
* The timer's capacitor is emptied and settle held low, so that PD's fall starts the settle mode and
* the timer as at power-up. The timer's switch is 4u long because in running mode its leakage
* competes with the 417 pA that charges the capacitor.
XMPDT T PD VSS VSS sg13_hv_nmos w=1u l=4u ng=1
XMPDS SETTLE PD VSS VSS sg13_hv_nmos w=1u l=1u ng=1
.ends prbias
