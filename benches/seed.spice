* first guess for the operating point, shared by the benches that start from one

* The pseudo-resistors carry at most 4 pA, so a newton step that moves an input away from its output
* leaves that input almost unconnected, and from a cold start ngspice loses the operating point. Each
* bench therefore first powers the amplifier up in a transient (vdd ramps in 10 us while flat is 0) and
* takes the voltages just before the settle timer's release, when the inputs still follow the outputs
* through the low pseudo-resistors. Each gate is seeded one replica shift below its terminal. The
* nodesets are only newton's starting point, and the operating point is solved in full.

.param flat=0 seed0=0 seed1=0 seed2=0 seed3=0 seed4=0 seed5=0 seed6=0 seed7=0 seed8=0 seed9=0 seed10=0
.param seed11=0 seed12=0 seed13=0 seed14=0 seed15=0 seed16=0 seed17=0 seed18=0 seed19=0 seed20=0 seed21=0 seed22=0
.param seed23=0 seed24=0 seed25=0 seed26=0 seed27=0 seed28=0 seed29=0 seed30=0 seed31=0 seed32=0 seed33=0 seed34=0
.param seed35=0 seed36=0 seed37=0 seed38=0 seed39=0 seed40=0 seed41=0 seed42=0 seed43=0 seed44=0 seed45=0 seed46=0
.param seed47=0 seed48=0 seed49=0 seed50=0 seed51=0 seed52=0 seed53=0 gate0=0 gate1=0 gate2=0 gate3=0 gate4=0
.param gate5=0 gate6=0 gate7=0 gate8=0 gate9=0 gate10=0 gate11=0 gate12=0 gate13=0 gate14=0 gate15=0

.nodeset v(sp)={seed0} v(sn)={seed1} v(outp)={seed2}
+ v(outn)={seed3} v(xdut.xamp.vbp)={seed4} v(xdut.xamp.vcp)={seed5}
+ v(xdut.xamp.vcn)={seed6} v(xdut.xamp.vbn)={seed7} v(xdut.xamp.vcmc)={seed8}
+ v(xdut.xamp.vpr)={seed9} v(xdut.xamp.vtune)={seed10} v(xdut.xamp.vfloor)={seed11}
+ v(xdut.xamp.xrfbp.mid)={seed12} v(xdut.xamp.xrfbn.mid)={seed13} v(xdut.xamp.xprb.gref)={seed14}
+ v(xdut.xamp.xprb.gs)={seed15} v(xdut.xamp.xprb.fr)={seed16} v(xdut.xamp.xprb.sr)={seed17}
+ v(xdut.xamp.xprb.pc)={seed18} v(xdut.xamp.xprb.nd)={seed19} v(xdut.xamp.xprb.et)={seed20}
+ v(xdut.xamp.xprb.ea)={seed21} v(xdut.xamp.tail)={seed22} v(xdut.xamp.xota.tc)={seed23}
+ v(xdut.xamp.xota.dp)={seed24} v(xdut.xamp.xota.dn)={seed25} v(xdut.xamp.xota.topn)={seed26}
+ v(xdut.xamp.xota.topp)={seed27} v(xdut.xamp.xcmfb.cms)={seed28} v(xdut.xamp.vref)={seed29}
+ v(xdut.xamp.xcmfb.ea)={seed30} v(xdut.xamp.xcmfb.etail)={seed31} v(xdut.xamp.xcmfb.et)={seed32}
+ v(xdut.xamp.xref.na)={seed33} v(xdut.xamp.xref.nb)={seed34} v(xdut.xamp.xref.nac)={seed35}
+ v(xdut.xamp.xref.nbc)={seed36} v(xdut.xamp.xref.ra)={seed37} v(xdut.xamp.xref.x2)={seed38}
+ v(xdut.xamp.xref.x3)={seed39} v(xdut.xamp.xref.y1)={seed40} v(xdut.xamp.xbias.np2)={seed41}
+ v(xdut.xamp.xbias.np4)={seed42} v(xdut.xamp.xbias.nn4)={seed43} v(xdut.xamp.xbias.np5)={seed44}
+ v(xdut.inj)={seed45} v(xdut.xamp.xicm.g)={seed46} v(xdut.xamp.xicm.oa)={seed47}
+ v(xdut.xamp.xicm.fa)={seed48} v(xdut.xamp.xicm.fb)={seed49} v(xdut.xamp.xicm.et)={seed50}
+ v(xdut.xamp.xicm.xrg.mid)={seed51} v(xdut.xamp.xicm.ref)={seed52} v(xdut.xamp.xicm.xrr.mid)={seed53}
+ v(xdut.xamp.xrfbp.ga)={gate0} v(xdut.xamp.xrfbp.fa)={gate1} v(xdut.xamp.xrfbp.gb)={gate2}
+ v(xdut.xamp.xrfbp.fb)={gate3} v(xdut.xamp.xrfbn.ga)={gate4} v(xdut.xamp.xrfbn.fa)={gate5}
+ v(xdut.xamp.xrfbn.gb)={gate6} v(xdut.xamp.xrfbn.fb)={gate7} v(xdut.xamp.xicm.xrg.ga)={gate8}
+ v(xdut.xamp.xicm.xrg.fa)={gate9} v(xdut.xamp.xicm.xrg.gb)={gate10} v(xdut.xamp.xicm.xrg.fb)={gate11}
+ v(xdut.xamp.xicm.xrr.ga)={gate12} v(xdut.xamp.xicm.xrr.fa)={gate13} v(xdut.xamp.xicm.xrr.gb)={gate14}
+ v(xdut.xamp.xicm.xrr.fb)={gate15}
+ v(xdut.xamp.xprb.t)={vdd}
+ v(xdut.xamp.settle)=0

