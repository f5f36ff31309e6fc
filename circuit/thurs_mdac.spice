* ---------------------------------------------------------------
* thurs_mdac.spice   double-sampled 1.5-bit MDAC switched-capacitor core
* ---------------------------------------------------------------

.subckt thurs_mdac vinp vinn sump sumn voutp voutn vrefp vrefn vcmi
+ shp shn sap san sbp sbn cfap cfan cfbp cfbn
+ ss bpa bpb smpa smpa_b smpb smpb_b ama ama_b amb amb_b
+ ua_p1 ua_p2 ua_n1 ua_n2 da_p1 da_p2 da_n1 da_n2
+ ub_p1 ub_p2 ub_n1 ub_n2 db_p1 db_p2 db_n1 db_n2 avdd avss

* ---------------------------------------------------------------
* shared sampling switch Ss
* ---------------------------------------------------------------

* Ss opens first, so its edge alone sets the sampling instant of both paths
xmssp       shp    ss      vcmi   avss  sg13_lv_nmos w=48u    l=0.13u ng=12 ad=14.4p as=14.4p pd=96.6u ps=96.6u  $ 71 ohm at ss_cold
xmssn       shn    ss      vcmi   avss  sg13_lv_nmos w=48u    l=0.13u ng=12 ad=14.4p as=14.4p pd=96.6u ps=96.6u

* ---------------------------------------------------------------
* path A, p side
* ---------------------------------------------------------------

* sampling and feedback capacitors
xcsap1      tap1   sap    cap_cmim w=12.86u l=12.86u  $ 250 fF
xcsap2      tap2   sap    cap_cmim w=12.86u l=12.86u
xcfap1      cfap   sap    cap_cmim w=12.86u l=12.86u  $ CF is CS minus the trim middle value
xcfap2      cfap   sap    cap_cmim w=12.33u l=12.33u

* bootstrapped input switches
xmiap1      vinp   gap     tap1   avss  sg13_lv_nmos w=24u    l=0.13u ng=6 ad=7.2p as=7.2p pd=48.6u ps=48.6u  $ width sets the tracking delay spread
xmiap2      vinp   gap     tap2   avss  sg13_lv_nmos w=24u    l=0.13u ng=6 ad=7.2p as=7.2p pd=48.6u ps=48.6u
xmiapf      vinp   gap     cfap   avss  sg13_lv_nmos w=48u    l=0.13u ng=12 ad=14.4p as=14.4p pd=96.6u ps=96.6u  $ twice the width for twice the capacitance

* input bootstrap
xcbootiap   ctiap  cbiap  cap_cmim w=28u l=28u  $ holds avdd across the gate
xmchgiap    ctiap  gap     avdd   ctiap sg13_lv_pmos w=2u     l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ well on the boosted plate
xmbotiap    cbiap  smpa_b  avss   avss  sg13_lv_nmos w=2u     l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmtopiap    ctiap  ckiap   gap    ctiap sg13_lv_pmos w=6u     l=0.13u ng=2 ad=1.8p as=1.8p pd=12.6u ps=12.6u
xmkciap     ckiap  smpa    avdd   avdd  sg13_lv_pmos w=1u     l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmkbiap     ckiap  smpa    cbiap  avss  sg13_lv_nmos w=1u     l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ starts the boost from the grounded plate
xmkaiap     ckiap  gap     cbiap  avss  sg13_lv_nmos w=1u     l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xminiap     vinp   gap     cbiap  avss  sg13_lv_nmos w=6u     l=0.13u ng=2 ad=1.8p as=1.8p pd=12.6u ps=12.6u
xmprotiap   gap    avdd    cmiap  avss  sg13_lv_nmos w=4u     l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u  $ splits the boosted gate voltage
xmoffiap    cmiap  smpa_b  avss   avss  sg13_lv_nmos w=4u     l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u

* bottom-plate and summing-node switches
xmbpap      sap    bpa     shp    avss  sg13_lv_nmos w=40u    l=0.13u ng=10 ad=12p as=12p pd=80.6u ps=80.6u
xmsumap     sap    ama     sump   avss  sg13_lv_nmos w=30u    l=0.13u ng=8 ad=9p as=9p pd=60.6u ps=60.6u  $ 120 ohm at ss_cold, pole far above 300 MHz

