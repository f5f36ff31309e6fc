* ---------------------------------------------------------------
* thurs_ota.spice   folded-cascode OTA with class-AB output
* ---------------------------------------------------------------
.subckt thurs_ota sump sumn voutp voutn ama ama_b amb amb_b
+ vbp vbpc vbn vbnc vcmp avdd avss

* Wide devices are 10 um fingers with m, because the kit's model gives far too
* little current for a single device much wider than 10 um.

* ---------------------------------------------------------------
* input pair and tail, 200 uA
* ---------------------------------------------------------------
xmt    ntail  vbp    avdd   avdd  sg13_lv_pmos w=10u l=0.5u ad=3p as=3p pd=20.6u ps=20.6u m=8
* sump drives branch a, which drives voutn, so voutp falls when sump rises
xmia   fa     sump   ntail  avdd  sg13_lv_pmos w=10u l=0.15u ad=3p as=3p pd=20.6u ps=20.6u m=6
xmib   fb     sumn   ntail  avdd  sg13_lv_pmos w=10u l=0.15u ad=3p as=3p pd=20.6u ps=20.6u m=6

* ---------------------------------------------------------------
* folded cascode, 55 uA per branch
* ---------------------------------------------------------------
xmsa   fa     vbn    avss   avss  sg13_lv_nmos w=6u l=0.5u ad=1.8p as=1.8p pd=12.6u ps=12.6u m=2
xmsb   fb     vbn    avss   avss  sg13_lv_nmos w=6u l=0.5u ad=1.8p as=1.8p pd=12.6u ps=12.6u m=2
xmnca  n1a    vbnc   fa     avss  sg13_lv_nmos w=10u l=0.7u ad=3p as=3p pd=20.6u ps=20.6u m=4
xmncb  n1b    vbnc   fb     avss  sg13_lv_nmos w=10u l=0.7u ad=3p as=3p pd=20.6u ps=20.6u m=4
xmpca  n1a    vbpc   pa     avdd  sg13_lv_pmos w=10u l=0.4u ad=3p as=3p pd=20.6u ps=20.6u m=10
xmpcb  n1b    vbpc   pb     avdd  sg13_lv_pmos w=10u l=0.4u ad=3p as=3p pd=20.6u ps=20.6u m=10
* top sources, set by the common-mode loop
xmpma  pa     vcmp   avdd   avdd  sg13_lv_pmos w=9.5u l=0.5u ad=2.85p as=2.85p pd=19.6u ps=19.6u m=4
xmpmb  pb     vcmp   avdd   avdd  sg13_lv_pmos w=9.5u l=0.5u ad=2.85p as=2.85p pd=19.6u ps=19.6u m=4

* ---------------------------------------------------------------
* class-AB output, about 280 uA per side
* ---------------------------------------------------------------
xmonp  voutp  n1b    avss   avss  sg13_lv_nmos w=3.75u l=0.5u ad=1.13p as=1.13p pd=8.1u ps=8.1u m=3
xmopp  voutp  p1b    avdd   avdd  sg13_lv_pmos w=8u l=0.4u ad=2.4p as=2.4p pd=16.6u ps=16.6u m=6
xmonn  voutn  n1a    avss   avss  sg13_lv_nmos w=3.75u l=0.5u ad=1.13p as=1.13p pd=8.1u ps=8.1u m=3
xmopn  voutn  p1a    avdd   avdd  sg13_lv_pmos w=8u l=0.4u ad=2.4p as=2.4p pd=16.6u ps=16.6u m=6

* Miller compensation with nulling resistor
xccp   voutp  nzb    cap_cmim w=22.5u l=22.5u
xrzp   nzb    n1b    avss  rppd w=2u l=3u
xccn   voutn  nza    cap_cmim w=22.5u l=22.5u
xrzn   nza    n1a    avss  rppd w=2u l=3u

* level shift to the PMOS gates
xclsb  p1b    n1b    cap_cmim w=18u l=18u
xclsa  p1a    n1a    cap_cmim w=18u l=18u

* ---------------------------------------------------------------
* quiescent-current replicas, 1/24 of the output devices
* ---------------------------------------------------------------
xmrps  vgn    vbp    avdd   avdd  sg13_lv_pmos w=4u  l=0.5u ad=1.2p as=1.2p pd=8.6u ps=8.6u
xmrn   vgn    vgn    avss   avss  sg13_lv_nmos w=0.47u l=0.5u ad=0.141p as=0.141p pd=1.54u ps=1.54u
xmrns  vgp    vbn    avss   avss  sg13_lv_nmos w=1u  l=0.5u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmrp   vgp    vgp    avdd   avdd  sg13_lv_pmos w=2u  l=0.4u ad=0.6p as=0.6p pd=4.6u ps=4.6u

* ---------------------------------------------------------------
* level-shift refresh, set A across the shift while ama is high
* ---------------------------------------------------------------
* set A, side a
xcraa    rtaa   rbaa   cap_cmim w=8u l=8u
xsaa1n    rtaa   ama    p1a    avss  sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xsaa1p    rtaa   ama_b  p1a    avdd  sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xsaa2n    rbaa   ama    n1a    avss  sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xsaa2p    rbaa   ama_b  n1a    avdd  sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xsaa3n    rtaa   amb    vgp    avss  sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xsaa3p    rtaa   amb_b  vgp    avdd  sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xsaa4n    rbaa   amb    vgn    avss  sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xsaa4p    rbaa   amb_b  vgn    avdd  sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u

* set B, side a
xcrba    rtba   rbba   cap_cmim w=8u l=8u
xsba1n    rtba   amb    p1a    avss  sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xsba1p    rtba   amb_b  p1a    avdd  sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xsba2n    rbba   amb    n1a    avss  sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xsba2p    rbba   amb_b  n1a    avdd  sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xsba3n    rtba   ama    vgp    avss  sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xsba3p    rtba   ama_b  vgp    avdd  sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xsba4n    rbba   ama    vgn    avss  sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xsba4p    rbba   ama_b  vgn    avdd  sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u

* set A, side b
xcrab    rtab   rbab   cap_cmim w=8u l=8u
xsab1n    rtab   ama    p1b    avss  sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xsab1p    rtab   ama_b  p1b    avdd  sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xsab2n    rbab   ama    n1b    avss  sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xsab2p    rbab   ama_b  n1b    avdd  sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xsab3n    rtab   amb    vgp    avss  sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xsab3p    rtab   amb_b  vgp    avdd  sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xsab4n    rbab   amb    vgn    avss  sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xsab4p    rbab   amb_b  vgn    avdd  sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u

* set B, side b
xcrbb    rtbb   rbbb   cap_cmim w=8u l=8u
xsbb1n    rtbb   amb    p1b    avss  sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xsbb1p    rtbb   amb_b  p1b    avdd  sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xsbb2n    rbbb   amb    n1b    avss  sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xsbb2p    rbbb   amb_b  n1b    avdd  sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xsbb3n    rtbb   ama    vgp    avss  sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xsbb3p    rtbb   ama_b  vgp    avdd  sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xsbb4n    rbbb   ama    vgn    avss  sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xsbb4p    rbbb   ama_b  vgn    avdd  sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
.ends thurs_ota
