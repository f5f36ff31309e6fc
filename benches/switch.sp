switch on-resistance against level and input tracking delay spread
* ---------------------------------------------------------------
* switch.sp   MDAC switch resistance and bootstrap tracking
* ---------------------------------------------------------------

.option method=gear reltol=1e-5 vntol=1e-7

* ---------------------------------------------------------------
* supplies and references
* ---------------------------------------------------------------

vavdd  avdd   0 {vdd}
vdvdd  dvdd   0 {vdd}
vhi    hi     0 {vdd}
vlo    lo     0 0
vvcmi  vcmi_s 0 0.4
rvcmi  vcmi_s vcmi 2
vrefp  vrefp_s 0 0.8
rrefp  vrefp_s vrefp 2
vrefn  vrefn_s 0 0.4
rrefn  vrefn_s vrefn 2

* ---------------------------------------------------------------
* input, output and summing-node levels
* ---------------------------------------------------------------

* 4 ns per level from 4 ns, then a 50 mV/ns ramp after the bootstraps recharge
vinp   vinp_s 0 pwl(0 0.4 8n 0.4 8.3n 0.5 12n 0.5 12.3n 0.6 16n 0.6 16.3n 0.7 20n 0.7 20.3n 0.8
+                   24n 0.8 24.3n 0.3 30n 0.3 41n 0.85)
rinp   vinp_s vinp 50
vinn   vinn_s 0 0.6
rinn   vinn_s vinn 50

* the outputs and summing nodes stand in for the OTA
voutp  voutp_s 0 pwl(0 0.4 8n 0.4 8.3n 0.5 12n 0.5 12.3n 0.6 16n 0.6 16.3n 0.7 20n 0.7 20.3n 0.8
+                    24n 0.8 24.3n 0.6)
routp  voutp_s voutp 5
voutn  voutn_s 0 0.6
routn  voutn_s voutn 5
vsump  sump_s 0 0.4
rsump  sump_s sump 1
vsumn  sumn_s 0 0.4
rsumn  sumn_s sumn 1

* next-stage load
xlsp voutp hi lp 0 sg13_lv_nmos w=10u l=0.13u ad=3p as=3p pd=20.6u ps=20.6u
xlcp lp 0 cap_cmim w=18u l=18u
xlsn voutn hi ln 0 sg13_lv_nmos w=10u l=0.13u ad=3p as=3p pd=20.6u ps=20.6u
xlcn ln 0 cap_cmim w=18u l=18u

* ---------------------------------------------------------------
* phases
* ---------------------------------------------------------------

* A samples and B amplifies with decision +1. The bootstraps need their own
* order: bottom plate released before the enable rises, enable dropped before
* the bottom plate is grounded again.
vbia    bia_s    0 pwl(0 {vdd} 2.8n {vdd} 2.85n 0 24.7n 0 24.75n {vdd} 27.8n {vdd} 27.85n 0)
vsmpa   smpa_s   0 pwl(0 0 3n 0 3.05n {vdd} 24.5n {vdd} 24.55n 0 28n 0 28.05n {vdd})
vsmpab  smpab_s  0 pwl(0 {vdd} 3n {vdd} 3.05n 0 24.5n 0 24.55n {vdd} 28n {vdd} 28.05n 0)
vbfb    bfb_s    0 pwl(0 {vdd} 2.8n {vdd} 2.85n 0 24.7n 0 24.75n {vdd})
vamb    amb_s    0 pwl(0 0 3n 0 3.05n {vdd} 24.5n {vdd} 24.55n 0)
vflb    flb_s    0 pwl(0 0 3n 0 3.05n {vdd} 24.5n {vdd} 24.55n 0)
vflbb   flbb_s   0 pwl(0 {vdd} 3n {vdd} 3.05n 0 24.5n 0 24.55n {vdd})
vdacon  dacon_s  0 pwl(0 0 3.2n 0 3.25n {vdd} 24.4n {vdd} 24.45n 0)
vdaconb daconb_s 0 pwl(0 {vdd} 3.2n {vdd} 3.25n 0 24.4n 0 24.45n {vdd})
* A's flip bootstrap is a latch with no defined state at the operating point,
* and at ff_hot it settles on, so one short flip pulse puts it off first.
vbfa    bfa_s    0 pwl(0 {vdd} 0.3n {vdd} 0.35n 0 1.8n 0 1.85n {vdd})
vfla    fla_s    0 pwl(0 0 0.5n 0 0.55n {vdd} 1.5n {vdd} 1.55n 0)
vflab   flab_s   0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0 1.5n 0 1.55n {vdd})
rbfa    bfa_s    bfa    50
rfla    fla_s    fla    50
rflab   flab_s   fla_b  50
rbia    bia_s    bia    50
rsmpa   smpa_s   smpa   50
rsmpab  smpab_s  smpa_b 50
rbfb    bfb_s    bfb    50
ramb    amb_s    amb    50
rflb    flb_s    flb    50
rflbb   flbb_s   flb_b  50
rub1    daconb_s ub_p1  50
rub2    daconb_s ub_p2  50
rdb1    dacon_s  db_n1  50
rdb2    dacon_s  db_n2  50

