* ---------------------------------------------------------------
* stage_fixture.spice   sources and next-stage load around the stage
* ---------------------------------------------------------------

* ---------------------------------------------------------------
* Supplies and references
* ---------------------------------------------------------------
vavdd     avdd     0        {vdd}
vdvdd     dvdd     0        {vdd}
vrefp_src vrefp_s  0        0.8
vrefn_src vrefn_s  0        0.4
vcm_src   vcm_s    0        0.6
rrefp     vrefp_s  vrefp    5
rrefn     vrefn_s  vrefn    5
rcm       vcm_s    vcm      50

* ---------------------------------------------------------------
* Input, 50 ohm per side
* ---------------------------------------------------------------
binp      vinp_src 0        v = 0.6 + 0.5*v(vdiff)
binn      vinn_src 0        v = 0.6 - 0.5*v(vdiff)
rinp      vinp_src vinp     50
rinn      vinn_src vinn     50

* ---------------------------------------------------------------
* Clock source clk_s from the bench, reset, 50 ps edges
* ---------------------------------------------------------------
rclk      clk_s    clk      50
vrst      rst_s    0        pwl(0 0 30n 0 30.05n {vdd})
rrst      rst_s    rst_n    50

* ---------------------------------------------------------------
* Stage and next-stage load
* ---------------------------------------------------------------
xdut avdd 0 dvdd 0 vinp vinn voutp voutn vrefp vrefn vcm clk rst_n
+    trima0 trima1 trima2 trima3 trima4 trima5 trima6
+    trimb0 trimb1 trimb2 trimb3 trimb4 trimb5 trimb6 dh dl pha thurs_stage

* Next stage sampling switch and its 0.5 pF per side. The next stage bootstraps
* its switch, so its gate sits one supply above the sampled level.
xnextp voutp gnextp nextp 0 sg13_lv_nmos w=10u l=0.13u ad=3p as=3p pd=20.6u ps=20.6u
xnextn voutn gnextn nextn 0 sg13_lv_nmos w=10u l=0.13u ad=3p as=3p pd=20.6u ps=20.6u
bgnextp gnextp 0 v = v(nextp) + {vdd}
bgnextn gnextn 0 v = v(nextn) + {vdd}
xcnextp nextp 0 cap_cmim w=18u l=18u
xcnextn nextn 0 cap_cmim w=18u l=18u

* Output flags loaded like a logic input
xdhload dh_b dh dvdd 0 sg13g2_inv_1
xdlload dl_b dl dvdd 0 sg13g2_inv_1
