.subckt icmfb VDD VSS TAIL SP SN INJO INJI VBP VBN VCN VTUNE VFLOOR VPR SETTLE

* injection pair, top plates on the electrodes
* 25.77 um square gives 1 pF (1.5 fF/um2 plus 40 aF/um of edge)
XCIP SP INJI cap_cmim w=25.77u l=25.77u
XCIN SN INJI cap_cmim w=25.77u l=25.77u

* sense: the input pair's sources follow the inputs' common mode, ac-coupled onto g
* 3 pF, so that the settle release moves g by a few millivolts and the wake-up's inputs settle in time
XCS G TAIL cap_cmim w=44.67u l=44.67u

* reference: the nmos cascode gate, a level tied to vss that carries no supply ripple, through a
* pseudo-resistor onto a copy of g's capacitance, so that the two settle releases leave alike on both
XRR VCN REF VTUNE VFLOOR VPR SETTLE VDD VSS pseudo_r
XCR REF VSS cap_cmim w=44.67u l=44.67u

* amplifier, folded so that g sees no miller capacitance
* tail 30 uA at the bias block's pmos density
XMT ET VBP VDD VDD sg13_hv_pmos w=48u l=2u ng=12
* wide pair near weak inversion, 0.28 mS a side at tt
XMA FA REF ET ET sg13_hv_pmos w=120u l=0.5u ng=12
XMB FB G ET ET sg13_hv_pmos w=120u l=0.5u ng=12
* sinks of 30 uA at the bias block's nmos density, 15 uA through each cascode
XMSA FA VBN VSS VSS sg13_hv_nmos w=9.6u l=5.25u ng=3
XMSB FB VBN VSS VSS sg13_hv_nmos w=9.6u l=5.25u ng=3
* cascodes at the ota's density, 0.5 V or more past saturation at the output's swing (make op)
XMCA OA VCN FA VSS sg13_hv_nmos w=6u l=1u ng=1
XMCB INJO VCN FB VSS sg13_hv_nmos w=6u l=1u ng=1
* mirror at the bias block's pmos density, 15 uA a side
* g sits on the output side, so g up takes injo down
XMPA OA OA VDD VDD sg13_hv_pmos w=24u l=2u ng=6
XMPB INJO OA VDD VDD sg13_hv_pmos w=24u l=2u ng=6
* 2.6 Mohm load to the mirror's gate, which doubles its conductance, holds the gain near 330 with its
* pole near 55 kHz, so the dc loop through the pseudo-resistor below has a single pole at its crossing
XRL INJO OA VSS rhigh w=0.5u l=800u

* dc: the output back onto g through a pseudo-resistor, so the output sits near the reference and the
* sense is high-passed well below the carrier; its settle mode brings g in at power-up
XRG INJO G VTUNE VFLOOR VPR SETTLE VDD VSS pseudo_r
.ends icmfb
