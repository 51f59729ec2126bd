.subckt pseudo_r A B VTUNE VFLOOR VPR SETTLE VDD VSS

* core, in series through mid
* each gate sits a fixed shift below its own terminal and each well is on that terminal, so the
* element is odd in v(a)-v(b) and saturates at its forward current, about 4 pA
* 2 um2 a device keeps the threshold spread near 3 mV
XMA MID GA A A sg13_hv_pmos w=1u l=2u ng=1
XMB MID GB B B sg13_hv_pmos w=1u l=2u ng=1

* gate shift, a side
* a follower up from the terminal and a long diode down to the gate, both wells on their own
* source, so the thresholds cancel and the gate tracks its terminal at 31.8 kHz; vtune sets the
* shift through the diode's current, 45 nA at ff_hot to 200 nA at ss_cold
XMFA VSS A FA FA sg13_hv_pmos w=2u l=4u ng=1
XMDA GA GA FA FA sg13_hv_pmos w=0.5u l=16u ng=1
* two 200 nA units, so the follower keeps 95 nA or more when the diode takes most
XMUA FA VPR VDD VDD sg13_hv_pmos w=2u l=5u ng=2
* 25 um2 holds the sinks of the four shifters and the replica to about 1 % of one another
XMNA GA VTUNE KA VSS sg13_hv_nmos w=1u l=25u ng=1
* limits the sink near 300 nA, so newton's excursions of vtune cannot starve the follower
XMKA KA VFLOOR VSS VSS sg13_hv_nmos w=30u l=2u ng=2
* 10 nA floor: with no diode current the gate would float
XMLA GA VFLOOR VSS VSS sg13_hv_nmos w=2u l=8u ng=1
* settle: the gate to vss, a few hundred kilohms across the pair
XMSA GA SETTLE VSS VSS sg13_hv_nmos w=1u l=1u ng=1

XMFB VSS B FB FB sg13_hv_pmos w=2u l=4u ng=1
XMDB GB GB FB FB sg13_hv_pmos w=0.5u l=16u ng=1
XMUB FB VPR VDD VDD sg13_hv_pmos w=2u l=5u ng=2
XMNB GB VTUNE KB VSS sg13_hv_nmos w=1u l=25u ng=1
XMKB KB VFLOOR VSS VSS sg13_hv_nmos w=30u l=2u ng=2
XMLB GB VFLOOR VSS VSS sg13_hv_nmos w=2u l=8u ng=1
XMSB GB SETTLE VSS VSS sg13_hv_nmos w=1u l=1u ng=1
.ends pseudo_r