* the power-down switches' own nodes at their running level; left at 0 v they lost the noise deck's
* point at tt
.nodeset v(xdut.xamp.pdb)={vdd} v(xdut.xamp.xcmfb.nr0)={vdd} v(xdut.xamp.xprb.srt)={vdd}

* nodes seeded as they are, in the order of their parameters; none lies inside a drawn cell or the
* reference's start-up leg
.control
set seednodes = ( sp sn outp outn xdut.xamp.vbp xdut.xamp.vcp xdut.xamp.vcn xdut.xamp.vbn xdut.xamp.vcmc xdut.xamp.vpr xdut.xamp.vtune xdut.xamp.vfloor xdut.xamp.xrfbp.mid xdut.xamp.xrfbn.mid xdut.xamp.xprb.gref xdut.xamp.xprb.gs xdut.xamp.xprb.fr xdut.xamp.xprb.sr xdut.xamp.xprb.pc xdut.xamp.xprb.nd xdut.xamp.xprb.et xdut.xamp.xprb.ea xdut.xamp.tail xdut.xamp.xota.tc xdut.xamp.xota.dp xdut.xamp.xota.dn xdut.xamp.xota.topn xdut.xamp.xota.topp xdut.xamp.xcmfb.cms xdut.xamp.vref xdut.xamp.xcmfb.ea xdut.xamp.xcmfb.etail xdut.xamp.xcmfb.et xdut.xamp.xref.na xdut.xamp.xref.nb xdut.xamp.xref.nac xdut.xamp.xref.nbc xdut.xamp.xref.ra xdut.xamp.xref.x2 xdut.xamp.xref.x3 xdut.xamp.xref.y1 xdut.xamp.xbias.np2 xdut.xamp.xbias.np4 xdut.xamp.xbias.nn4 xdut.xamp.xbias.np5 xdut.inj xdut.xamp.xicm.g xdut.xamp.xicm.oa xdut.xamp.xicm.fa xdut.xamp.xicm.fb xdut.xamp.xicm.et xdut.xamp.xicm.xrg.mid xdut.xamp.xicm.ref xdut.xamp.xicm.xrr.mid )
.endc
