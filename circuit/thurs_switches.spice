* ---------------------------------------------------------------
* thurs_switches.spice   bootstraps, flip, summing and DAC switches
* ---------------------------------------------------------------

.subckt thurs_switches vinp vinn voutp voutn sump sumn vrefp vrefn
+ tap1 tap2 sap cfap gap tan1 tan2 san cfan gan
+ tbp1 tbp2 sbp cfbp gbp tbn1 tbn2 sbn cfbn gbn
+ smpa smpa_b bia smpb smpb_b bib ama amb fla fla_b bfa flb flb_b bfb short
+ ua_p1 ua_p2 ua_n1 ua_n2 da_p1 da_p2 da_n1 da_n2
+ ub_p1 ub_p2 ub_n1 ub_n2 db_p1 db_p2 db_n1 db_n2 avdd avss

* ---------------------------------------------------------------
* path A, p side
* ---------------------------------------------------------------

* input bootstrap
xcbootiap   ctiap  cbiap  cap_cmim w=28u l=28u  $ holds the supply across the gate
xcbotiap    cbiap  avss   cap_cmim w=16u l=16u  $ slows the bottom plate at turn-on and turn-off
xmpreiap    vinp   smpa   cbiap  avss  sg13_lv_nmos w=4u     l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u  $ holds the bottom plate up while the gate draws on the boost
xckickiap   smpa_b ckiap  cap_cmim w=10u l=10u  $ the disable edge flips the latch
xmchgiap    ctiap  gap    avdd   ctiap sg13_lv_pmos w=2u     l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ well on the boosted plate
xmbotiap    cbiap  bia    avss   avss  sg13_lv_nmos w=8u     l=0.13u ng=2 ad=2.4p as=2.4p pd=16.6u ps=16.6u
xmtopiap    ctiap  ckiap  gap    ctiap sg13_lv_pmos w=6u     l=0.13u ng=2 ad=1.8p as=1.8p pd=12.6u ps=12.6u
xmdisiap    gap    ckiap  cbiap  avss  sg13_lv_nmos w=12u    l=0.13u ng=3 ad=3.6p as=3.6p pd=24.6u ps=24.6u  $ pulls the gate to the bottom plate, not to avss
xmktiap     ckiap  gap    ctiap  ctiap sg13_lv_pmos w=3u     l=0.13u ad=0.9p as=0.9p pd=6.6u ps=6.6u  $ ck must follow the top plate down as the bottom plate is grounded
xmkaiap     ckiap  gap    cbiap  avss  sg13_lv_nmos w=0.5u   l=0.3u ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ weak, so the kick overrides it
xmkpiap     ckiap  avdd   kyiap  avss  sg13_lv_nmos w=2u     l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ keeps the boosted ck off the enable device
xmkbiap     kyiap  smpa   cbiap  avss  sg13_lv_nmos w=2u     l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xminiap     vinp   gap    cbiap  avss  sg13_lv_nmos w=6u     l=0.13u ng=2 ad=1.8p as=1.8p pd=12.6u ps=12.6u

* summing-node switch
* Eight separate 2 um fingers, each with its own mismatch draw. The channel
* charge stays on the summing node, and one 30 um device gave up to 1.66 mV
* of offset between the paths.
xmsumap0    sap    ama    sump   avss  sg13_lv_nmos w=2u     l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ 225 ohm at ss_cold, pole far above 300 MHz
xmsumap1    sap    ama    sump   avss  sg13_lv_nmos w=2u     l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmsumap2    sap    ama    sump   avss  sg13_lv_nmos w=2u     l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmsumap3    sap    ama    sump   avss  sg13_lv_nmos w=2u     l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmsumap4    sap    ama    sump   avss  sg13_lv_nmos w=2u     l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmsumap5    sap    ama    sump   avss  sg13_lv_nmos w=2u     l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmsumap6    sap    ama    sump   avss  sg13_lv_nmos w=2u     l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmsumap7    sap    ama    sump   avss  sg13_lv_nmos w=2u     l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u

