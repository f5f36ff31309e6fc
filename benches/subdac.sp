sub-DAC decode and delay
* ---------------------------------------------------------------
* subdac.sp   sub-DAC decode, glitches and delay from dck
* ---------------------------------------------------------------

* supply, clock and reset
vdvdd   dvdd     0        {vdd}
vclk    clk_s    0        pulse(0 {vdd} 5n 50p 50p 12.45n 25n)
rclk    clk_s    clk      20
vrst    rst_s    0        pwl(0 0 3n 0 3.05n {vdd})
rrst    rst_s    rst_n    100

* analog levels for the switches that the sub-DAC drives
vavdd   avdd     0        {vdd}
vrefp   refp_s   0        0.8
vrefn   refn_s   0        0.4
rrefp   refp_s   vrefp    5
rrefn   refn_s   vrefn    5
vcmi    vcmi_s   0        0.4
rcmi    vcmi_s   vcmi     30
vcm     vcm      0        0.6
vlo     lo       0        0
vinp    inp_s    0        0.7
vinn    inn_s    0        0.5
rinp    inp_s    vinp     50
rinn    inn_s    vinn     50
voutp   outp_s   0        0.7
voutn   outn_s   0        0.5
routp   outp_s   voutp    200
routn   outn_s   voutn    200
vsum    sum_s    0        0.4
rsump   sum_s    sump     2k
rsumn   sum_s    sumn     2k

* phases from the real clock generator, with the switches and core it drives
xclock  clk rst_n pha ss bpa bpb smpa smpa_b bia smpb smpb_b bib
+       ama ama_b amb amb_b fla fla_b bfa flb flb_b bfb short lat dck
+       dvdd 0 thurs_clockgen
xcore   vinp vinn vcmi vcm
+       tap1 tap2 sap cfap gap tan1 tan2 san cfan gan
+       tbp1 tbp2 sbp cfbp gbp tbn1 tbn2 sbn cfbn gbn
+       ss bpa bpb lo lo lo lo lo lo dvdd lo lo lo lo lo lo dvdd avdd 0 thurs_core
xswitch vinp vinn voutp voutn sump sumn vrefp vrefn
+       tap1 tap2 sap cfap gap tan1 tan2 san cfan gan
+       tbp1 tbp2 sbp cfbp gbp tbn1 tbn2 sbn cfbn gbn
+       smpa smpa_b bia smpb smpb_b bib ama amb fla fla_b bfa flb flb_b bfb short
+       ua_p1 ua_p2 ua_n1 ua_n2 da_p1 da_p2 da_n1 da_n2
+       ub_p1 ub_p2 ub_n1 ub_n2 db_p1 db_p2 db_n1 db_n2 avdd 0 thurs_switches
xlama   ama      0  cap_cmim  w=5.8u l=5.8u
xlamb   amb      0  cap_cmim  w=5.8u l=5.8u
xlamab  ama_b    0  cap_cmim  w=8.2u l=8.2u
xlambb  amb_b    0  cap_cmim  w=8.2u l=8.2u
xclat   lat      0  cap_cmim  w=5u   l=5u

* estimated wire loads, as in the stage top
xwss    ss       0  cparasitic c=30f
xwbpa   bpa      0  cparasitic c=30f
xwbpb   bpb      0  cparasitic c=30f
xwama   ama      0  cparasitic c=30f
xwamb   amb      0  cparasitic c=30f
xwsmpa  smpa     0  cparasitic c=30f
xwsmpb  smpb     0  cparasitic c=30f
xwlat   lat      0  cparasitic c=20f
xwsmpab smpa_b   0  cparasitic c=30f
xwsmpbb smpb_b   0  cparasitic c=30f
xwbia   bia      0  cparasitic c=30f
xwbib   bib      0  cparasitic c=30f
xwfla   fla      0  cparasitic c=30f
xwflab  fla_b    0  cparasitic c=30f
xwflb   flb      0  cparasitic c=30f
xwflbb  flb_b    0  cparasitic c=30f
xwbfa   bfa      0  cparasitic c=30f
xwbfb   bfb      0  cparasitic c=30f
xwshort short    0  cparasitic c=30f

* comparator outputs
* Decisions by edge: A +1, B -1, A 0, B +1, A -1, B 0. Each settles 0.7 ns after
* its edge, as a comparator driven well past its threshold would, through the
* output resistance of a small gate.
vqh     qh_s     0        pwl(0 0 5.7n 0 5.75n {vdd} 30.7n {vdd} 30.75n 0 80.7n 0 80.75n {vdd}
+                             105.7n {vdd} 105.75n 0)
vql     ql_s     0        pwl(0 0 5.7n 0 5.75n {vdd} 30.7n {vdd} 30.75n 0 55.7n 0 55.75n {vdd}
+                             105.7n {vdd} 105.75n 0 130.7n 0 130.75n {vdd})
rqh     qh_s     qh       1k
rql     ql_s     ql       1k