* static phases: Ss and A's bottom plate closed, A not amplifying, B not sampling
rss     hi ss     50
rbpa    hi bpa    50
rbpb    lo bpb    50
rsmpb   lo smpb   50
rsmpbb  hi smpb_b 50
rbib    hi bib    50
rama    lo ama    50
rshort  lo short  50
rua1    hi ua_p1  50
rua2    hi ua_p2  50
rua3    hi ua_n1  50
rua4    hi ua_n2  50
rda1    lo da_p1  50
rda2    lo da_p2  50
rda3    lo da_n1  50
rda4    lo da_n2  50
rub3    hi ub_n1  50
rub4    hi ub_n2  50
rdb3    lo db_p1  50
rdb4    lo db_p2  50

* ---------------------------------------------------------------
* core and switches, trim code 64
* ---------------------------------------------------------------

xcore   vinp vinn vcmi vcm
+       tap1 tap2 sap cfap gap tan1 tan2 san cfan gan
+       tbp1 tbp2 sbp cfbp gbp tbn1 tbn2 sbn cfbn gbn
+       ss bpa bpb lo lo lo lo lo lo hi lo lo lo lo lo lo hi avdd 0 thurs_core
xswitch vinp vinn voutp voutn sump sumn vrefp vrefn
+       tap1 tap2 sap cfap gap tan1 tan2 san cfan gan
+       tbp1 tbp2 sbp cfbp gbp tbn1 tbn2 sbn cfbn gbn
+       smpa smpa_b bia smpb smpb_b bib ama amb fla fla_b bfa flb flb_b bfb short
+       ua_p1 ua_p2 ua_n1 ua_n2 da_p1 da_p2 da_n1 da_n2
+       ub_p1 ub_p2 ub_n1 ub_n2 db_p1 db_p2 db_n1 db_n2 avdd 0 thurs_switches
vcm     vcm      0 0.6

* ---------------------------------------------------------------
* test currents
* ---------------------------------------------------------------

* 100 uA in the second half of every 4 ns level, out through the switch under test
.param itest = 100u
iin   0 tap1 pulse(0 {itest} 6n 50p 50p 1.95n 4n 5)
iincf 0 cfap      pulse(0 {itest} 6n 50p 50p 1.95n 4n 5)
ibp   0 sap       pulse(0 {itest} 6n 50p 50p 1.95n 4n 5)
ifl   0 cfbp      pulse(0 {itest} 6n 50p 50p 1.95n 4n 5)
isum  0 sbp       pulse(0 {itest} 6n 50p 50p 1.95n 4n 5)
idacp 0 tbp1 pulse(0 {itest} 6n 50p 50p 1.95n 4n 5)
idacn 0 tbn1 pulse(0 {itest} 6n 50p 50p 1.95n 4n 5)

* ---------------------------------------------------------------
* measurement
* ---------------------------------------------------------------

.control
set num_threads=1
save v(vinp) v(tap1) v(cfap) v(sap) v(xcore.shp) v(vcmi) v(cfbp) v(voutp) v(sbp) v(sump)
+ v(tbp1) v(vrefp) v(tbn1) v(vrefn) v(gap) v(xswitch.fbp)
tran 5p 42n

let din   = v(tap1) - v(vinp)
let dincf = v(cfap) - v(vinp)
let dbp   = v(sap) - v(xcore.shp)
let dss   = v(xcore.shp) - v(vcmi)
let dfl   = v(cfbp) - v(voutp)
let dsum  = v(sbp) - v(sump)
let ddacp = v(tbp1) - v(vrefp)
let ddacn = v(tbn1) - v(vrefn)
let vgs_in = v(gap) - v(vinp)
let vgs_fl = v(xswitch.fbp) - v(voutp)