* CF flip switch and its bootstrap
xmflap      voutp  fap    cfap   avss  sg13_lv_nmos w=20u    l=0.13u ng=5 ad=6p as=6p pd=40.6u ps=40.6u
xcbootfap   ctfap  cbfap  cap_cmim w=16u l=16u
xcbotfap    cbfap  avss   cap_cmim w=9u l=9u
xmprefap    voutp  fla    cbfap  avss  sg13_lv_nmos w=2u     l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xckickfap   fla_b  ckfap  cap_cmim w=7u l=7u
xmchgfap    ctfap  fap    avdd   ctfap sg13_lv_pmos w=2u     l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmbotfap    cbfap  bfa    avss   avss  sg13_lv_nmos w=2u     l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmtopfap    ctfap  ckfap  fap    ctfap sg13_lv_pmos w=6u     l=0.13u ng=2 ad=1.8p as=1.8p pd=12.6u ps=12.6u
xmdisfap    fap    ckfap  cbfap  avss  sg13_lv_nmos w=4u     l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u
xmktfap     ckfap  fap    ctfap  ctfap sg13_lv_pmos w=1u     l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmkafap     ckfap  fap    cbfap  avss  sg13_lv_nmos w=0.5u   l=0.3u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xmkpfap     ckfap  avdd   kyfap  avss  sg13_lv_nmos w=3u     l=0.13u ad=0.9p as=0.9p pd=6.6u ps=6.6u
xmkbfap     kyfap  fla    cbfap  avss  sg13_lv_nmos w=3u     l=0.13u ad=0.9p as=0.9p pd=6.6u ps=6.6u
xminfap     voutp  fap    cbfap  avss  sg13_lv_nmos w=6u     l=0.13u ng=2 ad=1.8p as=1.8p pd=12.6u ps=12.6u

* DAC switches
* These must open after the summing-node switch. Opened first, their channel
* charge lands on the OTA input and carries into the other path's residue.
xmdpap1     tap1   ua_p1  vrefp  avdd  sg13_lv_pmos w=32u    l=0.13u ng=8 ad=9.6p as=9.6p pd=64.6u ps=64.6u  $ 195 ohm at 0.8 V, ss_cold
xmdnap1     tap1   da_p1  vrefn  avss  sg13_lv_nmos w=16u    l=0.13u ng=4 ad=4.8p as=4.8p pd=32.6u ps=32.6u
xmdpap2     tap2   ua_p2  vrefp  avdd  sg13_lv_pmos w=32u    l=0.13u ng=8 ad=9.6p as=9.6p pd=64.6u ps=64.6u
xmdnap2     tap2   da_p2  vrefn  avss  sg13_lv_nmos w=16u    l=0.13u ng=4 ad=4.8p as=4.8p pd=32.6u ps=32.6u

* ---------------------------------------------------------------
* path A, n side
* ---------------------------------------------------------------

* input bootstrap
xcbootian   ctian  cbian  cap_cmim w=28u l=28u
xcbotian    cbian  avss   cap_cmim w=16u l=16u
xmpreian    vinn   smpa   cbian  avss  sg13_lv_nmos w=4u     l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u
xckickian   smpa_b ckian  cap_cmim w=10u l=10u
xmchgian    ctian  gan    avdd   ctian sg13_lv_pmos w=2u     l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmbotian    cbian  bia    avss   avss  sg13_lv_nmos w=8u     l=0.13u ng=2 ad=2.4p as=2.4p pd=16.6u ps=16.6u
xmtopian    ctian  ckian  gan    ctian sg13_lv_pmos w=6u     l=0.13u ng=2 ad=1.8p as=1.8p pd=12.6u ps=12.6u
xmdisian    gan    ckian  cbian  avss  sg13_lv_nmos w=12u    l=0.13u ng=3 ad=3.6p as=3.6p pd=24.6u ps=24.6u
xmktian     ckian  gan    ctian  ctian sg13_lv_pmos w=3u     l=0.13u ad=0.9p as=0.9p pd=6.6u ps=6.6u
xmkaian     ckian  gan    cbian  avss  sg13_lv_nmos w=0.5u   l=0.3u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xmkpian     ckian  avdd   kyian  avss  sg13_lv_nmos w=2u     l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmkbian     kyian  smpa   cbian  avss  sg13_lv_nmos w=2u     l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xminian     vinn   gan    cbian  avss  sg13_lv_nmos w=6u     l=0.13u ng=2 ad=1.8p as=1.8p pd=12.6u ps=12.6u

* summing-node switch
xmsuman0    san    ama    sumn   avss  sg13_lv_nmos w=2u     l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmsuman1    san    ama    sumn   avss  sg13_lv_nmos w=2u     l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmsuman2    san    ama    sumn   avss  sg13_lv_nmos w=2u     l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmsuman3    san    ama    sumn   avss  sg13_lv_nmos w=2u     l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmsuman4    san    ama    sumn   avss  sg13_lv_nmos w=2u     l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmsuman5    san    ama    sumn   avss  sg13_lv_nmos w=2u     l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmsuman6    san    ama    sumn   avss  sg13_lv_nmos w=2u     l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmsuman7    san    ama    sumn   avss  sg13_lv_nmos w=2u     l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u

