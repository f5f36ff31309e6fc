* ---------------------------------------------------------------
* thurs_comparator.spice   StrongARM with threshold pair, SR latch
* ---------------------------------------------------------------

.subckt thurs_comparator vinp vinn vthp vthn clk rst_n q avdd avss

* tail
xmt   tail  clk   avss  avss  sg13_lv_nmos  w=8u  l=0.13u  ad=2.4p   as=2.4p   pd=16.6u  ps=16.6u

* signal and threshold pairs
* The pairs share the tail, so at the threshold both sides carry the same two gate
* voltages and the decision point holds against the square law and the corner.
* 4u/0.3u keeps the threshold spread near 9 mV, and the ladder taps are
* decoupled for the gate charge that these devices kick onto them.
xm1   xp    vinp  tail  avss  sg13_lv_nmos  w=4u  l=0.3u   ad=1.2p   as=1.2p   pd=8.6u   ps=8.6u
xm2   xn    vinn  tail  avss  sg13_lv_nmos  w=4u  l=0.3u   ad=1.2p   as=1.2p   pd=8.6u   ps=8.6u
xm3   xp    vthn  tail  avss  sg13_lv_nmos  w=4u  l=0.3u   ad=1.2p   as=1.2p   pd=8.6u   ps=8.6u
xm4   xn    vthp  tail  avss  sg13_lv_nmos  w=4u  l=0.3u   ad=1.2p   as=1.2p   pd=8.6u   ps=8.6u

* cross-coupled latch
* The NMOS pair is longer than minimum because its offset reaches the input.
xm5   outn  outp  xp    avss  sg13_lv_nmos  w=2u  l=0.2u   ad=0.6p   as=0.6p   pd=4.6u   ps=4.6u
xm6   outp  outn  xn    avss  sg13_lv_nmos  w=2u  l=0.2u   ad=0.6p   as=0.6p   pd=4.6u   ps=4.6u
xm7   outn  outp  avdd  avdd  sg13_lv_pmos  w=2u  l=0.13u  ad=0.6p   as=0.6p   pd=4.6u   ps=4.6u
xm8   outp  outn  avdd  avdd  sg13_lv_pmos  w=2u  l=0.13u  ad=0.6p   as=0.6p   pd=4.6u   ps=4.6u

* reset to avdd while clk is low
xm9   outn  clk   avdd  avdd  sg13_lv_pmos  w=1u  l=0.13u  ad=0.3p   as=0.3p   pd=2.6u   ps=2.6u
xm10  outp  clk   avdd  avdd  sg13_lv_pmos  w=1u  l=0.13u  ad=0.3p   as=0.3p   pd=2.6u   ps=2.6u
xm11  xp    clk   avdd  avdd  sg13_lv_pmos  w=1u  l=0.13u  ad=0.3p   as=0.3p   pd=2.6u   ps=2.6u
xm12  xn    clk   avdd  avdd  sg13_lv_pmos  w=1u  l=0.13u  ad=0.3p   as=0.3p   pd=2.6u   ps=2.6u

* SR latch
* rst_n enters the reset side, so q stays 0 during reset even while clk runs.
xset  set     outn         avdd  avss  sg13g2_inv_1
xrst  clear   outp  rst_n  avdd  avss  sg13g2_nand2_1
xq    q       clear  q_n   avdd  avss  sg13g2_nor2_1
xqn   q_n     set    q     avdd  avss  sg13g2_nor2_1

.ends thurs_comparator