* CF flip switch and its bootstrap
xmflap      voutp  fap     cfap   avss  sg13_lv_nmos w=20u    l=0.13u ng=5 ad=6p as=6p pd=40.6u ps=40.6u
xcbootfap   ctfap  cbfap  cap_cmim w=16u l=16u
xmchgfap    ctfap  fap     avdd   ctfap sg13_lv_pmos w=2u     l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmbotfap    cbfap  ama_b   avss   avss  sg13_lv_nmos w=2u     l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmtopfap    ctfap  ckfap   fap    ctfap sg13_lv_pmos w=3u     l=0.13u ad=0.9p as=0.9p pd=6.6u ps=6.6u
xmkcfap     ckfap  ama     avdd   avdd  sg13_lv_pmos w=1u     l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmkbfap     ckfap  ama     cbfap  avss  sg13_lv_nmos w=1u     l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmkafap     ckfap  fap     cbfap  avss  sg13_lv_nmos w=1u     l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xminfap     voutp  fap     cbfap  avss  sg13_lv_nmos w=3u     l=0.13u ad=0.9p as=0.9p pd=6.6u ps=6.6u
xmprotfap   fap    avdd    cmfap  avss  sg13_lv_nmos w=4u     l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u
xmofffap    cmfap  ama_b   avss   avss  sg13_lv_nmos w=4u     l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u

* DAC switches
* These must open after the summing-node switch. Opened first, their channel
* charge lands on the OTA input and carries into the other path's residue.
xmdpap1     tap1   ua_p1   vrefp  avdd  sg13_lv_pmos w=32u    l=0.13u ng=8 ad=9.6p as=9.6p pd=64.6u ps=64.6u  $ 195 ohm at 0.8 V, ss_cold
xmdnap1     tap1   da_p1   vrefn  avss  sg13_lv_nmos w=16u    l=0.13u ng=4 ad=4.8p as=4.8p pd=32.6u ps=32.6u
xmdpap2     tap2   ua_p2   vrefp  avdd  sg13_lv_pmos w=32u    l=0.13u ng=8 ad=9.6p as=9.6p pd=64.6u ps=64.6u
xmdnap2     tap2   da_p2   vrefn  avss  sg13_lv_nmos w=16u    l=0.13u ng=4 ad=4.8p as=4.8p pd=32.6u ps=32.6u

* ---------------------------------------------------------------
* path A, n side
* ---------------------------------------------------------------

* sampling and feedback capacitors
xcsan1      tan1   san    cap_cmim w=12.86u l=12.86u
xcsan2      tan2   san    cap_cmim w=12.86u l=12.86u
xcfan1      cfan   san    cap_cmim w=12.86u l=12.86u
xcfan2      cfan   san    cap_cmim w=12.33u l=12.33u

* bootstrapped input switches
xmian1      vinn   gan     tan1   avss  sg13_lv_nmos w=24u    l=0.13u ng=6 ad=7.2p as=7.2p pd=48.6u ps=48.6u
xmian2      vinn   gan     tan2   avss  sg13_lv_nmos w=24u    l=0.13u ng=6 ad=7.2p as=7.2p pd=48.6u ps=48.6u
xmianf      vinn   gan     cfan   avss  sg13_lv_nmos w=48u    l=0.13u ng=12 ad=14.4p as=14.4p pd=96.6u ps=96.6u

* input bootstrap
xcbootian   ctian  cbian  cap_cmim w=28u l=28u
xmchgian    ctian  gan     avdd   ctian sg13_lv_pmos w=2u     l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmbotian    cbian  smpa_b  avss   avss  sg13_lv_nmos w=2u     l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmtopian    ctian  ckian   gan    ctian sg13_lv_pmos w=6u     l=0.13u ng=2 ad=1.8p as=1.8p pd=12.6u ps=12.6u
xmkcian     ckian  smpa    avdd   avdd  sg13_lv_pmos w=1u     l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmkbian     ckian  smpa    cbian  avss  sg13_lv_nmos w=1u     l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmkaian     ckian  gan     cbian  avss  sg13_lv_nmos w=1u     l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xminian     vinn   gan     cbian  avss  sg13_lv_nmos w=6u     l=0.13u ng=2 ad=1.8p as=1.8p pd=12.6u ps=12.6u
xmprotian   gan    avdd    cmian  avss  sg13_lv_nmos w=4u     l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u
xmoffian    cmian  smpa_b  avss   avss  sg13_lv_nmos w=4u     l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u

