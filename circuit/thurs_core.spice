* ---------------------------------------------------------------
* thurs_core.spice   capacitor arrays and sampling switches, drawn
* ---------------------------------------------------------------

.subckt thurs_core vinp vinn vcmi vcm
+ tap1 tap2 sap cfap gap tan1 tan2 san cfan gan
+ tbp1 tbp2 sbp cfbp gbp tbn1 tbn2 sbn cfbn gbn
+ ss bpa bpb trima0 trima1 trima2 trima3 trima4 trima5 trima6
+ trimb0 trimb1 trimb2 trimb3 trimb4 trimb5 trimb6 avdd avss

* ---------------------------------------------------------------
* shared sampling switch Ss
* ---------------------------------------------------------------

* Ss opens first, so its edge alone sets the sampling instant of both paths
xmssp       shp    ss     vcmi   avss  sg13_lv_nmos w=48u    l=0.13u ng=12 ad=14.4p as=14.4p pd=96.6u ps=96.6u  $ 71 ohm at ss_cold
xmssn       shn    ss     vcmi   avss  sg13_lv_nmos w=48u    l=0.13u ng=12 ad=14.4p as=14.4p pd=96.6u ps=96.6u

* ---------------------------------------------------------------
* path A, p side
* ---------------------------------------------------------------

* sampling and feedback capacitors
xcsap1      tap1   sap    cap_cmim w=12.86u l=12.86u  $ 250 fF
xcsap2      tap2   sap    cap_cmim w=12.86u l=12.86u
xcfap1      cfap   sap    cap_cmim w=12.86u l=12.86u  $ CF is CS minus the trim middle value
xcfap2      cfap   sap    cap_cmim w=12.33u l=12.33u

* input switches, gates from the bootstraps
xmiap1      vinp   gap     tap1   avss  sg13_lv_nmos w=24u    l=0.13u ng=6 ad=7.2p as=7.2p pd=48.6u ps=48.6u  $ width sets the tracking delay spread
xmiap2      vinp   gap     tap2   avss  sg13_lv_nmos w=24u    l=0.13u ng=6 ad=7.2p as=7.2p pd=48.6u ps=48.6u
xmiapf      vinp   gap     cfap   avss  sg13_lv_nmos w=48u    l=0.13u ng=12 ad=14.4p as=14.4p pd=96.6u ps=96.6u  $ twice the width for twice the capacitance

* bottom-plate switch
xmbpap      sap    bpa     shp    avss  sg13_lv_nmos w=40u    l=0.13u ng=10 ad=12p as=12p pd=80.6u ps=80.6u

* ---------------------------------------------------------------
* path A, n side
* ---------------------------------------------------------------

* sampling and feedback capacitors
xcsan1      tan1   san    cap_cmim w=12.86u l=12.86u
xcsan2      tan2   san    cap_cmim w=12.86u l=12.86u
xcfan1      cfan   san    cap_cmim w=12.86u l=12.86u
xcfan2      cfan   san    cap_cmim w=12.33u l=12.33u

* input switches, gates from the bootstraps
xmian1      vinn   gan     tan1   avss  sg13_lv_nmos w=24u    l=0.13u ng=6 ad=7.2p as=7.2p pd=48.6u ps=48.6u
xmian2      vinn   gan     tan2   avss  sg13_lv_nmos w=24u    l=0.13u ng=6 ad=7.2p as=7.2p pd=48.6u ps=48.6u
xmianf      vinn   gan     cfan   avss  sg13_lv_nmos w=48u    l=0.13u ng=12 ad=14.4p as=14.4p pd=96.6u ps=96.6u

* bottom-plate switch
xmbpan      san    bpa     shn    avss  sg13_lv_nmos w=40u    l=0.13u ng=10 ad=12p as=12p pd=80.6u ps=80.6u

* ---------------------------------------------------------------
* path B, p side
* ---------------------------------------------------------------