* CF flip switch and its bootstrap
xmflan      voutn  fan    cfan   avss  sg13_lv_nmos w=20u    l=0.13u ng=5 ad=6p as=6p pd=40.6u ps=40.6u
xcbootfan   ctfan  cbfan  cap_cmim w=16u l=16u
xcbotfan    cbfan  avss   cap_cmim w=9u l=9u
xmprefan    voutn  fla    cbfan  avss  sg13_lv_nmos w=2u     l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xckickfan   fla_b  ckfan  cap_cmim w=7u l=7u
xmchgfan    ctfan  fan    avdd   ctfan sg13_lv_pmos w=2u     l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmbotfan    cbfan  bfa    avss   avss  sg13_lv_nmos w=2u     l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmtopfan    ctfan  ckfan  fan    ctfan sg13_lv_pmos w=6u     l=0.13u ng=2 ad=1.8p as=1.8p pd=12.6u ps=12.6u
xmdisfan    fan    ckfan  cbfan  avss  sg13_lv_nmos w=4u     l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u
xmktfan     ckfan  fan    ctfan  ctfan sg13_lv_pmos w=1u     l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmkafan     ckfan  fan    cbfan  avss  sg13_lv_nmos w=0.5u   l=0.3u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xmkpfan     ckfan  avdd   kyfan  avss  sg13_lv_nmos w=3u     l=0.13u ad=0.9p as=0.9p pd=6.6u ps=6.6u
xmkbfan     kyfan  fla    cbfan  avss  sg13_lv_nmos w=3u     l=0.13u ad=0.9p as=0.9p pd=6.6u ps=6.6u
xminfan     voutn  fan    cbfan  avss  sg13_lv_nmos w=6u     l=0.13u ng=2 ad=1.8p as=1.8p pd=12.6u ps=12.6u

* DAC switches
xmdpan1     tan1   ua_n1  vrefp  avdd  sg13_lv_pmos w=32u    l=0.13u ng=8 ad=9.6p as=9.6p pd=64.6u ps=64.6u
xmdnan1     tan1   da_n1  vrefn  avss  sg13_lv_nmos w=16u    l=0.13u ng=4 ad=4.8p as=4.8p pd=32.6u ps=32.6u
xmdpan2     tan2   ua_n2  vrefp  avdd  sg13_lv_pmos w=32u    l=0.13u ng=8 ad=9.6p as=9.6p pd=64.6u ps=64.6u
xmdnan2     tan2   da_n2  vrefn  avss  sg13_lv_nmos w=16u    l=0.13u ng=4 ad=4.8p as=4.8p pd=32.6u ps=32.6u

* ---------------------------------------------------------------
* path B, p side
* ---------------------------------------------------------------

* input bootstrap
xcbootibp   ctibp  cbibp  cap_cmim w=28u l=28u
xcbotibp    cbibp  avss   cap_cmim w=16u l=16u
xmpreibp    vinp   smpb   cbibp  avss  sg13_lv_nmos w=4u     l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u
xckickibp   smpb_b ckibp  cap_cmim w=10u l=10u
xmchgibp    ctibp  gbp    avdd   ctibp sg13_lv_pmos w=2u     l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmbotibp    cbibp  bib    avss   avss  sg13_lv_nmos w=8u     l=0.13u ng=2 ad=2.4p as=2.4p pd=16.6u ps=16.6u
xmtopibp    ctibp  ckibp  gbp    ctibp sg13_lv_pmos w=6u     l=0.13u ng=2 ad=1.8p as=1.8p pd=12.6u ps=12.6u
xmdisibp    gbp    ckibp  cbibp  avss  sg13_lv_nmos w=12u    l=0.13u ng=3 ad=3.6p as=3.6p pd=24.6u ps=24.6u
xmktibp     ckibp  gbp    ctibp  ctibp sg13_lv_pmos w=3u     l=0.13u ad=0.9p as=0.9p pd=6.6u ps=6.6u
xmkaibp     ckibp  gbp    cbibp  avss  sg13_lv_nmos w=0.5u   l=0.3u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xmkpibp     ckibp  avdd   kyibp  avss  sg13_lv_nmos w=2u     l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmkbibp     kyibp  smpb   cbibp  avss  sg13_lv_nmos w=2u     l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xminibp     vinp   gbp    cbibp  avss  sg13_lv_nmos w=6u     l=0.13u ng=2 ad=1.8p as=1.8p pd=12.6u ps=12.6u

