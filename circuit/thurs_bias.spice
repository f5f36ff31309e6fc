* ---------------------------------------------------------------
* thurs_bias.spice   constant-gm bias, cascode biases, vcmi buffer
* ---------------------------------------------------------------
.subckt thurs_bias vcmi vbp vbpc vbn vbnc avdd avss

* ---------------------------------------------------------------
* constant-gm core, 10 uA per branch
* ---------------------------------------------------------------
xmp1  vbn   vbp  avdd avdd sg13_lv_pmos w=4u  l=0.5u ad=1.2p as=1.2p pd=8.6u  ps=8.6u
xmp2  vbp   vbp  avdd avdd sg13_lv_pmos w=4u  l=0.5u ad=1.2p as=1.2p pd=8.6u  ps=8.6u
xmn1  vbn   vbn  avss avss sg13_lv_nmos w=1u  l=0.5u ad=0.3p as=0.3p pd=2.6u  ps=2.6u
xmn2  vbp   vbn  nres avss sg13_lv_nmos w=4u  l=0.5u ad=1.2p as=1.2p pd=8.6u  ps=8.6u
xrcore nres avss avss rppd w=1u l=44u

* start-up
* The pull-up is a long PMOS that is always on, so the start-up pull-down on vbp
* stays active until vbn has risen and xms3 discharges nstart.
xms2  nstart avss avdd avdd sg13_lv_pmos w=0.5u l=10u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xms3  nstart vbn  avss avss sg13_lv_nmos w=2u   l=0.5u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xms1  vbp   nstart avss avss sg13_lv_nmos w=0.5u l=1u  ad=0.15p as=0.15p pd=1.6u ps=1.6u

* ---------------------------------------------------------------
* cascode biases
* ---------------------------------------------------------------
* Each cascode bias sits one resistor drop from a unit diode. The drop I*R
* follows the overdrive of the constant-gm devices over corners.
xmp3  vbnc  vbp  avdd avdd sg13_lv_pmos w=4u  l=0.5u ad=1.2p as=1.2p pd=8.6u  ps=8.6u
xrnc  vbnc  nc1  avss rppd w=0.5u l=21u
xmn3  nc1   nc1  avss avss sg13_lv_nmos w=1u  l=0.5u ad=0.3p as=0.3p pd=2.6u  ps=2.6u
xmn4  vbpc  vbn  avss avss sg13_lv_nmos w=1u  l=0.5u ad=0.3p as=0.3p pd=2.6u  ps=2.6u
xrpc  pc1   vbpc avss rppd w=0.5u l=32u
xmp4  pc1   pc1  avdd avdd sg13_lv_pmos w=4u  l=0.5u ad=1.2p as=1.2p pd=8.6u  ps=8.6u

* bias decoupling
xcbn  vbn   avss cap_cmim w=10u l=10u
xcbp  avdd  vbp  cap_cmim w=10u l=10u

* ---------------------------------------------------------------
* vcmi reference and buffer
* ---------------------------------------------------------------
* Divider from avdd keeps the input pair's headroom constant over supply.
* At 0.267 of avdd the OTA tail keeps 50 mV at ss with bcs resistors, hot.
xrtop avdd  vref avss rppd w=0.5u l=66u
xrbot vref  avss avss rppd w=0.5u l=24u
xcref vref  avss cap_cmim w=20u l=20u

* level shifters, 5 uA each
* A PMOS pair at vcmi would have to drive the follower gate a Vgs above vcmi
* from drains that sit only a Vsg above it, which leaves it in triode. Both
* inputs are shifted up by matched followers and meet an NMOS pair instead.
xmsrb vrs   vbp  avdd avdd sg13_lv_pmos w=2u  l=0.5u ad=0.6p as=0.6p pd=4.6u  ps=4.6u
xmsr  vrs   vref avss vrs  sg13_lv_pmos w=8u  l=0.5u ad=2.4p as=2.4p pd=16.6u ps=16.6u
xmscb vcs   vbp  avdd avdd sg13_lv_pmos w=2u  l=0.5u ad=0.6p as=0.6p pd=4.6u  ps=4.6u
xmsc  vcs   vcmi avss vcs  sg13_lv_pmos w=8u  l=0.5u ad=2.4p as=2.4p pd=16.6u ps=16.6u

* error amplifier, 10 uA
xmet  etail vbn  avss avss sg13_lv_nmos w=1u  l=0.5u ad=0.3p as=0.3p pd=2.6u  ps=2.6u
* The pair is long against DIBL, and the wide mirror diode sits near the
* follower gate level, so vcmi stays within 8 mV of its divider over corners.
xmea  emir  vrs  etail avss sg13_lv_nmos w=4u l=1u ad=1.2p as=1.2p pd=8.6u ps=8.6u
xmeb  vfol  vcs  etail avss sg13_lv_nmos w=4u l=1u ad=1.2p as=1.2p pd=8.6u ps=8.6u
xmem1 emir  emir avdd avdd sg13_lv_pmos w=6u  l=0.5u ad=1.8p as=1.8p pd=12.6u ps=12.6u
xmem2 vfol  emir avdd avdd sg13_lv_pmos w=6u  l=0.5u ad=1.8p as=1.8p pd=12.6u ps=12.6u
xcfol vfol  avss cap_cmim w=36u l=36u

* flipped voltage follower, 45 uA
* vcmi can source only this current, so it carries the sampling network's
* average common-mode charge with room to spare. The shunt device is long so
* that its gate sits well above vcmi and keeps the follower saturated.
xmfs  nfvf  vbp  avdd avdd sg13_lv_pmos w=6u  l=0.5u ad=1.8p as=1.8p pd=12.6u ps=12.6u m=3
xmff  nfvf  vfol vcmi avss sg13_lv_nmos w=8u  l=0.5u ad=2.4p as=2.4p pd=16.6u ps=16.6u
xmfn  vcmi  nfvf avss avss sg13_lv_nmos w=2u  l=1u   ad=0.6p as=0.6p pd=4.6u  ps=4.6u

* vcmi decoupling
xcv1  vcmi  avss cap_cmim w=80u l=80u
xcv2  vcmi  avss cap_cmim w=80u l=80u
xcv3  vcmi  avss cap_cmim w=80u l=80u
xcv4  vcmi  avss cap_cmim w=80u l=80u
.ends thurs_bias