* sampling and feedback capacitors
xcsbp1      tbp1   sbp    cap_cmim w=12.86u l=12.86u
xcsbp2      tbp2   sbp    cap_cmim w=12.86u l=12.86u
xcfbp1      cfbp   sbp    cap_cmim w=12.86u l=12.86u
xcfbp2      cfbp   sbp    cap_cmim w=12.33u l=12.33u

* input switches, gates from the bootstraps
xmibp1      vinp   gbp     tbp1   avss  sg13_lv_nmos w=24u    l=0.13u ng=6 ad=7.2p as=7.2p pd=48.6u ps=48.6u
xmibp2      vinp   gbp     tbp2   avss  sg13_lv_nmos w=24u    l=0.13u ng=6 ad=7.2p as=7.2p pd=48.6u ps=48.6u
xmibpf      vinp   gbp     cfbp   avss  sg13_lv_nmos w=48u    l=0.13u ng=12 ad=14.4p as=14.4p pd=96.6u ps=96.6u

* bottom-plate switch
xmbpbp      sbp    bpb     shp    avss  sg13_lv_nmos w=40u    l=0.13u ng=10 ad=12p as=12p pd=80.6u ps=80.6u

* ---------------------------------------------------------------
* path B, n side
* ---------------------------------------------------------------

* sampling and feedback capacitors
xcsbn1      tbn1   sbn    cap_cmim w=12.86u l=12.86u
xcsbn2      tbn2   sbn    cap_cmim w=12.86u l=12.86u
xcfbn1      cfbn   sbn    cap_cmim w=12.86u l=12.86u
xcfbn2      cfbn   sbn    cap_cmim w=12.33u l=12.33u

* input switches, gates from the bootstraps
xmibn1      vinn   gbn     tbn1   avss  sg13_lv_nmos w=24u    l=0.13u ng=6 ad=7.2p as=7.2p pd=48.6u ps=48.6u
xmibn2      vinn   gbn     tbn2   avss  sg13_lv_nmos w=24u    l=0.13u ng=6 ad=7.2p as=7.2p pd=48.6u ps=48.6u
xmibnf      vinn   gbn     cfbn   avss  sg13_lv_nmos w=48u    l=0.13u ng=12 ad=14.4p as=14.4p pd=96.6u ps=96.6u

* bottom-plate switch
xmbpbn      sbn    bpb     shn    avss  sg13_lv_nmos w=40u    l=0.13u ng=10 ad=12p as=12p pd=80.6u ps=80.6u

* ---------------------------------------------------------------
* bridged trim arrays
* ---------------------------------------------------------------

* The bridge sits on the outer plate, so every selection switch works near
* vcmi. The bridge node keeps the same total capacitance for every code, which
* makes the added CF exactly linear in the code. The bridge node is reset
* through the bottom-plate switch, so it samples with the shared instant.
* Unselected units go to avss, where their switches have the most overdrive.