* summing-node switch
xmsumbp0    sbp    amb    sump   avss  sg13_lv_nmos w=2u     l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmsumbp1    sbp    amb    sump   avss  sg13_lv_nmos w=2u     l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmsumbp2    sbp    amb    sump   avss  sg13_lv_nmos w=2u     l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmsumbp3    sbp    amb    sump   avss  sg13_lv_nmos w=2u     l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmsumbp4    sbp    amb    sump   avss  sg13_lv_nmos w=2u     l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmsumbp5    sbp    amb    sump   avss  sg13_lv_nmos w=2u     l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmsumbp6    sbp    amb    sump   avss  sg13_lv_nmos w=2u     l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmsumbp7    sbp    amb    sump   avss  sg13_lv_nmos w=2u     l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u

* CF flip switch and its bootstrap
xmflbp      voutp  fbp    cfbp   avss  sg13_lv_nmos w=20u    l=0.13u ng=5 ad=6p as=6p pd=40.6u ps=40.6u
xcbootfbp   ctfbp  cbfbp  cap_cmim w=16u l=16u
xcbotfbp    cbfbp  avss   cap_cmim w=9u l=9u
xmprefbp    voutp  flb    cbfbp  avss  sg13_lv_nmos w=2u     l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xckickfbp   flb_b  ckfbp  cap_cmim w=7u l=7u
xmchgfbp    ctfbp  fbp    avdd   ctfbp sg13_lv_pmos w=2u     l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmbotfbp    cbfbp  bfb    avss   avss  sg13_lv_nmos w=2u     l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmtopfbp    ctfbp  ckfbp  fbp    ctfbp sg13_lv_pmos w=6u     l=0.13u ng=2 ad=1.8p as=1.8p pd=12.6u ps=12.6u
xmdisfbp    fbp    ckfbp  cbfbp  avss  sg13_lv_nmos w=4u     l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u
xmktfbp     ckfbp  fbp    ctfbp  ctfbp sg13_lv_pmos w=1u     l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmkafbp     ckfbp  fbp    cbfbp  avss  sg13_lv_nmos w=0.5u   l=0.3u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xmkpfbp     ckfbp  avdd   kyfbp  avss  sg13_lv_nmos w=3u     l=0.13u ad=0.9p as=0.9p pd=6.6u ps=6.6u
xmkbfbp     kyfbp  flb    cbfbp  avss  sg13_lv_nmos w=3u     l=0.13u ad=0.9p as=0.9p pd=6.6u ps=6.6u
xminfbp     voutp  fbp    cbfbp  avss  sg13_lv_nmos w=6u     l=0.13u ng=2 ad=1.8p as=1.8p pd=12.6u ps=12.6u

* DAC switches
xmdpbp1     tbp1   ub_p1  vrefp  avdd  sg13_lv_pmos w=32u    l=0.13u ng=8 ad=9.6p as=9.6p pd=64.6u ps=64.6u
xmdnbp1     tbp1   db_p1  vrefn  avss  sg13_lv_nmos w=16u    l=0.13u ng=4 ad=4.8p as=4.8p pd=32.6u ps=32.6u
xmdpbp2     tbp2   ub_p2  vrefp  avdd  sg13_lv_pmos w=32u    l=0.13u ng=8 ad=9.6p as=9.6p pd=64.6u ps=64.6u
xmdnbp2     tbp2   db_p2  vrefn  avss  sg13_lv_nmos w=16u    l=0.13u ng=4 ad=4.8p as=4.8p pd=32.6u ps=32.6u

* ---------------------------------------------------------------
* path B, n side
* ---------------------------------------------------------------

* input bootstrap
xcbootibn   ctibn  cbibn  cap_cmim w=28u l=28u
xcbotibn    cbibn  avss   cap_cmim w=16u l=16u
xmpreibn    vinn   smpb   cbibn  avss  sg13_lv_nmos w=4u     l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u
xckickibn   smpb_b ckibn  cap_cmim w=10u l=10u
xmchgibn    ctibn  gbn    avdd   ctibn sg13_lv_pmos w=2u     l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmbotibn    cbibn  bib    avss   avss  sg13_lv_nmos w=8u     l=0.13u ng=2 ad=2.4p as=2.4p pd=16.6u ps=16.6u
xmtopibn    ctibn  ckibn  gbn    ctibn sg13_lv_pmos w=6u     l=0.13u ng=2 ad=1.8p as=1.8p pd=12.6u ps=12.6u
xmdisibn    gbn    ckibn  cbibn  avss  sg13_lv_nmos w=12u    l=0.13u ng=3 ad=3.6p as=3.6p pd=24.6u ps=24.6u
xmktibn     ckibn  gbn    ctibn  ctibn sg13_lv_pmos w=3u     l=0.13u ad=0.9p as=0.9p pd=6.6u ps=6.6u
xmkaibn     ckibn  gbn    cbibn  avss  sg13_lv_nmos w=0.5u   l=0.3u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xmkpibn     ckibn  avdd   kyibn  avss  sg13_lv_nmos w=2u     l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmkbibn     kyibn  smpb   cbibn  avss  sg13_lv_nmos w=2u     l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xminibn     vinn   gbn    cbibn  avss  sg13_lv_nmos w=6u     l=0.13u ng=2 ad=1.8p as=1.8p pd=12.6u ps=12.6u

