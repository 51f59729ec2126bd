.subckt bias VDD VSS IREF VBP VCP VCN VBN PD PDB

* reference input
XMN1 IREF IREF VSS VSS sg13_hv_nmos w=6u l=3u ng=1
XMN2 VBP IREF VSS VSS sg13_hv_nmos w=6u l=3u ng=1
XMN3 VCP IREF VSS VSS sg13_hv_nmos w=6u l=3u ng=1

* vbp, wide-swing pmos stack
* source and cascode at the density of the ota's, four 4u fingers at 2u and 4u/0.5u for 10 uA
XMP2 NP2 VBP VDD VDD sg13_hv_pmos w=16u l=2u ng=4
XMP2C VBP VCP NP2 VDD sg13_hv_pmos w=4u l=0.5u ng=1
XC1 VBP VSS cparasitic c=20f

* vcp, pmos diode
* 4u/3.5u places every pmos source 0.13 to 0.23 V past saturation over the corners and leaves the
* ota's tail cascode at least 0.25 V beyond its swing
XMP3 VCP VCP VDD VDD sg13_hv_pmos w=4u l=3.5u ng=1
XC2 VCP VSS cparasitic c=20f

* vbn, wide-swing nmos stack at the sink density, fed by a pmos stack like vbp's
XMP4 NP4 VBP VDD VDD sg13_hv_pmos w=16u l=2u ng=4
XMP4C VBN VCP NP4 VDD sg13_hv_pmos w=4u l=0.5u ng=1
XMN4C VBN VCN NN4 VSS sg13_hv_nmos w=4u l=1u ng=1
XMN4 NN4 VBN VSS VSS sg13_hv_nmos w=3.2u l=5.25u ng=1
XC3 VBN VSS cparasitic c=20f

* vcn, long nmos diode fed by a pmos stack like vbp's
* 1u/5u keeps the sinks 0.12 V past saturation when cold and the nmos cascodes 0.2 V beyond the
* output swing when hot
XMP5 NP5 VBP VDD VDD sg13_hv_pmos w=16u l=2u ng=4
XMP5C VCN VCP NP5 VDD sg13_hv_pmos w=4u l=0.5u ng=1
XMN5 VCN VCN VSS VSS sg13_hv_nmos w=1u l=5u ng=1
XC4 VCN VSS cparasitic c=20f

* power-down, every line to the rail that turns its devices off
XMPDI IREF PD VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMPDN VBN PD VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMPDK VCN PD VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMPDP VBP PDB VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XMPDC VCP PDB VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
.ends bias