xdut    qh ql dck pha ama amb rst_n dh dl
+       ua_p1 ua_p2 ua_n1 ua_n2 da_p1 da_p2 da_n1 da_n2
+       ub_p1 ub_p2 ub_n1 ub_n2 db_p1 db_p2 db_n1 db_n2 dvdd 0 thurs_subdac

* decision outputs
xldh    dh       0  cap_cmim  w=2.5u l=2.5u
xldl    dl       0  cap_cmim  w=2.5u l=2.5u

.control
set num_threads=1
save v(dck) v(dh) v(dl) v(dvdd) v(ua_p1) v(ua_p2) v(ua_n1) v(ua_n2) v(da_p1) v(da_p2) v(da_n1) v(da_n2)
+ v(ub_p1) v(ub_p2) v(ub_n1) v(ub_n2) v(db_p1) v(db_p2) v(db_n1) v(db_n2)
tran 10p 145n 0 0.1n uic

meas tran sup find v(dvdd) at=1n
let half = sup / 2
let swing = 0.3 * sup

* expected levels
* Sixteen per phase, in the order of the gate list below, as fractions of the
* supply. The path that does not amplify has every gate off.
compose expect values
+ 0 0 1 1 0 0 1 1  1 1 1 1 0 0 0 0
+ 1 1 1 1 0 0 0 0  1 1 0 0 1 1 0 0
+ 0 1 0 1 0 1 0 1  1 1 1 1 0 0 0 0
+ 1 1 1 1 0 0 0 0  0 0 1 1 0 0 1 1
+ 1 1 0 0 1 1 0 0  1 1 1 1 0 0 0 0
+ 1 1 1 1 0 0 0 0  0 1 0 1 0 1 0 1
compose dhexp values 1 0 0 1 0 0
compose dlexp values 0 1 0 0 1 0
compose uoff values 1 1 1 1 0 0 0 0  1 1 1 1 0 0 0 0

let errors = 0
let delay = 0
let glitch = 0
let k = 0
while k < 6
  let tedge = 5e-9 + k * 25e-9
  let tmid = tedge + 12e-9
  let tpre = tedge + 0.9e-9
  let tend = tedge + 24.5e-9
  if tend > 144.9e-9
    let tend = 144.9e-9
  end
  let told = tedge + 1.8e-9
  let tdck = -1
  meas tran tdck when v(dck)=$&half rise=1 from=$&tedge
  if tdck < 0
    let errors = errors + 1
  end

  * decision outputs
  meas tran lvh find v(dh) at=$&tmid
  meas tran lvl find v(dl) at=$&tmid
  if abs(lvh / sup - dhexp[k]) > 0.3
    let errors = errors + 1
  end
  if abs(lvl / sup - dlexp[k]) > 0.3
    let errors = errors + 1
  end

  let j = 0
  foreach n ua_p1 ua_p2 ua_n1 ua_n2 da_p1 da_p2 da_n1 da_n2 ub_p1 ub_p2 ub_n1 ub_n2 db_p1 db_p2 db_n1 db_n2
    let want = expect[16 * k + j]
    let off = uoff[j]
    let own = 0
    if j < 8
      if k = 0 or k = 2 or k = 4
        let own = 1
      end
    else
      if k = 1 or k = 3 or k = 5
        let own = 1
      end
    end

    * level in mid-phase
    meas tran lv find v($n) at=$&tmid
    if abs(lv / sup - want) > 0.3
      let errors = errors + 1
    end

    * off before the decision is captured
    if own = 1
      meas tran lp find v($n) at=$&tpre
      if abs(lp / sup - off) > 0.3
        let errors = errors + 1
      end
    end

    * gates that stay off must not glitch
    * The largest excursion is printed as a share of the supply.
    if want = off
      let tfrom = told
      if own = 1
        let tfrom = tedge
      end
      if off > 0.5
        meas tran ext min v($n) from=$&tfrom to=$&tend
        if ext < sup - swing
          let errors = errors + 1
        end
        if sup - ext > glitch
          let glitch = sup - ext
        end
      else
        meas tran ext max v($n) from=$&tfrom to=$&tend
        if ext > swing
          let errors = errors + 1
        end
        if ext > glitch
          let glitch = ext
        end
      end
    end

    * delay of gates that turn on
    if want <> off
      let ton = -1
      meas tran ton when v($n)=$&half cross=1 from=$&tedge
      if ton < 0
        let errors = errors + 1
      else
        if ton - tdck > delay
          let delay = ton - tdck
        end
      end
    end
    let j = j + 1
  end
  let k = k + 1
end

let delay = delay * 1e9
let glitch = glitch / sup * 100
echo "decode_errors = $&errors"
echo "glitch_pct = $&glitch"
if errors = 0
  echo "dac_delay_ns = $&delay"
end
.endc

.end
