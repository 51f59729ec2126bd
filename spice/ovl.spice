.subckt ovl VDD VSS TAIL CMS OUTP OUTN VBP VPR VFLOOR RUN

* tail threshold
* one unit of the ota's tail source into a replica of 16 um of the input pair, its density, with the
* gate on the output common mode, so rm sits one v_sg above it at every corner
XMRS RH VBP VDD VDD sg13_hv_pmos w=4u l=2u ng=1
* 2.5 uA through 100 kohm puts the threshold 0.25 V above the replica
XRH RH RM VSS rhigh w=0.5u l=30u
* the well on its own source, as the pair's is on tail
XMRP VSS CMS RM RM sg13_hv_pmos w=16u l=0.6u ng=2

* output thresholds, 1 uA each
* 0.4 V below vdd and 0.13 V above vss, beyond the 1 % compression swing at every corner
XROH VDD VOH VSS rhigh w=0.5u l=123u
XMOH VOH NB VSS VSS sg13_hv_nmos w=5u l=5u ng=5
XMOL VOL VPR VDD VDD sg13_hv_pmos w=5u l=5u ng=5
XROL VOL VSS VSS rhigh w=0.5u l=40u

* nmos bias, 200 nA a unit like vpr's
XMBP NB VPR VDD VDD sg13_hv_pmos w=1u l=5u ng=1
XMBN NB NB VSS VSS sg13_hv_nmos w=1u l=5u ng=1

* tail above its threshold
* 200 nA comparators with a common-source second stage, so each flag swings rail to rail
XM1T C1 NB VSS VSS sg13_hv_nmos w=1u l=5u ng=1
XM1A X1 TAIL C1 VSS sg13_hv_nmos w=2u l=1u ng=1
XM1B Y1 RH C1 VSS sg13_hv_nmos w=2u l=1u ng=1
XM1C Y1 Y1 VDD VDD sg13_hv_pmos w=1u l=2u ng=1
XM1D X1 Y1 VDD VDD sg13_hv_pmos w=1u l=2u ng=1
XM1E F1 X1 VDD VDD sg13_hv_pmos w=1u l=2u ng=1
XM1F F1 NB VSS VSS sg13_hv_nmos w=1u l=5u ng=1

* either output above voh
* the two output devices in parallel follow the higher output
XM2T C2 NB VSS VSS sg13_hv_nmos w=1u l=5u ng=1
XM2A X2 OUTP C2 VSS sg13_hv_nmos w=2u l=1u ng=1
XM2B X2 OUTN C2 VSS sg13_hv_nmos w=2u l=1u ng=1
XM2C Y2 VOH C2 VSS sg13_hv_nmos w=2u l=1u ng=1
XM2D Y2 Y2 VDD VDD sg13_hv_pmos w=1u l=2u ng=1
XM2E X2 Y2 VDD VDD sg13_hv_pmos w=1u l=2u ng=1
XM2F F2 X2 VDD VDD sg13_hv_pmos w=1u l=2u ng=1
XM2G F2 NB VSS VSS sg13_hv_nmos w=1u l=5u ng=1

* either output below vol
* a pmos pair for gates near vss, wells on their common source
XM3T C3 VPR VDD VDD sg13_hv_pmos w=1u l=5u ng=1
XM3A Y3 OUTP C3 C3 sg13_hv_pmos w=2u l=1u ng=1
XM3B Y3 OUTN C3 C3 sg13_hv_pmos w=2u l=1u ng=1
XM3C X3 VOL C3 C3 sg13_hv_pmos w=2u l=1u ng=1
XM3D Y3 Y3 VSS VSS sg13_hv_nmos w=1u l=5u ng=1
XM3E X3 Y3 VSS VSS sg13_hv_nmos w=1u l=5u ng=1
XM3F F3 X3 VSS VSS sg13_hv_nmos w=1u l=5u ng=1
XM3G F3 VPR VDD VDD sg13_hv_pmos w=1u l=5u ng=1

* delay and hold
* any flag draws 30 nA from the mirror into t against the 10 nA sink, so t reaches the inverter in
* about three carrier periods and falls back through it about 0.2 ms after the last flag clears
XMDN K VFLOOR VSS VSS sg13_hv_nmos w=6u l=8u ng=3
XMS1 PD F1 K VSS sg13_hv_nmos w=1u l=1u ng=1
XMS2 PD F2 K VSS sg13_hv_nmos w=1u l=1u ng=1
XMS3 PD F3 K VSS sg13_hv_nmos w=1u l=1u ng=1
XMPD PD PD VDD VDD sg13_hv_pmos w=1u l=5u ng=1
XMUP T PD VDD VDD sg13_hv_pmos w=1u l=5u ng=1
XMDT T VFLOOR VSS VSS sg13_hv_nmos w=2u l=8u ng=1
* 1.26 pF
XCT T VSS cap_cmim w=29u l=29u

* run, high while t is low
* t rests at vss, where the simulator's shunts also pull it, so every step of a dc solution keeps run high
XMI1 TB T VSS VSS sg13_hv_nmos w=1u l=2u ng=1
XMI2 TB T VDD VDD sg13_hv_pmos w=1u l=2u ng=1
XMI3 TC TB VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XMI4 TC TB VDD VDD sg13_hv_pmos w=2u l=1u ng=1
XMI5 RUN TC VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XMI6 RUN TC VDD VDD sg13_hv_pmos w=2u l=1u ng=1

* wire loads
* without them the comparators' inner nodes held only device charge, and a transient at the edge of
* the output range stopped with "timestep too small"
XC1 X1 VSS cparasitic c=5f
XC2 Y1 VSS cparasitic c=5f
XC3 C1 VSS cparasitic c=5f
XC4 F1 VSS cparasitic c=5f
XC5 X2 VSS cparasitic c=5f
XC6 Y2 VSS cparasitic c=5f
XC7 C2 VSS cparasitic c=5f
XC8 F2 VSS cparasitic c=5f
XC9 X3 VSS cparasitic c=5f
XC10 Y3 VSS cparasitic c=5f
XC11 C3 VSS cparasitic c=5f
XC12 F3 VSS cparasitic c=5f
XC13 PD VSS cparasitic c=5f
XC14 TB VSS cparasitic c=5f
XC15 TC VSS cparasitic c=5f
.ends ovl
