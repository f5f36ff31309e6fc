* ---------------------------------------------------------------
* stage_start.spice   initial conditions for transient starts
* ---------------------------------------------------------------

* The switched-capacitor nodes have no DC path, so ngspice finds no operating
* point for the whole stage. Benches start with uic from these levels while
* reset holds both paths sampling. Every capacitor that holds a level for long
* is started near its settled level, because from zero the vcmi buffer, the
* level shifts and the CMFB take about 0.5 us to settle. The inner node of each
* cap_cmim is set too, since its series resistor would discharge it.

* bias and vcmi
.ic v(xdut.vbn)=0.47 v(xdut.xbias.xcbn.1)=0.47
+   v(xdut.vbp)={vdd-0.534} v(xdut.xbias.xcbp.1)={vdd}
+   v(xdut.vbpc)=0.49 v(xdut.vbnc)=0.585
+   v(xdut.xbias.nres)=0.12 v(xdut.xbias.pc1)={vdd-0.533} v(xdut.xbias.nc1)=0.468
+   v(xdut.xbias.vref)={0.268*vdd} v(xdut.xbias.xcref.1)={0.268*vdd}
+   v(xdut.xbias.vrs)=0.85 v(xdut.xbias.vcs)=0.85
+   v(xdut.xbias.emir)=0.75 v(xdut.xbias.etail)=0.48
+   v(xdut.xbias.vfol)=0.745 v(xdut.xbias.xcfol.1)=0.745 v(xdut.xbias.nfvf)=0.64
+   v(xdut.vcmi)={0.268*vdd}
+   v(xdut.xbias.xcv1.1)={0.268*vdd} v(xdut.xbias.xcv2.1)={0.268*vdd}
+   v(xdut.xbias.xcv3.1)={0.268*vdd} v(xdut.xbias.xcv4.1)={0.268*vdd}

* summing nodes and outputs
.ic v(xdut.sump)={0.268*vdd-0.02} v(xdut.sumn)={0.268*vdd-0.02}
+   v(voutp)=0.6 v(voutn)=0.6

* OTA branches, level shifts, their refresh sets and the Miller capacitors
.ic v(xdut.xota.ntail)=0.81 v(xdut.xota.fa)=0.27 v(xdut.xota.fb)=0.27
+   v(xdut.xota.pa)={vdd-0.25} v(xdut.xota.pb)={vdd-0.25} v(xdut.vcmp)={vdd-0.51}
+   v(xdut.xota.vgp)=0.6 v(xdut.xota.vgn)=0.56
+   v(xdut.xota.n1a)=0.55 v(xdut.xota.n1b)=0.55
+   v(xdut.xota.p1a)=0.59 v(xdut.xota.p1b)=0.59
+   v(xdut.xota.xclsa.1)=0.59 v(xdut.xota.xclsb.1)=0.59
+   v(xdut.xota.rtaa)=0.6 v(xdut.xota.rbaa)=0.56 v(xdut.xota.xcraa.1)=0.6
+   v(xdut.xota.rtba)=0.6 v(xdut.xota.rbba)=0.56 v(xdut.xota.xcrba.1)=0.6
+   v(xdut.xota.rtab)=0.6 v(xdut.xota.rbab)=0.56 v(xdut.xota.xcrab.1)=0.6
+   v(xdut.xota.rtbb)=0.6 v(xdut.xota.rbbb)=0.56 v(xdut.xota.xcrbb.1)=0.6
+   v(xdut.xota.nza)=0.55 v(xdut.xota.nzb)=0.55
+   v(xdut.xota.xccp.1)=0.6 v(xdut.xota.xccn.1)=0.6

* CMFB sense and refresh capacitors
.ic v(xdut.xcmfb.cmc)=0.465 v(xdut.xcmfb.xcmg.1)=0.465
+   v(xdut.xcmfb.xcmp.1)=0.6 v(xdut.xcmfb.xcmn.1)=0.6
+   v(xdut.xcmfb.ctap)=0.6 v(xdut.xcmfb.cbap)=0.47 v(xdut.xcmfb.xcrap.1)=0.6
+   v(xdut.xcmfb.ctan)=0.6 v(xdut.xcmfb.cban)=0.47 v(xdut.xcmfb.xcran.1)=0.6
+   v(xdut.xcmfb.ctbp)=0.6 v(xdut.xcmfb.cbbp)=0.47 v(xdut.xcmfb.xcrbp.1)=0.6
+   v(xdut.xcmfb.ctbn)=0.6 v(xdut.xcmfb.cbbn)=0.47 v(xdut.xcmfb.xcrbn.1)=0.6

* comparator threshold taps, whose ladder settles with a 19 ns time constant
.ic v(xdut.vthh)=0.65 v(xdut.xladder.xch.1)=0.65
+   v(xdut.vthl)=0.55 v(xdut.xladder.xcl.1)=0.55
