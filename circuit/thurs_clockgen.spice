* ---------------------------------------------------------------
* thurs_clockgen.spice   path phases, sampling pulse and switch drivers
* ---------------------------------------------------------------

.subckt thurs_clockgen clk rst_n pha ss bpa bpb smpa smpa_b bia smpb smpb_b bib
+ ama ama_b amb amb_b fla fla_b bfa flb flb_b bfb short lat dck dvdd dvss

* ---------------------------------------------------------------
* Ss pulse
* ---------------------------------------------------------------

* Ss opens at the clk edge and closes at dck, once the decision is captured.
* The bottom plates reopen with Ss, so a path samples again only after the
* comparators have regenerated and the kick of its capacitors on the input
* cannot reach the decision. The flop clears while clk is low.
xseen   seen seen_n dck dvdd clk  dvdd dvss  sg13g2_dfrbp_1
xssn    ss_n     clk seen_n      dvdd dvss  sg13g2_nand2_2
xssi    ss_i     ss_n            dvdd dvss  sg13g2_inv_2
xss     ss       ss_i            dvdd dvss  sg13g2_inv_8

* ---------------------------------------------------------------
* Bottom-plate switches
* ---------------------------------------------------------------

* Reset holds both paths sampling, so every plate of the core has a defined level.
xphr    phr      ph_n rst_n      dvdd dvss  sg13g2_nand2_1
xbpan   bpa_n    ss ph_n         dvdd dvss  sg13g2_nand2_2
xbpa    bpa      bpa_n           dvdd dvss  sg13g2_inv_8
xbpbn   bpb_n    ss phr          dvdd dvss  sg13g2_nand2_2
xbpb    bpb      bpb_n           dvdd dvss  sg13g2_inv_8

* ---------------------------------------------------------------
* Path divider and swap window
* ---------------------------------------------------------------

* hold is high while a path samples. The divider toggles when it falls, and
* its output moves well inside the swap window, so neither amplify phase can
* glitch.
xhold   hold     bpa_n bpb_n     dvdd dvss  sg13g2_nand2_1
xholdn  hold_n   hold            dvdd dvss  sg13g2_inv_4
xholdc  hold_c   hold_n          dvdd dvss  sg13g2_buf_1
xdiv    ph ph_n hold_c ph_n rst_n  dvdd dvss  sg13g2_dfrbp_1
xpan    pa_n     ph rst_n        dvdd dvss  sg13g2_nand2_1
xpbn    pb_n     ph_n rst_n      dvdd dvss  sg13g2_nand2_1
xpa     pa       pa_n            dvdd dvss  sg13g2_inv_1
xpb     pb       pb_n            dvdd dvss  sg13g2_inv_1
xpha    pha      pa_n            dvdd dvss  sg13g2_inv_2

* open is low from hold falling until its RC-delayed copy hd falls. Gate
* delays spread about 1.9 times from ff at -20 C to ss_hot, more than the 1.67
* that a 0.3 ns to 0.5 ns gap allows, so the window is an rppd-MIM delay, which
* spreads about 1.5 times with the resistor and capacitor corners and hardly
* with supply and temperature. The detector starts with an inv_4, which
* follows the slow RC ramp more closely than a small gate, and the opening
* edge passes four buffer stages to match the detector on the closing edge.
xholdm  hold_m   hold_c          dvdd dvss  sg13g2_buf_1
xwres   hold_n   hold_rc dvss    rppd w=1u l=32u  $ 8.3 kohm
xwcap   hold_rc  dvss            cap_cmim w=5.2u l=5.2u  $ 42 fF
xwdet1  hd_1     hold_rc         dvdd dvss  sg13g2_inv_4
xwdet2  hd_2     hd_1            dvdd dvss  sg13g2_inv_1
xwdet3  hd       hd_2            dvdd dvss  sg13g2_inv_2
xopen   open     hold_m hd       dvdd dvss  sg13g2_nand2_2

* ---------------------------------------------------------------
* Amplify phases and OTA input short
* ---------------------------------------------------------------

* Both phases fall and rise on the edges of one window, so the two gaps match.
xaman   ama_n    open pa         dvdd dvss  sg13g2_nand2_2
xama    ama      ama_n           dvdd dvss  sg13g2_inv_16
xamai   ama_i    ama_n           dvdd dvss  sg13g2_inv_2
xamab   ama_b    ama_i           dvdd dvss  sg13g2_inv_8
xambn   amb_n    open pb         dvdd dvss  sg13g2_nand2_2
xamb    amb      amb_n           dvdd dvss  sg13g2_inv_16
xambi   amb_i    amb_n           dvdd dvss  sg13g2_inv_2
xambb   amb_b    amb_i           dvdd dvss  sg13g2_inv_8

* The short closes once both am drivers have switched low and opens two
* buffers after the window closes, still ahead of the loaded am driver. A
* summing switch or the short conducts only above vcmi plus a threshold, which
* is more than half the supply at every corner, so the half-supply crossings
* need only keep their order.
xshlo   busy     ama_n amb_n     dvdd dvss  sg13g2_nand2_2
xshod1  open_i   open            dvdd dvss  sg13g2_buf_1
xshod2  open_d   open_i          dvdd dvss  sg13g2_buf_1
xshort  short    busy open_d     dvdd dvss  sg13g2_nor2_2