* bottom-plate and summing-node switches
xmbpan      san    bpa     shn    avss  sg13_lv_nmos w=40u    l=0.13u ng=10 ad=12p as=12p pd=80.6u ps=80.6u
xmsuman     san    ama     sumn   avss  sg13_lv_nmos w=30u    l=0.13u ng=8 ad=9p as=9p pd=60.6u ps=60.6u

* CF flip switch and its bootstrap
xmflan      voutn  fan     cfan   avss  sg13_lv_nmos w=20u    l=0.13u ng=5 ad=6p as=6p pd=40.6u ps=40.6u
xcbootfan   ctfan  cbfan  cap_cmim w=16u l=16u
xmchgfan    ctfan  fan     avdd   ctfan sg13_lv_pmos w=2u     l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmbotfan    cbfan  ama_b   avss   avss  sg13_lv_nmos w=2u     l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmtopfan    ctfan  ckfan   fan    ctfan sg13_lv_pmos w=3u     l=0.13u ad=0.9p as=0.9p pd=6.6u ps=6.6u
xmkcfan     ckfan  ama     avdd   avdd  sg13_lv_pmos w=1u     l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmkbfan     ckfan  ama     cbfan  avss  sg13_lv_nmos w=1u     l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmkafan     ckfan  fan     cbfan  avss  sg13_lv_nmos w=1u     l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xminfan     voutn  fan     cbfan  avss  sg13_lv_nmos w=3u     l=0.13u ad=0.9p as=0.9p pd=6.6u ps=6.6u
xmprotfan   fan    avdd    cmfan  avss  sg13_lv_nmos w=4u     l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u
xmofffan    cmfan  ama_b   avss   avss  sg13_lv_nmos w=4u     l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u

* DAC switches
xmdpan1     tan1   ua_n1   vrefp  avdd  sg13_lv_pmos w=32u    l=0.13u ng=8 ad=9.6p as=9.6p pd=64.6u ps=64.6u
xmdnan1     tan1   da_n1   vrefn  avss  sg13_lv_nmos w=16u    l=0.13u ng=4 ad=4.8p as=4.8p pd=32.6u ps=32.6u
xmdpan2     tan2   ua_n2   vrefp  avdd  sg13_lv_pmos w=32u    l=0.13u ng=8 ad=9.6p as=9.6p pd=64.6u ps=64.6u
xmdnan2     tan2   da_n2   vrefn  avss  sg13_lv_nmos w=16u    l=0.13u ng=4 ad=4.8p as=4.8p pd=32.6u ps=32.6u

* ---------------------------------------------------------------
* path B, p side
* ---------------------------------------------------------------

* sampling and feedback capacitors
xcsbp1      tbp1   sbp    cap_cmim w=12.86u l=12.86u
xcsbp2      tbp2   sbp    cap_cmim w=12.86u l=12.86u
xcfbp1      cfbp   sbp    cap_cmim w=12.86u l=12.86u
xcfbp2      cfbp   sbp    cap_cmim w=12.33u l=12.33u

* bootstrapped input switches
xmibp1      vinp   gbp     tbp1   avss  sg13_lv_nmos w=24u    l=0.13u ng=6 ad=7.2p as=7.2p pd=48.6u ps=48.6u
xmibp2      vinp   gbp     tbp2   avss  sg13_lv_nmos w=24u    l=0.13u ng=6 ad=7.2p as=7.2p pd=48.6u ps=48.6u
xmibpf      vinp   gbp     cfbp   avss  sg13_lv_nmos w=48u    l=0.13u ng=12 ad=14.4p as=14.4p pd=96.6u ps=96.6u

