* ---------------------------------------------------------------
* thurs_switches.spice   bootstraps, flip, summing and DAC switches
* ---------------------------------------------------------------

.subckt thurs_switches vinp vinn voutp voutn sump sumn vrefp vrefn
+ tap1 tap2 sap cfap gap tan1 tan2 san cfan gan
+ tbp1 tbp2 sbp cfbp gbp tbn1 tbn2 sbn cfbn gbn
+ smpa smpa_b smpb smpb_b ama ama_b amb amb_b
+ ua_p1 ua_p2 ua_n1 ua_n2 da_p1 da_p2 da_n1 da_n2
+ ub_p1 ub_p2 ub_n1 ub_n2 db_p1 db_p2 db_n1 db_n2 avdd avss

* ---------------------------------------------------------------
* path A, p side
* ---------------------------------------------------------------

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

* summing-node switch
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

* summing-node switch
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
* These must open after the summing-node switch. Opened first, their channel
* charge lands on the OTA input and carries into the other path's residue.
xmdpan1     tan1   ua_n1   vrefp  avdd  sg13_lv_pmos w=32u    l=0.13u ng=8 ad=9.6p as=9.6p pd=64.6u ps=64.6u
xmdnan1     tan1   da_n1   vrefn  avss  sg13_lv_nmos w=16u    l=0.13u ng=4 ad=4.8p as=4.8p pd=32.6u ps=32.6u
xmdpan2     tan2   ua_n2   vrefp  avdd  sg13_lv_pmos w=32u    l=0.13u ng=8 ad=9.6p as=9.6p pd=64.6u ps=64.6u
xmdnan2     tan2   da_n2   vrefn  avss  sg13_lv_nmos w=16u    l=0.13u ng=4 ad=4.8p as=4.8p pd=32.6u ps=32.6u

* ---------------------------------------------------------------
* path B, p side
* ---------------------------------------------------------------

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

* summing-node switch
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
* These must open after the summing-node switch. Opened first, their channel
* charge lands on the OTA input and carries into the other path's residue.
xmdpbp1     tbp1   ub_p1   vrefp  avdd  sg13_lv_pmos w=32u    l=0.13u ng=8 ad=9.6p as=9.6p pd=64.6u ps=64.6u
xmdnbp1     tbp1   db_p1   vrefn  avss  sg13_lv_nmos w=16u    l=0.13u ng=4 ad=4.8p as=4.8p pd=32.6u ps=32.6u
xmdpbp2     tbp2   ub_p2   vrefp  avdd  sg13_lv_pmos w=32u    l=0.13u ng=8 ad=9.6p as=9.6p pd=64.6u ps=64.6u
xmdnbp2     tbp2   db_p2   vrefn  avss  sg13_lv_nmos w=16u    l=0.13u ng=4 ad=4.8p as=4.8p pd=32.6u ps=32.6u

* ---------------------------------------------------------------
* path B, n side
* ---------------------------------------------------------------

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

* summing-node switch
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
* These must open after the summing-node switch. Opened first, their channel
* charge lands on the OTA input and carries into the other path's residue.
xmdpbn1     tbn1   ub_n1   vrefp  avdd  sg13_lv_pmos w=32u    l=0.13u ng=8 ad=9.6p as=9.6p pd=64.6u ps=64.6u
xmdnbn1     tbn1   db_n1   vrefn  avss  sg13_lv_nmos w=16u    l=0.13u ng=4 ad=4.8p as=4.8p pd=32.6u ps=32.6u
xmdpbn2     tbn2   ub_n2   vrefp  avdd  sg13_lv_pmos w=32u    l=0.13u ng=8 ad=9.6p as=9.6p pd=64.6u ps=64.6u
xmdnbn2     tbn2   db_n2   vrefn  avss  sg13_lv_nmos w=16u    l=0.13u ng=4 ad=4.8p as=4.8p pd=32.6u ps=32.6u

.ends thurs_switches
