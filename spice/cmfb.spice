.subckt cmfb VDD VSS VOP VON VCMC VBP VCP VREF PD PDB

* output sense, 1.3 Mohm a side keeps the differential load light
* mim bypass holds the sense flat well past the loop's crossover
XRS1 VOP CMS VSS rhigh w=0.5u l=400u
XRS2 VON CMS VSS rhigh w=0.5u l=400u
XCS1 VOP CMS cap_cmim w=14u l=14u
XCS2 VON CMS cap_cmim w=14u l=14u

* reference, 9 of 20 equal units for 0.45 vdd
* series switch for power-down, wide so that vref moves by about 0.1 mV
XMPDR NR0 PD VDD VDD sg13_hv_pmos w=16u l=0.5u ng=4
XRD1 NR0 NR1 VSS rhigh w=0.5u l=100u
XRD2 NR1 NR2 VSS rhigh w=0.5u l=100u
XRD3 NR2 NR3 VSS rhigh w=0.5u l=100u
XRD4 NR3 NR4 VSS rhigh w=0.5u l=100u
XRD5 NR4 NR5 VSS rhigh w=0.5u l=100u
XRD6 NR5 NR6 VSS rhigh w=0.5u l=100u
XRD7 NR6 NR7 VSS rhigh w=0.5u l=100u
XRD8 NR7 NR8 VSS rhigh w=0.5u l=100u
XRD9 NR8 NR9 VSS rhigh w=0.5u l=100u
XRD10 NR9 NR10 VSS rhigh w=0.5u l=100u
XRD11 NR10 VREF VSS rhigh w=0.5u l=100u
XRD12 VREF NR12 VSS rhigh w=0.5u l=100u
XRD13 NR12 NR13 VSS rhigh w=0.5u l=100u
XRD14 NR13 NR14 VSS rhigh w=0.5u l=100u
XRD15 NR14 NR15 VSS rhigh w=0.5u l=100u
XRD16 NR15 NR16 VSS rhigh w=0.5u l=100u
XRD17 NR16 NR17 VSS rhigh w=0.5u l=100u
XRD18 NR17 NR18 VSS rhigh w=0.5u l=100u
XRD19 NR18 NR19 VSS rhigh w=0.5u l=100u
XRD20 NR19 VSS VSS rhigh w=0.5u l=100u

* error amplifier tail, 20 uA at the ota's source and cascode densities
* the low-overdrive source leaves the cascode 0.21 V past saturation at ss_hot (3.0 V, 80 C), with
* the error pair's sources a vsg above the output common mode (make op)
XMT ET VBP VDD VDD sg13_hv_pmos w=32u l=2u ng=8
XMTC ETAIL VCP ET VDD sg13_hv_pmos w=8u l=0.5u ng=1

* error pair, wide for a low vsg: at 20u the tail cascode kept 36 mV past saturation at ss with bcs
* passives, 3.0 V and 80 C; at 40u it keeps 116 mV, and pm_cm drops by about 6 deg
XMA EA CMS ETAIL ETAIL sg13_hv_pmos w=40u l=1u ng=4
XMB VCMC VREF ETAIL ETAIL sg13_hv_pmos w=40u l=1u ng=4

* diode loads at the sink density, 1:1 into the ota's vcmc sinks
XMDA EA EA VSS VSS sg13_hv_nmos w=3.2u l=5.25u ng=1
XMDB VCMC VCMC VSS VSS sg13_hv_nmos w=3.2u l=5.25u ng=1
XC1 CMS VSS cparasitic c=10f

* power-down, vcmc and both outputs to VSS
XMPDV VCMC PD VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMPDP VOP PD VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMPDN VON PD VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
.ends cmfb