* input bootstrap
xcbootibp   ctibp  cbibp  cap_cmim w=28u l=28u
xmchgibp    ctibp  gbp     avdd   ctibp sg13_lv_pmos w=2u     l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmbotibp    cbibp  smpb_b  avss   avss  sg13_lv_nmos w=2u     l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmtopibp    ctibp  ckibp   gbp    ctibp sg13_lv_pmos w=6u     l=0.13u ng=2 ad=1.8p as=1.8p pd=12.6u ps=12.6u
xmkcibp     ckibp  smpb    avdd   avdd  sg13_lv_pmos w=1u     l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmkbibp     ckibp  smpb    cbibp  avss  sg13_lv_nmos w=1u     l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmkaibp     ckibp  gbp     cbibp  avss  sg13_lv_nmos w=1u     l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xminibp     vinp   gbp     cbibp  avss  sg13_lv_nmos w=6u     l=0.13u ng=2 ad=1.8p as=1.8p pd=12.6u ps=12.6u
xmprotibp   gbp    avdd    cmibp  avss  sg13_lv_nmos w=4u     l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u
xmoffibp    cmibp  smpb_b  avss   avss  sg13_lv_nmos w=4u     l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u

* bottom-plate and summing-node switches
xmbpbp      sbp    bpb     shp    avss  sg13_lv_nmos w=40u    l=0.13u ng=10 ad=12p as=12p pd=80.6u ps=80.6u
xmsumbp     sbp    amb     sump   avss  sg13_lv_nmos w=30u    l=0.13u ng=8 ad=9p as=9p pd=60.6u ps=60.6u

* CF flip switch and its bootstrap
xmflbp      voutp  fbp     cfbp   avss  sg13_lv_nmos w=20u    l=0.13u ng=5 ad=6p as=6p pd=40.6u ps=40.6u
xcbootfbp   ctfbp  cbfbp  cap_cmim w=16u l=16u
xmchgfbp    ctfbp  fbp     avdd   ctfbp sg13_lv_pmos w=2u     l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmbotfbp    cbfbp  amb_b   avss   avss  sg13_lv_nmos w=2u     l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmtopfbp    ctfbp  ckfbp   fbp    ctfbp sg13_lv_pmos w=3u     l=0.13u ad=0.9p as=0.9p pd=6.6u ps=6.6u
xmkcfbp     ckfbp  amb     avdd   avdd  sg13_lv_pmos w=1u     l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmkbfbp     ckfbp  amb     cbfbp  avss  sg13_lv_nmos w=1u     l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmkafbp     ckfbp  fbp     cbfbp  avss  sg13_lv_nmos w=1u     l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xminfbp     voutp  fbp     cbfbp  avss  sg13_lv_nmos w=3u     l=0.13u ad=0.9p as=0.9p pd=6.6u ps=6.6u
xmprotfbp   fbp    avdd    cmfbp  avss  sg13_lv_nmos w=4u     l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u
xmofffbp    cmfbp  amb_b   avss   avss  sg13_lv_nmos w=4u     l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u

* DAC switches
xmdpbp1     tbp1   ub_p1   vrefp  avdd  sg13_lv_pmos w=32u    l=0.13u ng=8 ad=9.6p as=9.6p pd=64.6u ps=64.6u
xmdnbp1     tbp1   db_p1   vrefn  avss  sg13_lv_nmos w=16u    l=0.13u ng=4 ad=4.8p as=4.8p pd=32.6u ps=32.6u
xmdpbp2     tbp2   ub_p2   vrefp  avdd  sg13_lv_pmos w=32u    l=0.13u ng=8 ad=9.6p as=9.6p pd=64.6u ps=64.6u
xmdnbp2     tbp2   db_p2   vrefn  avss  sg13_lv_nmos w=16u    l=0.13u ng=4 ad=4.8p as=4.8p pd=32.6u ps=32.6u

* ---------------------------------------------------------------
* path B, n side
* ---------------------------------------------------------------

* sampling and feedback capacitors
xcsbn1      tbn1   sbn    cap_cmim w=12.86u l=12.86u
xcsbn2      tbn2   sbn    cap_cmim w=12.86u l=12.86u
xcfbn1      cfbn   sbn    cap_cmim w=12.86u l=12.86u
xcfbn2      cfbn   sbn    cap_cmim w=12.33u l=12.33u

