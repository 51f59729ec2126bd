.subckt pseudo_r A B VTUNE VFLOOR VPR SETTLE VDD VSS

* core, in series through mid
* each gate sits a fixed shift below its own terminal and each well is on that terminal, so the
* element is odd in v(a)-v(b) and saturates at its forward current, about 4 pA
* 2 um2 a device keeps the threshold spread near 3 mV
XMA MID GA A A sg13_hv_pmos w=1u l=2u ng=1
XMB MID GB B B sg13_hv_pmos w=1u l=2u ng=1

* gate shift, input side
* a follower up from the terminal and two diodes down to the gate, every well on its own source, so
* the shift is the two diode drops less the follower's and tracks its terminal at 31.8 kHz; vtune
* sets the diode current, about 75 to 95 nA over the corners
XMFB VSS B FB FB sg13_hv_pmos w=2u l=4u ng=1
* 16 um2 holds the first drop to about 1 mV of spread
XMDB HB HB FB FB sg13_hv_pmos w=8u l=2u ng=2
* wide, so the second drop stays within 0.3 V of the shift and the output side keeps its headroom
XMEB TB TB HB HB sg13_hv_pmos w=20u l=1u ng=4
* two 200 nA units, so the follower keeps 300 nA when the diodes take theirs
XMUB FB VPR VDD VDD sg13_hv_pmos w=2u l=5u ng=2
* 25 um2 holds the sinks of the cell and the replica to about 1 % of one another
XMNB TB VTUNE KB VSS sg13_hv_nmos w=1u l=25u ng=1
* limits the sink near 300 nA, so newton's excursions of vtune cannot starve the follower
XMKB KB VFLOOR VSS VSS sg13_hv_nmos w=30u l=2u ng=2
* 10 nA floor: with no diode current the gate would float
XMLB TB VFLOOR VSS VSS sg13_hv_nmos w=2u l=8u ng=1

* settle: the gate to vss, a few hundred kilohms across the pair
* The gate is pulled down behind a switch that opens in the settle mode, so the shifter keeps its
* levels there. Pulled down together, the diodes took the follower's current, its source and well
* fell 1.3 V below their run level, and the charge its gate gave back at the release left the input
* 4 mV off its dc at ff_hot instead of 1 mV.
* 4 um wide: at 1 um the switch is barely on at ss_cold, and a plain deck lost the operating point there
XMPB GB SETTLE TB TB sg13_hv_pmos w=4u l=0.4u ng=1
XMSB GB SETTLE VSS VSS sg13_hv_nmos w=1u l=1u ng=1

* gate shift, output side
* The same three drops in another order: the first diode down from the terminal, then the follower
* up, then the second diode down. A follower up from the output would need v(a) plus 0.85 V, which
* leaves the current source no headroom above vcm + 0.6 V at 3.0 V; here the highest node sits only
* 0.2 to 0.3 V above the terminal. The first diode's current comes from the output.
XMDA XA XA A A sg13_hv_pmos w=8u l=2u ng=2
XMNXA XA VTUNE KXA VSS sg13_hv_nmos w=1u l=25u ng=1
XMKXA KXA VFLOOR VSS VSS sg13_hv_nmos w=30u l=2u ng=2
XMLXA XA VFLOOR VSS VSS sg13_hv_nmos w=2u l=8u ng=1
XMFA VSS XA FA FA sg13_hv_pmos w=2u l=4u ng=1
XMUA FA VPR VDD VDD sg13_hv_pmos w=2u l=5u ng=2
XMEA GA GA FA FA sg13_hv_pmos w=20u l=1u ng=4
XMNA GA VTUNE KA VSS sg13_hv_nmos w=1u l=25u ng=1
XMKA KA VFLOOR VSS VSS sg13_hv_nmos w=30u l=2u ng=2
XMLA GA VFLOOR VSS VSS sg13_hv_nmos w=2u l=8u ng=1
XMSA GA SETTLE VSS VSS sg13_hv_nmos w=1u l=1u ng=1
.ends pseudo_r
