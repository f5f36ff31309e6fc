* ---------------------------------------------------------------
* thurs_trim.spice   7-bit bridged CF trim array
* ---------------------------------------------------------------

.subckt thurs_trim top bot sh bp t0 t1 t2 t3 t4 t5 t6 vcmi avdd avss

* ---------------------------------------------------------------
* bridge
* ---------------------------------------------------------------

* The bridge sits on the outer plate, so every selection switch works near
* vcmi. The bridge node keeps the same total capacitance for every code, which
* makes the added CF exactly linear in the code.
xcbr    top   x     cap_cmim w=5.247u l=5.247u  $ 42 fF, sets 0.31 fF per code
xmrst   x     bp    sh    avss  sg13_lv_nmos w=2u     l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ samples with the bottom plate

* ---------------------------------------------------------------
* units and selection
* ---------------------------------------------------------------

* Unselected units go to avss, where their switches have the most overdrive,
* so the vcmi pin carries no current.

* bit 0
xcu0    x     u0    cap_cmim w=2u l=2u m=1  $ 2 um units, 6.3 fF each
xmsel0  u0    t0    bot   avss  sg13_lv_nmos w=0.5u   l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xmun0   u0    tb0   avss  avss  sg13_lv_nmos w=0.5u   l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xmip0   tb0   t0    avdd  avdd  sg13_lv_pmos w=0.5u   l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xmin0   tb0   t0    avss  avss  sg13_lv_nmos w=0.3u   l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u

* bit 1
xcu1    x     u1    cap_cmim w=2u l=2u m=2
xmsel1  u1    t1    bot   avss  sg13_lv_nmos w=0.5u   l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xmun1   u1    tb1   avss  avss  sg13_lv_nmos w=0.5u   l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xmip1   tb1   t1    avdd  avdd  sg13_lv_pmos w=0.5u   l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xmin1   tb1   t1    avss  avss  sg13_lv_nmos w=0.3u   l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u

* bit 2
xcu2    x     u2    cap_cmim w=2u l=2u m=4
xmsel2  u2    t2    bot   avss  sg13_lv_nmos w=0.5u   l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xmun2   u2    tb2   avss  avss  sg13_lv_nmos w=0.5u   l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xmip2   tb2   t2    avdd  avdd  sg13_lv_pmos w=0.5u   l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xmin2   tb2   t2    avss  avss  sg13_lv_nmos w=0.3u   l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u

* bit 3
xcu3    x     u3    cap_cmim w=2u l=2u m=8
xmsel3  u3    t3    bot   avss  sg13_lv_nmos w=1u     l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmun3   u3    tb3   avss  avss  sg13_lv_nmos w=1u     l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmip3   tb3   t3    avdd  avdd  sg13_lv_pmos w=0.5u   l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xmin3   tb3   t3    avss  avss  sg13_lv_nmos w=0.3u   l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u

* bit 4
xcu4    x     u4    cap_cmim w=2u l=2u m=16
xmsel4  u4    t4    bot   avss  sg13_lv_nmos w=2u     l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmun4   u4    tb4   avss  avss  sg13_lv_nmos w=2u     l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmip4   tb4   t4    avdd  avdd  sg13_lv_pmos w=0.5u   l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xmin4   tb4   t4    avss  avss  sg13_lv_nmos w=0.3u   l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u

* bit 5
xcu5    x     u5    cap_cmim w=2u l=2u m=32
xmsel5  u5    t5    bot   avss  sg13_lv_nmos w=4u     l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u
xmun5   u5    tb5   avss  avss  sg13_lv_nmos w=4u     l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u
xmip5   tb5   t5    avdd  avdd  sg13_lv_pmos w=0.5u   l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xmin5   tb5   t5    avss  avss  sg13_lv_nmos w=0.3u   l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u

* bit 6
xcu6    x     u6    cap_cmim w=2u l=2u m=64
xmsel6  u6    t6    bot   avss  sg13_lv_nmos w=8u     l=0.13u ng=2 ad=2.4p as=2.4p pd=16.6u ps=16.6u  $ selected units to the summing-side plate
xmun6   u6    tb6   avss  avss  sg13_lv_nmos w=8u     l=0.13u ng=2 ad=2.4p as=2.4p pd=16.6u ps=16.6u  $ unselected units to ground
xmip6   tb6   t6    avdd  avdd  sg13_lv_pmos w=0.5u   l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xmin6   tb6   t6    avss  avss  sg13_lv_nmos w=0.3u   l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u

.ends thurs_trim
