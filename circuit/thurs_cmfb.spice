* ---------------------------------------------------------------
* thurs_cmfb.spice   switched-capacitor common-mode feedback
* ---------------------------------------------------------------
.subckt thurs_cmfb voutp voutn vcm vbn vcmp ama ama_b amb amb_b avdd avss

* sense capacitors
xcmp   voutp  cmc    cap_cmim w=8u l=8u
xcmn   voutn  cmc    cap_cmim w=8u l=8u
* Halves the sense gain at high frequency for common-mode phase margin.
* The refreshed level of cmc does not depend on it.
xcmg   cmc    avss   cap_cmim w=8u l=8u

* control current to the OTA top sources, 26 uA at cmc = vbn
xmcm   vcmp   cmc    avss   avss  sg13_lv_nmos w=2u l=0.5u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmcd   vcmp   vcmp   avdd   avdd  sg13_lv_pmos w=8u l=0.5u ad=2.4p as=2.4p pd=16.6u ps=16.6u m=2

* ---------------------------------------------------------------
* refresh capacitors, set A on the outputs while ama is high
* ---------------------------------------------------------------
* set A, voutp
xcrap    ctap   cbap   cap_cmim w=6u l=6u
xsap1n    ctap   ama    voutp  avss  sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xsap1p    ctap   ama_b  voutp  avdd  sg13_lv_pmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u
xsap2n    cbap   ama    cmc    avss  sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xsap2p    cbap   ama_b  cmc    avdd  sg13_lv_pmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u
xsap3n    ctap   amb    vcm    avss  sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xsap3p    ctap   amb_b  vcm    avdd  sg13_lv_pmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u
xsap4n    cbap   amb    vbn    avss  sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xsap4p    cbap   amb_b  vbn    avdd  sg13_lv_pmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u

* set A, voutn
xcran    ctan   cban   cap_cmim w=6u l=6u
xsan1n    ctan   ama    voutn  avss  sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xsan1p    ctan   ama_b  voutn  avdd  sg13_lv_pmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u
xsan2n    cban   ama    cmc    avss  sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xsan2p    cban   ama_b  cmc    avdd  sg13_lv_pmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u
xsan3n    ctan   amb    vcm    avss  sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xsan3p    ctan   amb_b  vcm    avdd  sg13_lv_pmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u
xsan4n    cban   amb    vbn    avss  sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xsan4p    cban   amb_b  vbn    avdd  sg13_lv_pmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u

* set B, voutp
xcrbp    ctbp   cbbp   cap_cmim w=6u l=6u
xsbp1n    ctbp   amb    voutp  avss  sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xsbp1p    ctbp   amb_b  voutp  avdd  sg13_lv_pmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u
xsbp2n    cbbp   amb    cmc    avss  sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xsbp2p    cbbp   amb_b  cmc    avdd  sg13_lv_pmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u
xsbp3n    ctbp   ama    vcm    avss  sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xsbp3p    ctbp   ama_b  vcm    avdd  sg13_lv_pmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u
xsbp4n    cbbp   ama    vbn    avss  sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xsbp4p    cbbp   ama_b  vbn    avdd  sg13_lv_pmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u

* set B, voutn
xcrbn    ctbn   cbbn   cap_cmim w=6u l=6u
xsbn1n    ctbn   amb    voutn  avss  sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xsbn1p    ctbn   amb_b  voutn  avdd  sg13_lv_pmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u
xsbn2n    cbbn   amb    cmc    avss  sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xsbn2p    cbbn   amb_b  cmc    avdd  sg13_lv_pmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u
xsbn3n    ctbn   ama    vcm    avss  sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xsbn3p    ctbn   ama_b  vcm    avdd  sg13_lv_pmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u
xsbn4n    cbbn   ama    vbn    avss  sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xsbn4p    cbbn   ama_b  vbn    avdd  sg13_lv_pmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u
.ends thurs_cmfb