* trim array, path A p
xcbrap     cfap   xap    cap_cmim w=5.247u l=5.247u  $ 42 fF, 0.31 fF per code
xmrstap     xap    bpa    shp    avss  sg13_lv_nmos w=2u     l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xcu0ap     xap    u0ap   cap_cmim w=2u l=2u m=1  $ 2 um units, 6.3 fF each
xmsel0ap    u0ap   trima0 sap    avss  sg13_lv_nmos w=0.5u   l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xmun0ap     u0ap   tba0   avss   avss  sg13_lv_nmos w=0.5u   l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xcu1ap     xap    u1ap   cap_cmim w=2u l=2u m=2
xmsel1ap    u1ap   trima1 sap    avss  sg13_lv_nmos w=0.5u   l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xmun1ap     u1ap   tba1   avss   avss  sg13_lv_nmos w=0.5u   l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xcu2ap     xap    u2ap   cap_cmim w=2u l=2u m=4
xmsel2ap    u2ap   trima2 sap    avss  sg13_lv_nmos w=0.5u   l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xmun2ap     u2ap   tba2   avss   avss  sg13_lv_nmos w=0.5u   l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xcu3ap     xap    u3ap   cap_cmim w=2u l=2u m=8
xmsel3ap    u3ap   trima3 sap    avss  sg13_lv_nmos w=1u     l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmun3ap     u3ap   tba3   avss   avss  sg13_lv_nmos w=1u     l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xcu4ap     xap    u4ap   cap_cmim w=2u l=2u m=16
xmsel4ap    u4ap   trima4 sap    avss  sg13_lv_nmos w=2u     l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmun4ap     u4ap   tba4   avss   avss  sg13_lv_nmos w=2u     l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xcu5ap     xap    u5ap   cap_cmim w=2u l=2u m=32
xmsel5ap    u5ap   trima5 sap    avss  sg13_lv_nmos w=4u     l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u
xmun5ap     u5ap   tba5   avss   avss  sg13_lv_nmos w=4u     l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u
xcu6ap     xap    u6ap   cap_cmim w=2u l=2u m=64
xmsel6ap    u6ap   trima6 sap    avss  sg13_lv_nmos w=8u     l=0.13u ng=2 ad=2.4p as=2.4p pd=16.6u ps=16.6u
xmun6ap     u6ap   tba6   avss   avss  sg13_lv_nmos w=8u     l=0.13u ng=2 ad=2.4p as=2.4p pd=16.6u ps=16.6u

* trim array, path A n
xcbran     cfan   xan    cap_cmim w=5.247u l=5.247u
xmrstan     xan    bpa    shn    avss  sg13_lv_nmos w=2u     l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xcu0an     xan    u0an   cap_cmim w=2u l=2u m=1
xmsel0an    u0an   trima0 san    avss  sg13_lv_nmos w=0.5u   l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xmun0an     u0an   tba0   avss   avss  sg13_lv_nmos w=0.5u   l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xcu1an     xan    u1an   cap_cmim w=2u l=2u m=2
xmsel1an    u1an   trima1 san    avss  sg13_lv_nmos w=0.5u   l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xmun1an     u1an   tba1   avss   avss  sg13_lv_nmos w=0.5u   l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xcu2an     xan    u2an   cap_cmim w=2u l=2u m=4
xmsel2an    u2an   trima2 san    avss  sg13_lv_nmos w=0.5u   l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xmun2an     u2an   tba2   avss   avss  sg13_lv_nmos w=0.5u   l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xcu3an     xan    u3an   cap_cmim w=2u l=2u m=8
xmsel3an    u3an   trima3 san    avss  sg13_lv_nmos w=1u     l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmun3an     u3an   tba3   avss   avss  sg13_lv_nmos w=1u     l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xcu4an     xan    u4an   cap_cmim w=2u l=2u m=16
xmsel4an    u4an   trima4 san    avss  sg13_lv_nmos w=2u     l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmun4an     u4an   tba4   avss   avss  sg13_lv_nmos w=2u     l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xcu5an     xan    u5an   cap_cmim w=2u l=2u m=32
xmsel5an    u5an   trima5 san    avss  sg13_lv_nmos w=4u     l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u
xmun5an     u5an   tba5   avss   avss  sg13_lv_nmos w=4u     l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u
xcu6an     xan    u6an   cap_cmim w=2u l=2u m=64
xmsel6an    u6an   trima6 san    avss  sg13_lv_nmos w=8u     l=0.13u ng=2 ad=2.4p as=2.4p pd=16.6u ps=16.6u
xmun6an     u6an   tba6   avss   avss  sg13_lv_nmos w=8u     l=0.13u ng=2 ad=2.4p as=2.4p pd=16.6u ps=16.6u

