* ---------------------------------------------------------------
* stage_start.spice   initial conditions for transient starts
* ---------------------------------------------------------------

* The switched-capacitor nodes have no DC path, so ngspice finds no operating
* point for the whole stage. Benches start with uic from these levels while
* reset holds both paths sampling. The vcmi decoupling is set on the inner
* node of each cap_cmim too, since its series resistor would discharge it.
.ic v(xdut.vcmi)=0.34
+   v(xdut.xbias.xcv1.1)=0.34 v(xdut.xbias.xcv2.1)=0.34
+   v(xdut.xbias.xcv3.1)=0.34 v(xdut.xbias.xcv4.1)=0.34
+   v(xdut.xcmfb.cmc)=0.47
+   v(xdut.sump)=0.34 v(xdut.sumn)=0.34
+   v(voutp)=0.6 v(voutn)=0.6
