.subckt icmfb VDD VSS TAIL SP SN INJO INJI VBP VBN VCN VREF VTUNE VFLOOR VPR

* injection pair, top plates on the electrodes
* 25.77 um square gives 1 pF (1.5 fF/um2 plus 40 aF/um of edge)
XCIP SP INJI cap_cmim w=25.77u l=25.77u
XCIN SN INJI cap_cmim w=25.77u l=25.77u

* sense: the input pair's sources follow the inputs' common mode, ac-coupled onto g
XCS G TAIL cap_cmim w=25.77u l=25.77u

* amplifier against the output common mode's reference, folded so that g sees no miller capacitance
* tail 10 uA at the bias block's pmos density
XMT ET VBP VDD VDD sg13_hv_pmos w=16u l=2u ng=4
* wide pair in weak inversion for gm
XMA FA VREF ET ET sg13_hv_pmos w=40u l=1u ng=4
XMB FB G ET ET sg13_hv_pmos w=40u l=1u ng=4
* sinks of 10 uA at the bias block's nmos density, cascodes at 5 uA
XMSA FA VBN VSS VSS sg13_hv_nmos w=3.2u l=5.25u ng=1
XMSB FB VBN VSS VSS sg13_hv_nmos w=3.2u l=5.25u ng=1
XMCA OA VCN FA VSS sg13_hv_nmos w=2u l=1u ng=1
XMCB INJO VCN FB VSS sg13_hv_nmos w=2u l=1u ng=1
* mirror, g up takes injo down
XMPA OA OA VDD VDD sg13_hv_pmos w=8u l=2u ng=2
XMPB INJO OA VDD VDD sg13_hv_pmos w=8u l=2u ng=2

* dc: the output back onto g through a pseudo-resistor, so the output sits at the reference and the
* sense is high-passed well below the carrier
* never in the settle mode: its release would leave a few fC on g, which the gain turns into volts
XRG INJO G VTUNE VFLOOR VPR VSS VDD VSS pseudo_r
* two diode-connected pmos back to back across it, off within the output's swing, pull g in from a
* railed output at power-up
XPA MIDG MIDG G G sg13_hv_pmos w=0.5u l=10u ng=1
XPB MIDG MIDG INJO INJO sg13_hv_pmos w=0.5u l=10u ng=1
.ends icmfb