* trim array, path B p
xcbrbp     cfbp   xbp    cap_cmim w=5.247u l=5.247u
xmrstbp     xbp    bpb    shp    avss  sg13_lv_nmos w=2u     l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xcu0bp     xbp    u0bp   cap_cmim w=2u l=2u m=1
xmsel0bp    u0bp   trimb0 sbp    avss  sg13_lv_nmos w=0.5u   l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xmun0bp     u0bp   tbb0   avss   avss  sg13_lv_nmos w=0.5u   l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xcu1bp     xbp    u1bp   cap_cmim w=2u l=2u m=2
xmsel1bp    u1bp   trimb1 sbp    avss  sg13_lv_nmos w=0.5u   l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xmun1bp     u1bp   tbb1   avss   avss  sg13_lv_nmos w=0.5u   l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xcu2bp     xbp    u2bp   cap_cmim w=2u l=2u m=4
xmsel2bp    u2bp   trimb2 sbp    avss  sg13_lv_nmos w=0.5u   l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xmun2bp     u2bp   tbb2   avss   avss  sg13_lv_nmos w=0.5u   l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xcu3bp     xbp    u3bp   cap_cmim w=2u l=2u m=8
xmsel3bp    u3bp   trimb3 sbp    avss  sg13_lv_nmos w=1u     l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmun3bp     u3bp   tbb3   avss   avss  sg13_lv_nmos w=1u     l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xcu4bp     xbp    u4bp   cap_cmim w=2u l=2u m=16
xmsel4bp    u4bp   trimb4 sbp    avss  sg13_lv_nmos w=2u     l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmun4bp     u4bp   tbb4   avss   avss  sg13_lv_nmos w=2u     l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xcu5bp     xbp    u5bp   cap_cmim w=2u l=2u m=32
xmsel5bp    u5bp   trimb5 sbp    avss  sg13_lv_nmos w=4u     l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u
xmun5bp     u5bp   tbb5   avss   avss  sg13_lv_nmos w=4u     l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u
xcu6bp     xbp    u6bp   cap_cmim w=2u l=2u m=64
xmsel6bp    u6bp   trimb6 sbp    avss  sg13_lv_nmos w=8u     l=0.13u ng=2 ad=2.4p as=2.4p pd=16.6u ps=16.6u
xmun6bp     u6bp   tbb6   avss   avss  sg13_lv_nmos w=8u     l=0.13u ng=2 ad=2.4p as=2.4p pd=16.6u ps=16.6u

* trim array, path B n
xcbrbn     cfbn   xbn    cap_cmim w=5.247u l=5.247u
xmrstbn     xbn    bpb    shn    avss  sg13_lv_nmos w=2u     l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xcu0bn     xbn    u0bn   cap_cmim w=2u l=2u m=1
xmsel0bn    u0bn   trimb0 sbn    avss  sg13_lv_nmos w=0.5u   l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xmun0bn     u0bn   tbb0   avss   avss  sg13_lv_nmos w=0.5u   l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xcu1bn     xbn    u1bn   cap_cmim w=2u l=2u m=2
xmsel1bn    u1bn   trimb1 sbn    avss  sg13_lv_nmos w=0.5u   l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xmun1bn     u1bn   tbb1   avss   avss  sg13_lv_nmos w=0.5u   l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xcu2bn     xbn    u2bn   cap_cmim w=2u l=2u m=4
xmsel2bn    u2bn   trimb2 sbn    avss  sg13_lv_nmos w=0.5u   l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xmun2bn     u2bn   tbb2   avss   avss  sg13_lv_nmos w=0.5u   l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xcu3bn     xbn    u3bn   cap_cmim w=2u l=2u m=8
xmsel3bn    u3bn   trimb3 sbn    avss  sg13_lv_nmos w=1u     l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmun3bn     u3bn   tbb3   avss   avss  sg13_lv_nmos w=1u     l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xcu4bn     xbn    u4bn   cap_cmim w=2u l=2u m=16
xmsel4bn    u4bn   trimb4 sbn    avss  sg13_lv_nmos w=2u     l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmun4bn     u4bn   tbb4   avss   avss  sg13_lv_nmos w=2u     l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xcu5bn     xbn    u5bn   cap_cmim w=2u l=2u m=32
xmsel5bn    u5bn   trimb5 sbn    avss  sg13_lv_nmos w=4u     l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u
xmun5bn     u5bn   tbb5   avss   avss  sg13_lv_nmos w=4u     l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u
xcu6bn     xbn    u6bn   cap_cmim w=2u l=2u m=64
xmsel6bn    u6bn   trimb6 sbn    avss  sg13_lv_nmos w=8u     l=0.13u ng=2 ad=2.4p as=2.4p pd=16.6u ps=16.6u
xmun6bn     u6bn   tbb6   avss   avss  sg13_lv_nmos w=8u     l=0.13u ng=2 ad=2.4p as=2.4p pd=16.6u ps=16.6u

