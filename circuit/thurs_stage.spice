* ---------------------------------------------------------------
* thurs_stage.spice   THURS first stage, top level
* ---------------------------------------------------------------
.subckt thurs_stage avdd avss dvdd dvss vinp vinn voutp voutn vrefp vrefn vcm
+ clk rst_n trima0 trima1 trima2 trima3 trima4 trima5 trima6
+ trimb0 trimb1 trimb2 trimb3 trimb4 trimb5 trimb6 dh dl pha

* ---------------------------------------------------------------
* Clocks and sub-DAC logic
* ---------------------------------------------------------------
xclock  clk rst_n pha ss bpa bpb smpa smpa_b bia smpb smpb_b bib
+       ama ama_b amb amb_b fla fla_b bfa flb flb_b bfb short lat dck
+       dvdd dvss thurs_clockgen
xsubdac qh ql dck pha ama amb rst_n dh dl
+       ua_p1 ua_p2 ua_n1 ua_n2 da_p1 da_p2 da_n1 da_n2
+       ub_p1 ub_p2 ub_n1 ub_n2 db_p1 db_p2 db_n1 db_n2 dvdd dvss thurs_subdac

* ---------------------------------------------------------------
* Sub-ADC
* ---------------------------------------------------------------
xladder vrefp vrefn vthh vthl avdd avss thurs_ladder
xcomph  vinp vinn vthh vthl lat rst_n qh avdd avss thurs_comparator
xcompl  vinp vinn vthl vthh lat rst_n ql avdd avss thurs_comparator

* ---------------------------------------------------------------
* Capacitor arrays, sampling switches and switch drivers
* ---------------------------------------------------------------
xcore   vinp vinn vcmi vcm
+       tap1 tap2 sap cfap gap tan1 tan2 san cfan gan
+       tbp1 tbp2 sbp cfbp gbp tbn1 tbn2 sbn cfbn gbn
+       ss bpa bpb trima0 trima1 trima2 trima3 trima4 trima5 trima6
+       trimb0 trimb1 trimb2 trimb3 trimb4 trimb5 trimb6 avdd avss thurs_core
xswitch vinp vinn voutp voutn sump sumn vrefp vrefn
+       tap1 tap2 sap cfap gap tan1 tan2 san cfan gan
+       tbp1 tbp2 sbp cfbp gbp tbn1 tbn2 sbn cfbn gbn
+       smpa smpa_b bia smpb smpb_b bib ama amb fla fla_b bfa flb flb_b bfb short
+       ua_p1 ua_p2 ua_n1 ua_n2 da_p1 da_p2 da_n1 da_n2
+       ub_p1 ub_p2 ub_n1 ub_n2 db_p1 db_p2 db_n1 db_n2 avdd avss thurs_switches

* ---------------------------------------------------------------
* Amplifier, common-mode feedback and bias
* ---------------------------------------------------------------
xota    sump sumn voutp voutn ama ama_b amb amb_b vbp vbpc vbn vbnc vcmp avdd avss thurs_ota
xcmfb   voutp voutn vcm vbn vcmp ama ama_b amb amb_b avdd avss thurs_cmfb
xbias   vcmi vbp vbpc vbn vbnc avdd avss thurs_bias

* ---------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------
* Long routes from the clock generator to the switch rows
xwss    ss    dvss cparasitic c=30f
xwbpa   bpa   dvss cparasitic c=30f
xwbpb   bpb   dvss cparasitic c=30f
xwama   ama   dvss cparasitic c=30f
xwamb   amb   dvss cparasitic c=30f
xwsmpa  smpa  dvss cparasitic c=30f
xwsmpb  smpb  dvss cparasitic c=30f
xwlat   lat   dvss cparasitic c=20f
xwsmpab smpa_b dvss cparasitic c=30f
xwsmpbb smpb_b dvss cparasitic c=30f
xwbia   bia   dvss cparasitic c=30f
xwbib   bib   dvss cparasitic c=30f
xwfla   fla   dvss cparasitic c=30f
xwflab  fla_b dvss cparasitic c=30f
xwflb   flb   dvss cparasitic c=30f
xwflbb  flb_b dvss cparasitic c=30f
xwbfa   bfa   dvss cparasitic c=30f
xwbfb   bfb   dvss cparasitic c=30f
xwshort short dvss cparasitic c=30f

* Summing and output nets between core and amplifier
xwsump  sump  avss cparasitic c=15f
xwsumn  sumn  avss cparasitic c=15f
xwoutp  voutp avss cparasitic c=40f
xwoutn  voutn avss cparasitic c=40f

* Input and reference distribution
xwinp   vinp  avss cparasitic c=40f
xwinn   vinn  avss cparasitic c=40f
xwrefp  vrefp avss cparasitic c=40f
xwrefn  vrefn avss cparasitic c=40f
xwcmi   vcmi  avss cparasitic c=30f
.ends thurs_stage