* ---------------------------------------------------------------
* Input bootstraps
* ---------------------------------------------------------------

* Turn-on releases the bottom plate before the enable rises. Turn-off drops the
* enable first, which flips the bootstrap latch and pulls the gate down to the
* bottom plate, and grounds the bottom plate a dlygate4sd2 and a dlygate4sd1
* later. The latch takes up to 0.3 ns to pull the gate down, and a bottom plate
* grounded before that ties the input to avss through the input-side device.
xsmpad  bpa_d    bpa             dvdd dvss  sg13g2_dlygate4sd2_1
xsmpag  bpa_g    bpa_d           dvdd dvss  sg13g2_dlygate4sd1_1
xsmpan  smpa_n   bpa bpa_d       dvdd dvss  sg13g2_nand2_2
xsmpa   smpa     smpa_n          dvdd dvss  sg13g2_inv_16
xsmpai  smpa_i   smpa_n          dvdd dvss  sg13g2_inv_2
xsmpab  smpa_b   smpa_i          dvdd dvss  sg13g2_inv_8
xbia    bia      bpa bpa_g       dvdd dvss  sg13g2_nor2_2
xoffa   off_a    bpa bpa_d       dvdd dvss  sg13g2_nor2_1

xsmpbd  bpb_d    bpb             dvdd dvss  sg13g2_dlygate4sd2_1
xsmpbg  bpb_g    bpb_d           dvdd dvss  sg13g2_dlygate4sd1_1
xsmpbn  smpb_n   bpb bpb_d       dvdd dvss  sg13g2_nand2_2
xsmpb   smpb     smpb_n          dvdd dvss  sg13g2_inv_16
xsmpbi  smpb_i   smpb_n          dvdd dvss  sg13g2_inv_2
xsmpbb  smpb_b   smpb_i          dvdd dvss  sg13g2_inv_8
xbib    bib      bpb bpb_g       dvdd dvss  sg13g2_nor2_2
xoffb   off_b    bpb bpb_d       dvdd dvss  sg13g2_nor2_1

* ---------------------------------------------------------------
* CF flip bootstraps
* ---------------------------------------------------------------

* A flip switch may close only once its own input switches are off (off high),
* and then as early as possible, so that it is on when am closes the summing
* switch. Until the divider toggles, the path that has just stopped sampling
* is held in a latch that closes with Ss. After reset both paths stop at the
* first edge, and then the divider alone decides. The bottom plate is released
* two stages before the enable and grounded one dlygate4sd3 after it drops,
* once the bootstrap latch has pulled the gate down to the bottom plate.
xlasta  last_a   bpa ss          dvdd dvss  sg13g2_dlhq_1
xlastra lastr_a  last_b last_a   dvdd dvss  sg13g2_nor2b_1
xfenan  fen_a_n  lastr_a pa off_a dvdd dvss  sg13g2_o21ai_1
xfena   fen_a    fen_a_n         dvdd dvss  sg13g2_inv_1
xfenas  fen_a_s  fen_a           dvdd dvss  sg13g2_buf_1
xfenal  fen_a_l  fen_a           dvdd dvss  sg13g2_dlygate4sd3_1
xflan   fla_n    fen_a fen_a_s   dvdd dvss  sg13g2_nand2_2
xfla    fla      fla_n           dvdd dvss  sg13g2_inv_16
xflai   fla_i    fla_n           dvdd dvss  sg13g2_inv_2
xflab   fla_b    fla_i           dvdd dvss  sg13g2_inv_8
xbfa    bfa      fen_a fen_a_l   dvdd dvss  sg13g2_nor2_1

xlastb  last_b   bpb ss          dvdd dvss  sg13g2_dlhq_1
xlastrb lastr_b  last_a last_b   dvdd dvss  sg13g2_nor2b_1
xfenbn  fen_b_n  lastr_b pb off_b dvdd dvss  sg13g2_o21ai_1
xfenb   fen_b    fen_b_n         dvdd dvss  sg13g2_inv_1
xfenbs  fen_b_s  fen_b           dvdd dvss  sg13g2_buf_1
xfenbl  fen_b_l  fen_b           dvdd dvss  sg13g2_dlygate4sd3_1
xflbn   flb_n    fen_b fen_b_s   dvdd dvss  sg13g2_nand2_2
xflb    flb      flb_n           dvdd dvss  sg13g2_inv_16
xflbi   flb_i    flb_n           dvdd dvss  sg13g2_inv_2
xflbb   flb_b    flb_i           dvdd dvss  sg13g2_inv_8
xbfb    bfb      fen_b fen_b_l   dvdd dvss  sg13g2_nor2_1

* ---------------------------------------------------------------
* Latch clock and decision strobe
* ---------------------------------------------------------------

* The comparators latch once both input bootstraps have grounded their bottom
* plates, so no switch of the sampling network moves while they evaluate. lat
* falls when the next path starts sampling, after dck.
xlat    lat      bia bib         dvdd dvss  sg13g2_and2_2
xlatd   lat_d    lat             dvdd dvss  sg13g2_dlygate4sd2_1
xdck    dck      lat_d           dvdd dvss  sg13g2_dlygate4sd3_1

.ends thurs_clockgen
