* ---------------------------------------------------------------
* thurs_clockgen.spice   path phases, sampling pulse and latch clock
* ---------------------------------------------------------------

.subckt thurs_clockgen clk rst_n pha ss bpa bpb smpa smpa_b smpb smpb_b
+ ama ama_b amb amb_b lat dck dvdd dvss

* path divider
xdiv    ph ph_n clk ph_n rst_n   dvdd dvss  sg13g2_dfrbp_1
xpha    pha      ph_n            dvdd dvss  sg13g2_inv_1

* latch clock and decision strobe
xlati   lat_i    clk             dvdd dvss  sg13g2_dlygate4sd3_1
xlat    lat      lat_i           dvdd dvss  sg13g2_buf_2
xlate   late     lat             dvdd dvss  sg13g2_dlygate4sd2_1
xdck    dck      late            dvdd dvss  sg13g2_dlygate4sd3_1

* Ss pulse, from clk rising until late rises
xlaten  late_n   late            dvdd dvss  sg13g2_inv_1
xss     ss       clk late_n      dvdd dvss  sg13g2_nand2_2

* sampling restart window
* A new sampling phase may start only after dck, once the decision is captured,
* so the kick of the new path's capacitors on the input cannot reach it. reopen
* drops with lat, before ss returns high, so the path that has just stopped
* sampling cannot glitch.
xreopen reopen   dck lat         dvdd dvss  sg13g2_nand2b_1

* bottom-plate switches
* Each falls from ss, so the bottom plate always opens after the sampling instant.
xbpan   bpa_n    ss ph_n reopen  dvdd dvss  sg13g2_nand3_1
xbpa    bpa      bpa_n           dvdd dvss  sg13g2_inv_8
* Reset holds both paths sampling, so every plate of the core has a defined level.
xphr    phr      ph_n rst_n      dvdd dvss  sg13g2_nand2_1
xbpbn   bpb_n    ss phr reopen   dvdd dvss  sg13g2_nand3_1
xbpb    bpb      bpb_n           dvdd dvss  sg13g2_inv_8

* input-switch enables, taken from the loaded bottom-plate nets
xsmpan  smpa_n   bpa             dvdd dvss  sg13g2_inv_2
xsmpa   smpa     smpa_n          dvdd dvss  sg13g2_inv_8
xsmpab  smpa_b   bpa             dvdd dvss  sg13g2_inv_4
xsmpbn  smpb_n   bpb             dvdd dvss  sg13g2_inv_2
xsmpb   smpb     smpb_n          dvdd dvss  sg13g2_inv_8
xsmpbb  smpb_b   bpb             dvdd dvss  sg13g2_inv_4

* swap window
* Both amplify phases are low while swap_n is low, from clk rising until lat_i has
* risen, and the divider settles inside the window. Both phases fall and rise on
* the same swap_n edges, so the two gaps match. The gap is mostly one dlygate4sd3,
* whose long-channel stages spread about 1.5 times over the corners where plain
* gates spread 1.7 times, against 1.67 for a window of 0.3 ns to 0.5 ns. The
* two-stage clk_p takes back the inverter on the other input.
xclkp   clk_p    clk             dvdd dvss  sg13g2_buf_1
xlatn   lat_n    lat_i           dvdd dvss  sg13g2_inv_1
xswap   swap_n   clk_p lat_n     dvdd dvss  sg13g2_nand2_1

* amplify phases
* Reset holds pa and pb low, and with them both phases.
xpa     pa       ph_n rst_n      dvdd dvss  sg13g2_nor2b_1
xpb     pb       ph rst_n        dvdd dvss  sg13g2_nor2b_1
xamai   ama_i    swap_n pa       dvdd dvss  sg13g2_nand2_2
xambi   amb_i    swap_n pb       dvdd dvss  sg13g2_nand2_2
xama    ama      ama_i           dvdd dvss  sg13g2_inv_8
xamap   ama_p    ama_i           dvdd dvss  sg13g2_inv_1
xamab   ama_b    ama_p           dvdd dvss  sg13g2_inv_4
xamb    amb      amb_i           dvdd dvss  sg13g2_inv_8
xambp   amb_p    amb_i           dvdd dvss  sg13g2_inv_1
xambb   amb_b    amb_p           dvdd dvss  sg13g2_inv_4

.ends thurs_clockgen