* samples at fixed times on a uniform grid, one level per 4 ns
linearize din dincf dbp dss dfl dsum ddacp ddacn vgs_in vgs_fl
let i_test = 100e-6
let r_in   = vector(5)
let r_incf = vector(5)
let r_fl   = vector(5)
let r_bp   = vector(5)
let r_ss   = vector(5)
let r_sum  = vector(5)
let r_dacp = vector(5)
let r_dacn = vector(5)
let g_in   = vector(5)
let g_fl   = vector(5)
let td_in   = vector(5)
let td_incf = vector(5)
let dt = time[1] - time[0]
let k = 0
while k < 5
  let n0 = floor((5.9e-9 + k*4e-9)/dt + 0.5)
  let n1 = floor((7.9e-9 + k*4e-9)/dt + 0.5)
  let r_in[k]   = (din[n1]   - din[n0])/i_test
  let r_incf[k] = (dincf[n1] - dincf[n0])/i_test
  let r_fl[k]   = (dfl[n1]   - dfl[n0])/i_test
  let r_bp[k]   = (dbp[n1]   - dbp[n0])/i_test
  let r_ss[k]   = (dss[n1]   - dss[n0])/i_test
  let r_sum[k]  = (dsum[n1]  - dsum[n0])/i_test
  let r_dacp[k] = (ddacp[n1] - ddacp[n0])/i_test
  let r_dacn[k] = (ddacn[n1] - ddacn[n0])/i_test
  let g_in[k]   = vgs_in[n0]
  let g_fl[k]   = vgs_fl[n0]
  let k = k + 1
end

* The ramp lag across each input switch, divided by the slope, is its tracking
* delay. The rest of the sampling loop sits at vcmi and adds a constant.
let slope = 0.05/1e-9
let k = 0
while k < 5
  let n2 = floor((32e-9 + k*2e-9)/dt + 0.5)
  let td_in[k]   = -din[n2]/slope
  let td_incf[k] = -dincf[n2]/slope
  let k = k + 1
end

let spread = vector(2)
let spread[0] = vecmax(td_in) - vecmin(td_in)
let spread[1] = vecmax(td_incf) - vecmin(td_incf)
let input_ron_max_ohm = vecmax(r_in)
let input_ron_min_ohm = vecmin(r_in)
let input_cf_ron_max_ohm = vecmax(r_incf)
let flip_ron_max_ohm = vecmax(r_fl)
let flip_ron_min_ohm = vecmin(r_fl)
let bp_ron_ohm = vecmax(r_bp)
let ss_ron_ohm = vecmax(r_ss)
let sum_ron_ohm = vecmax(r_sum)
let dac_p_ron_ohm = vecmax(r_dacp)
let dac_n_ron_ohm = vecmax(r_dacn)
let dac_ron_max_ohm = max(dac_p_ron_ohm, dac_n_ron_ohm)
let tracking_delay_max_ps = vecmax(td_in)*1e12
let tracking_delay_spread_ps = vecmax(spread)*1e12
let input_vgs_min_v = vecmin(g_in)
let flip_vgs_min_v = vecmin(g_fl)

let k = 0
while k < 5
  let lvl = 0.4 + 0.1*k
  let a = r_in[k]
  let b = r_incf[k]
  let c = r_fl[k]
  let d = g_in[k]
  let f = g_fl[k]
  let h = td_in[k]*1e12
  let j = td_incf[k]*1e12
  echo "level $&lvl V: input $&a ohm, input cf $&b ohm, flip $&c ohm, vgs $&d V and $&f V, delay $&h ps and $&j ps"
  let k = k + 1
end
echo "input_ron_max_ohm = $&input_ron_max_ohm"
echo "input_ron_min_ohm = $&input_ron_min_ohm"
echo "input_cf_ron_max_ohm = $&input_cf_ron_max_ohm"
echo "flip_ron_max_ohm = $&flip_ron_max_ohm"
echo "flip_ron_min_ohm = $&flip_ron_min_ohm"
echo "bp_ron_ohm = $&bp_ron_ohm"
echo "ss_ron_ohm = $&ss_ron_ohm"
echo "sum_ron_ohm = $&sum_ron_ohm"
echo "dac_p_ron_ohm = $&dac_p_ron_ohm"
echo "dac_n_ron_ohm = $&dac_n_ron_ohm"
echo "dac_ron_max_ohm = $&dac_ron_max_ohm"
echo "tracking_delay_max_ps = $&tracking_delay_max_ps"
echo "tracking_delay_spread_ps = $&tracking_delay_spread_ps"
echo "input_vgs_min_v = $&input_vgs_min_v"
echo "flip_vgs_min_v = $&flip_vgs_min_v"
.endc

.end