* bootstrapped input switches
xmibn1      vinn   gbn     tbn1   avss  sg13_lv_nmos w=24u    l=0.13u ng=6 ad=7.2p as=7.2p pd=48.6u ps=48.6u
xmibn2      vinn   gbn     tbn2   avss  sg13_lv_nmos w=24u    l=0.13u ng=6 ad=7.2p as=7.2p pd=48.6u ps=48.6u
xmibnf      vinn   gbn     cfbn   avss  sg13_lv_nmos w=48u    l=0.13u ng=12 ad=14.4p as=14.4p pd=96.6u ps=96.6u

* input bootstrap
xcbootibn   ctibn  cbibn  cap_cmim w=28u l=28u
xmchgibn    ctibn  gbn     avdd   ctibn sg13_lv_pmos w=2u     l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmbotibn    cbibn  smpb_b  avss   avss  sg13_lv_nmos w=2u     l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmtopibn    ctibn  ckibn   gbn    ctibn sg13_lv_pmos w=6u     l=0.13u ng=2 ad=1.8p as=1.8p pd=12.6u ps=12.6u
xmkcibn     ckibn  smpb    avdd   avdd  sg13_lv_pmos w=1u     l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmkbibn     ckibn  smpb    cbibn  avss  sg13_lv_nmos w=1u     l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmkaibn     ckibn  gbn     cbibn  avss  sg13_lv_nmos w=1u     l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xminibn     vinn   gbn     cbibn  avss  sg13_lv_nmos w=6u     l=0.13u ng=2 ad=1.8p as=1.8p pd=12.6u ps=12.6u
xmprotibn   gbn    avdd    cmibn  avss  sg13_lv_nmos w=4u     l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u
xmoffibn    cmibn  smpb_b  avss   avss  sg13_lv_nmos w=4u     l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u

* bottom-plate and summing-node switches
xmbpbn      sbn    bpb     shn    avss  sg13_lv_nmos w=40u    l=0.13u ng=10 ad=12p as=12p pd=80.6u ps=80.6u
xmsumbn     sbn    amb     sumn   avss  sg13_lv_nmos w=30u    l=0.13u ng=8 ad=9p as=9p pd=60.6u ps=60.6u

* CF flip switch and its bootstrap
xmflbn      voutn  fbn     cfbn   avss  sg13_lv_nmos w=20u    l=0.13u ng=5 ad=6p as=6p pd=40.6u ps=40.6u
xcbootfbn   ctfbn  cbfbn  cap_cmim w=16u l=16u
xmchgfbn    ctfbn  fbn     avdd   ctfbn sg13_lv_pmos w=2u     l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmbotfbn    cbfbn  amb_b   avss   avss  sg13_lv_nmos w=2u     l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmtopfbn    ctfbn  ckfbn   fbn    ctfbn sg13_lv_pmos w=3u     l=0.13u ad=0.9p as=0.9p pd=6.6u ps=6.6u
xmkcfbn     ckfbn  amb     avdd   avdd  sg13_lv_pmos w=1u     l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmkbfbn     ckfbn  amb     cbfbn  avss  sg13_lv_nmos w=1u     l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmkafbn     ckfbn  fbn     cbfbn  avss  sg13_lv_nmos w=1u     l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xminfbn     voutn  fbn     cbfbn  avss  sg13_lv_nmos w=3u     l=0.13u ad=0.9p as=0.9p pd=6.6u ps=6.6u
xmprotfbn   fbn    avdd    cmfbn  avss  sg13_lv_nmos w=4u     l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u
xmofffbn    cmfbn  amb_b   avss   avss  sg13_lv_nmos w=4u     l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u

* DAC switches
xmdpbn1     tbn1   ub_n1   vrefp  avdd  sg13_lv_pmos w=32u    l=0.13u ng=8 ad=9.6p as=9.6p pd=64.6u ps=64.6u
xmdnbn1     tbn1   db_n1   vrefn  avss  sg13_lv_nmos w=16u    l=0.13u ng=4 ad=4.8p as=4.8p pd=32.6u ps=32.6u
xmdpbn2     tbn2   ub_n2   vrefp  avdd  sg13_lv_pmos w=32u    l=0.13u ng=8 ad=9.6p as=9.6p pd=64.6u ps=64.6u
xmdnbn2     tbn2   db_n2   vrefn  avss  sg13_lv_nmos w=16u    l=0.13u ng=4 ad=4.8p as=4.8p pd=32.6u ps=32.6u

.ends thurs_mdac
