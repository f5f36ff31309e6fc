* ---------------------------------------------------------------
* thurs_subdac.spice   decision capture, decode and DAC gate drivers
* ---------------------------------------------------------------

.subckt thurs_subdac qh ql dck pha ama amb rst_n dh dl
+ ua_p1 ua_p2 ua_n1 ua_n2 da_p1 da_p2 da_n1 da_n2
+ ub_p1 ub_p2 ub_n1 ub_n2 db_p1 db_p2 db_n1 db_n2 dvdd dvss

* decision flops
* One pair serves both paths. The path that amplified the previous decision is
* disabled when its am falls, well before the next dck, so the shared flops never
* change under an enabled DAC. The low flop stores not ql, so reset shows D = 0.
xqlinv  ql_n     ql                      dvdd dvss  sg13g2_inv_1
xfh     high  high_n  dck qh   rst_n     dvdd dvss  sg13g2_dfrbp_2
xfl     low_n low     dck ql_n rst_n     dvdd dvss  sg13g2_dfrbp_2
xdh     dh       high_n                  dvdd dvss  sg13g2_inv_1
xdl     dl       low                     dvdd dvss  sg13g2_inv_1

* path enables
* Each enable latch opens at dck with D tied high and is cleared while its am is
* low. The NAND enable arrives after the flops have settled. The NOR disable falls
* together with the last flop output. Gates that stay off move by up to 2.3% of
* the supply with the real switches as load, and by 12% (0.14 V) at ss_hot,
* still far below the threshold of any DAC switch.
xclra   clear_a  ama rst_n               dvdd dvss  sg13g2_and2_1
xclrb   clear_b  amb rst_n               dvdd dvss  sg13g2_and2_1
xlena   open_a shut_a dvdd dck clear_a   dvdd dvss  sg13g2_dlhr_1
xlenb   open_b shut_b dvdd dck clear_b   dvdd dvss  sg13g2_dlhr_1
xena    en_a     shut_a                  dvdd dvss  sg13g2_inv_2
xenb    en_b     shut_b                  dvdd dvss  sg13g2_inv_2
xdisa   dis_a    open_a                  dvdd dvss  sg13g2_inv_2
xdisb   dis_b    open_b                  dvdd dvss  sg13g2_inv_2

* decode
* u is on when enabled and its half goes to vrefp, d when enabled and its half
* goes to vrefn. The two gates of one half take complementary flop outputs, so
* they are never on together.

* path A
xuap1   ua_p1    en_a low             dvdd dvss  sg13g2_nand2_2
xuap2   ua_p2    en_a high            dvdd dvss  sg13g2_nand2_2
xuan1   ua_n1    en_a high_n          dvdd dvss  sg13g2_nand2_2
xuan2   ua_n2    en_a low_n           dvdd dvss  sg13g2_nand2_2
xdap1   da_p1    dis_a low            dvdd dvss  sg13g2_nor2_2
xdap2   da_p2    dis_a high           dvdd dvss  sg13g2_nor2_2
xdan1   da_n1    dis_a high_n         dvdd dvss  sg13g2_nor2_2
xdan2   da_n2    dis_a low_n          dvdd dvss  sg13g2_nor2_2

* path B
xubp1   ub_p1    en_b low             dvdd dvss  sg13g2_nand2_2
xubp2   ub_p2    en_b high            dvdd dvss  sg13g2_nand2_2
xubn1   ub_n1    en_b high_n          dvdd dvss  sg13g2_nand2_2
xubn2   ub_n2    en_b low_n           dvdd dvss  sg13g2_nand2_2
xdbp1   db_p1    dis_b low            dvdd dvss  sg13g2_nor2_2
xdbp2   db_p2    dis_b high           dvdd dvss  sg13g2_nor2_2
xdbn1   db_n1    dis_b high_n         dvdd dvss  sg13g2_nor2_2
xdbn2   db_n2    dis_b low_n          dvdd dvss  sg13g2_nor2_2

.ends thurs_subdac