* trim bit inverters, path A
xmip0a      tba0   trima0 avdd   avdd  sg13_lv_pmos w=0.5u   l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xmin0a      tba0   trima0 avss   avss  sg13_lv_nmos w=0.3u   l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
xmip1a      tba1   trima1 avdd   avdd  sg13_lv_pmos w=0.5u   l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xmin1a      tba1   trima1 avss   avss  sg13_lv_nmos w=0.3u   l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
xmip2a      tba2   trima2 avdd   avdd  sg13_lv_pmos w=0.5u   l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xmin2a      tba2   trima2 avss   avss  sg13_lv_nmos w=0.3u   l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
xmip3a      tba3   trima3 avdd   avdd  sg13_lv_pmos w=0.5u   l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xmin3a      tba3   trima3 avss   avss  sg13_lv_nmos w=0.3u   l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
xmip4a      tba4   trima4 avdd   avdd  sg13_lv_pmos w=0.5u   l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xmin4a      tba4   trima4 avss   avss  sg13_lv_nmos w=0.3u   l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
xmip5a      tba5   trima5 avdd   avdd  sg13_lv_pmos w=0.5u   l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xmin5a      tba5   trima5 avss   avss  sg13_lv_nmos w=0.3u   l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
xmip6a      tba6   trima6 avdd   avdd  sg13_lv_pmos w=0.5u   l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xmin6a      tba6   trima6 avss   avss  sg13_lv_nmos w=0.3u   l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u

* trim bit inverters, path B
xmip0b      tbb0   trimb0 avdd   avdd  sg13_lv_pmos w=0.5u   l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xmin0b      tbb0   trimb0 avss   avss  sg13_lv_nmos w=0.3u   l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
xmip1b      tbb1   trimb1 avdd   avdd  sg13_lv_pmos w=0.5u   l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xmin1b      tbb1   trimb1 avss   avss  sg13_lv_nmos w=0.3u   l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
xmip2b      tbb2   trimb2 avdd   avdd  sg13_lv_pmos w=0.5u   l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xmin2b      tbb2   trimb2 avss   avss  sg13_lv_nmos w=0.3u   l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
xmip3b      tbb3   trimb3 avdd   avdd  sg13_lv_pmos w=0.5u   l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xmin3b      tbb3   trimb3 avss   avss  sg13_lv_nmos w=0.3u   l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
xmip4b      tbb4   trimb4 avdd   avdd  sg13_lv_pmos w=0.5u   l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xmin4b      tbb4   trimb4 avss   avss  sg13_lv_nmos w=0.3u   l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
xmip5b      tbb5   trimb5 avdd   avdd  sg13_lv_pmos w=0.5u   l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xmin5b      tbb5   trimb5 avss   avss  sg13_lv_nmos w=0.3u   l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
xmip6b      tbb6   trimb6 avdd   avdd  sg13_lv_pmos w=0.5u   l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xmin6b      tbb6   trimb6 avss   avss  sg13_lv_nmos w=0.3u   l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u

* dummies tied to vcm are drawn around the arrays and dropped by LVS
.ends thurs_core