* summing-node switch
xmsumbn0    sbn    amb    sumn   avss  sg13_lv_nmos w=2u     l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmsumbn1    sbn    amb    sumn   avss  sg13_lv_nmos w=2u     l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmsumbn2    sbn    amb    sumn   avss  sg13_lv_nmos w=2u     l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmsumbn3    sbn    amb    sumn   avss  sg13_lv_nmos w=2u     l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmsumbn4    sbn    amb    sumn   avss  sg13_lv_nmos w=2u     l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmsumbn5    sbn    amb    sumn   avss  sg13_lv_nmos w=2u     l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmsumbn6    sbn    amb    sumn   avss  sg13_lv_nmos w=2u     l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmsumbn7    sbn    amb    sumn   avss  sg13_lv_nmos w=2u     l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u

* CF flip switch and its bootstrap
xmflbn      voutn  fbn    cfbn   avss  sg13_lv_nmos w=20u    l=0.13u ng=5 ad=6p as=6p pd=40.6u ps=40.6u
xcbootfbn   ctfbn  cbfbn  cap_cmim w=16u l=16u
xcbotfbn    cbfbn  avss   cap_cmim w=9u l=9u
xmprefbn    voutn  flb    cbfbn  avss  sg13_lv_nmos w=2u     l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xckickfbn   flb_b  ckfbn  cap_cmim w=7u l=7u
xmchgfbn    ctfbn  fbn    avdd   ctfbn sg13_lv_pmos w=2u     l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmbotfbn    cbfbn  bfb    avss   avss  sg13_lv_nmos w=2u     l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmtopfbn    ctfbn  ckfbn  fbn    ctfbn sg13_lv_pmos w=6u     l=0.13u ng=2 ad=1.8p as=1.8p pd=12.6u ps=12.6u
xmdisfbn    fbn    ckfbn  cbfbn  avss  sg13_lv_nmos w=4u     l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u
xmktfbn     ckfbn  fbn    ctfbn  ctfbn sg13_lv_pmos w=1u     l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmkafbn     ckfbn  fbn    cbfbn  avss  sg13_lv_nmos w=0.5u   l=0.3u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xmkpfbn     ckfbn  avdd   kyfbn  avss  sg13_lv_nmos w=3u     l=0.13u ad=0.9p as=0.9p pd=6.6u ps=6.6u
xmkbfbn     kyfbn  flb    cbfbn  avss  sg13_lv_nmos w=3u     l=0.13u ad=0.9p as=0.9p pd=6.6u ps=6.6u
xminfbn     voutn  fbn    cbfbn  avss  sg13_lv_nmos w=6u     l=0.13u ng=2 ad=1.8p as=1.8p pd=12.6u ps=12.6u

* DAC switches
xmdpbn1     tbn1   ub_n1  vrefp  avdd  sg13_lv_pmos w=32u    l=0.13u ng=8 ad=9.6p as=9.6p pd=64.6u ps=64.6u
xmdnbn1     tbn1   db_n1  vrefn  avss  sg13_lv_nmos w=16u    l=0.13u ng=4 ad=4.8p as=4.8p pd=32.6u ps=32.6u
xmdpbn2     tbn2   ub_n2  vrefp  avdd  sg13_lv_pmos w=32u    l=0.13u ng=8 ad=9.6p as=9.6p pd=64.6u ps=64.6u
xmdnbn2     tbn2   db_n2  vrefn  avss  sg13_lv_nmos w=16u    l=0.13u ng=4 ad=4.8p as=4.8p pd=32.6u ps=32.6u

* ---------------------------------------------------------------
* OTA input short
* ---------------------------------------------------------------

* Closed only in the gap between the amplify phases, so the summing-node
* capacitance starts every residue from zero difference.
xmshort     sump   short  sumn   avss  sg13_lv_nmos w=12u    l=0.13u ng=3 ad=3.6p as=3.6p pd=24.6u ps=24.6u

.ends thurs_switches
