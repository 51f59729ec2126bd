.subckt ota VDD VSS VIP VIN VOP VON VBP VCP VCN VBN VCMC TAIL

* tail, 200 uA
* eighty 4u fingers at 2u like every pmos source give a vdsat of 0.25 V at 80 C, so the source and
* its cascode fit between vdd and the tail at 3.0 V with the inputs' 75 mV of swing
* the cascode runs at 1.25 uA per square like every pmos cascode, so one vcp serves them all
XMT TC VBP VDD VDD sg13_hv_pmos w=320u l=2u ng=80
XMTC TAIL VCP TC VDD sg13_hv_pmos w=80u l=0.5u ng=8

XPAIR VIP VIN DP DN TAIL ota_pair

* sinks, 150 uA a side: 252 um2 against flicker, gm 0.31 of the pair's
* fourteen 3.2u fingers on vbn and one on vcmc, all at the bias replica's density
XMSN1 DN VBN VSS VSS sg13_hv_nmos w=44.8u l=5.25u ng=14
XMSN2 DN VCMC VSS VSS sg13_hv_nmos w=3.2u l=5.25u ng=1
XMSP1 DP VBN VSS VSS sg13_hv_nmos w=44.8u l=5.25u ng=14
XMSP2 DP VCMC VSS VSS sg13_hv_nmos w=3.2u l=5.25u ng=1
XC1 DN VSS cparasitic c=10f
XC2 DP VSS cparasitic c=10f

* nmos cascodes, 50 uA at the bias replica's density
XMCN1 VOP VCN DN VSS sg13_hv_nmos w=20u l=1u ng=2
XMCN2 VON VCN DP VSS sg13_hv_nmos w=20u l=1u ng=2

* pmos sources and cascodes, 50 uA
* sources in twenty 4u fingers at 2u, the tail's density, at 0.3 V of overdrive
* 160 um2 each holds the two sources to 12 % of the noise power at tt
XMPS1 TOPN VBP VDD VDD sg13_hv_pmos w=80u l=2u ng=20
XMCP1 VOP VCP TOPN VDD sg13_hv_pmos w=20u l=0.5u ng=2
XMPS2 TOPP VBP VDD VDD sg13_hv_pmos w=80u l=2u ng=20
XMCP2 VON VCP TOPP VDD sg13_hv_pmos w=20u l=0.5u ng=2
XC3 VOP VSS cparasitic c=20f
XC4 VON VSS cparasitic c=20f
.ends ota
