clock generator timing with the stage's switch loads
* ---------------------------------------------------------------
* clockgen.sp   clock generator timing and supply current
* ---------------------------------------------------------------

.option method=gear reltol=1e-4

* ---------------------------------------------------------------
* Supplies, references and analog levels
* ---------------------------------------------------------------

vavdd   avdd     0        {vdd}
vdvdd   dvdd     0        {vdd}
vrefp   refp_s   0        0.8
vrefn   refn_s   0        0.4
rrefp   refp_s   vrefp    5
rrefn   refn_s   vrefn    5
vcmi    vcmi_s   0        0.4
rcmi    vcmi_s   vcmi     30
vcm     vcm      0        0.6
vlo     lo       0        0

* Input at full scale with the sign changing every sample, 50 ohm per side
vinp    inp_s    0        pwl(0 0.8 41n 0.8 42n 0.4 66n 0.4 67n 0.8 91n 0.8 92n 0.4)
vinn    inn_s    0        pwl(0 0.4 41n 0.4 42n 0.8 66n 0.8 67n 0.4 91n 0.4 92n 0.8)
rinp    inp_s    vinp     50
rinn    inn_s    vinn     50

* The OTA stands as sources behind its closed-loop output resistance
voutp   outp_s   0        0.8
voutn   outn_s   0        0.4
routp   outp_s   voutp    200
routn   outn_s   voutn    200
vsum    sum_s    0        0.4
rsump   sum_s    sump     2k
rsumn   sum_s    sumn     2k

* clock and reset
vclk    clk_s    0        pulse(0 {vdd} 12.5n 50p 50p 12.45n 25n)
rclk    clk_s    clk      50
vrst    rst_s    0        pwl(0 0 10n 0 10.05n {vdd})
rrst    rst_s    rst_n    50

* ---------------------------------------------------------------
* Clock generator with the blocks it drives in the stage
* ---------------------------------------------------------------

xdut    clk rst_n pha ss bpa bpb smpa smpa_b bia smpb smpb_b bib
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
xsubdac qh ql dck pha ama amb rst_n dh dl
+       ua_p1 ua_p2 ua_n1 ua_n2 da_p1 da_p2 da_n1 da_n2
+       ub_p1 ub_p2 ub_n1 ub_n2 db_p1 db_p2 db_n1 db_n2 dvdd 0 thurs_subdac
xladder vrefp vrefn vthh vthl avdd 0 thurs_ladder
xcomph  vinp vinn vthh vthl lat rst_n qh avdd 0 thurs_comparator
xcompl  vinp vinn vthl vthh lat rst_n ql avdd 0 thurs_comparator

* OTA and CMFB switch gates: 20 um of NMOS on each am net and 40 um of PMOS on
* each am_b net, about 2.5 fF per um
xlama   ama      0  cap_cmim  w=5.8u l=5.8u
xlamb   amb      0  cap_cmim  w=5.8u l=5.8u
xlamab  ama_b    0  cap_cmim  w=8.2u l=8.2u
xlambb  amb_b    0  cap_cmim  w=8.2u l=8.2u

* Estimated wire loads, as in the stage top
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
xwinp   vinp     0  cparasitic c=40f
xwinn   vinn     0  cparasitic c=40f
xwsump  sump     0  cparasitic c=15f
xwsumn  sumn     0  cparasitic c=15f

.control
set num_threads=1
save v(clk) v(ss) v(bpa) v(bpb) v(smpa) v(smpb) v(bia) v(bib) v(ama) v(amb) v(short) v(lat)
+ v(dck) v(dvdd) i(vdvdd) v(gap) v(gbp) v(gan) v(gbn) v(vinp) v(vinn) v(voutp)
+ v(xswitch.fap) v(xswitch.fbp) v(bia) v(bib) v(xswitch.cbiap) v(xswitch.cbian)
+ v(xswitch.cbibp) v(xswitch.cbibn)
+ v(xsubdac.en_a) v(xsubdac.en_b)
* TMAX 0.2 ns (50 ps before) saves a fifth of the run; the gaps at ff, 1.26 V
* and -20 C moved by under 0.1 ps.
tran 5p 100n 0 0.2n uic

meas tran sup find v(dvdd) at=1n
let half = sup / 2
let low = 0.3 * sup
let high = 0.7 * sup
let vgs_a = v(gap) - v(vinp)
let vgs_b = v(gbp) - v(vinp)
let vgs_an = v(gan) - v(vinn)
let vgs_bn = v(gbn) - v(vinn)
let flip_ap = v(gap) - v(xswitch.cbiap)
let flip_an = v(gan) - v(xswitch.cbian)
let flip_bp = v(gbp) - v(xswitch.cbibp)
let flip_bn = v(gbn) - v(xswitch.cbibn)
let vgs_fa = v(xswitch.fap) - v(voutp)
let vgs_fb = v(xswitch.fbp) - v(voutp)

* ---------------------------------------------------------------
* Per edge
* ---------------------------------------------------------------
* Reset ends at 10 ns, so A stops sampling at 12.5 ns and 62.5 ns, B at
* 37.5 ns and 87.5 ns. An input switch counts as off once its gate is within
* 0.2 V of the input on both sides. Its bootstrap has let go of the gate once
* the gate is within 0.2 V of the bottom plate, which must happen before the
* bottom-plate drive passes 0.3 of the supply. A flip switch conducts above
* 0.5 V of gate drive; the old path's must hold until its summing switch has
* opened. Summing switches and the short are compared at half the supply,
* below the vcmi plus threshold at which they start to conduct.
let gap_min = 1
let gap_max = 0
let ss_fall = 0
let bp_after_ss = 1
let smp_after_bp = 1
let input_off = 0
let ground_after_flip = 1
let latch_after_off = 1
let close_after_off = 1
let ss_to_latch = 0
let short_after_release = 1
let short_before_close = 1
let flip_lag = -1
let old_flip_after_release = 1
let dck_after_lat = 1
let reopen_after_dck = 1
let dac_after_release = 1
let broken = 0
let k = 0
while k < 3
  let edge = 37.5e-9 + 25e-9 * k

  * every measure starts from -1, so a failed one shows
  let tclk = -1
  let tss = -1
  let tbp = -1
  let tsmp = -1
  let toff = -1
  let toffn = -1
  let tflipp = -1
  let tflipn = -1
  let tground = -1
  let tlat = -1
  let tdck = -1
  let trel = -1
  let tnew = -1
  let tshup = -1
  let tshdn = -1
  let tflip = -1
  let tflipold = -1
  let treopen = -1
  let tdac = -1
  meas tran tclk when v(clk)=$&half rise=1 from=$&edge
  meas tran tss when v(ss)=$&half fall=1 from=$&edge
  meas tran tlat when v(lat)=$&half rise=1 from=$&edge
  meas tran tdck when v(dck)=$&half rise=1 from=$&edge
  meas tran tshup when v(short)=$&half rise=1 from=$&edge
  meas tran tshdn when v(short)=$&half fall=1 from=$&edge
  if k % 2 eq 1
    meas tran tbp when v(bpa)=$&half fall=1 from=$&edge
    meas tran tsmp when v(smpa)=$&half fall=1 from=$&edge
    meas tran toff when vgs_a=0.2 fall=1 from=$&edge
    meas tran toffn when vgs_an=0.2 fall=1 from=$&edge
    meas tran tflipp when flip_ap=0.2 fall=1 from=$&edge
    meas tran tflipn when flip_an=0.2 fall=1 from=$&edge
    meas tran tground when v(bia)=$&low rise=1 from=$&edge
    meas tran trel when v(amb)=$&half fall=1 from=$&edge
    meas tran tnew when v(ama)=$&half rise=1 from=$&edge
    meas tran tflip when vgs_fa=0.5 rise=1 from=$&edge
    meas tran tflipold when vgs_fb=0.5 fall=1 from=$&edge
    meas tran treopen when v(bpb)=$&half rise=1 from=$&edge
    meas tran tdac when v(xsubdac.en_b)=$&half fall=1 from=$&edge
  else
    meas tran tbp when v(bpb)=$&half fall=1 from=$&edge
    meas tran tsmp when v(smpb)=$&half fall=1 from=$&edge
    meas tran toff when vgs_b=0.2 fall=1 from=$&edge
    meas tran toffn when vgs_bn=0.2 fall=1 from=$&edge
    meas tran tflipp when flip_bp=0.2 fall=1 from=$&edge
    meas tran tflipn when flip_bn=0.2 fall=1 from=$&edge
    meas tran tground when v(bib)=$&low rise=1 from=$&edge
    meas tran trel when v(ama)=$&half fall=1 from=$&edge
    meas tran tnew when v(amb)=$&half rise=1 from=$&edge
    meas tran tflip when vgs_fb=0.5 rise=1 from=$&edge
    meas tran tflipold when vgs_fa=0.5 fall=1 from=$&edge
    meas tran treopen when v(bpa)=$&half rise=1 from=$&edge
    meas tran tdac when v(xsubdac.en_a)=$&half fall=1 from=$&edge
  end
  if tclk lt 0 or tss lt 0 or tbp lt 0 or tsmp lt 0 or toff lt 0 or tlat lt 0
    let broken = broken + 1
  end
  if tdck lt 0 or trel lt 0 or tnew lt 0 or tshup lt 0 or toffn lt 0 or tground lt 0
    let broken = broken + 1
  end
  if tflipp lt 0 or tflipn lt 0 or tflipold lt 0
    let broken = broken + 1
  end
  if tshdn lt 0 or tflip lt 0 or treopen lt 0 or tdac lt 0
    let broken = broken + 1
  end

  * worst of the edges
  if toffn gt toff
    let toff = toffn
  end
  if tflipn gt tflipp
    let tflipp = tflipn
  end
  let value = tground - tflipp
  if value lt ground_after_flip
    let ground_after_flip = value
  end
  let value = tnew - trel
  if value lt gap_min
    let gap_min = value
  end
  if value gt gap_max
    let gap_max = value
  end
  let value = tss - tclk
  if value gt ss_fall
    let ss_fall = value
  end
  let value = tbp - tss
  if value lt bp_after_ss
    let bp_after_ss = value
  end
  let value = tsmp - tbp
  if value lt smp_after_bp
    let smp_after_bp = value
  end
  let value = toff - tsmp
  if value gt input_off
    let input_off = value
  end
  let value = tlat - toff
  if value lt latch_after_off
    let latch_after_off = value
  end
  let value = tnew - toff
  if value lt close_after_off
    let close_after_off = value
  end
  let value = tlat - tss
  if value gt ss_to_latch
    let ss_to_latch = value
  end
  let value = tshup - trel
  if value lt short_after_release
    let short_after_release = value
  end
  let value = tnew - tshdn
  if value lt short_before_close
    let short_before_close = value
  end
  let value = tflip - tnew
  if value gt flip_lag
    let flip_lag = value
  end
  let value = tflipold - trel
  if value lt old_flip_after_release
    let old_flip_after_release = value
  end
  let value = tdck - tlat
  if value lt dck_after_lat
    let dck_after_lat = value
  end
  let value = treopen - tdck
  if value lt reopen_after_dck
    let reopen_after_dck = value
  end
  let value = tdac - trel
  if value lt dac_after_release
    let dac_after_release = value
  end
  let k = k + 1
end

meas tran idd avg i(vdvdd) from=37.5n to=87.5n

* ---------------------------------------------------------------
* Figures
* ---------------------------------------------------------------
let gap_min_ns = gap_min * 1e9
let gap_max_ns = gap_max * 1e9
let ss_fall_ns = ss_fall * 1e9
let bp_after_ss_ns = bp_after_ss * 1e9
let smp_after_bp_ns = smp_after_bp * 1e9
let input_off_ns = input_off * 1e9
let ground_after_flip_ns = ground_after_flip * 1e9
let latch_after_off_ns = latch_after_off * 1e9
let close_after_off_ns = close_after_off * 1e9
let ss_to_latch_ns = ss_to_latch * 1e9
let short_after_release_ns = short_after_release * 1e9
let short_before_close_ns = short_before_close * 1e9
let flip_lag_ns = flip_lag * 1e9
let old_flip_after_release_ns = old_flip_after_release * 1e9
let dck_after_lat_ns = dck_after_lat * 1e9
let reopen_after_dck_ns = reopen_after_dck * 1e9
let dac_after_release_ns = dac_after_release * 1e9
let clock_current_ua = -idd * 1e6
if broken eq 0
  echo "gap_min_ns = $&gap_min_ns"
  echo "gap_max_ns = $&gap_max_ns"
  echo "ss_fall_ns = $&ss_fall_ns"
  echo "bp_after_ss_ns = $&bp_after_ss_ns"
  echo "smp_after_bp_ns = $&smp_after_bp_ns"
  echo "input_off_ns = $&input_off_ns"
  echo "ground_after_flip_ns = $&ground_after_flip_ns"
  echo "latch_after_off_ns = $&latch_after_off_ns"
  echo "close_after_off_ns = $&close_after_off_ns"
  echo "ss_to_latch_ns = $&ss_to_latch_ns"
  echo "short_after_release_ns = $&short_after_release_ns"
  echo "short_before_close_ns = $&short_before_close_ns"
  echo "flip_lag_ns = $&flip_lag_ns"
  echo "old_flip_after_release_ns = $&old_flip_after_release_ns"
  echo "dck_after_lat_ns = $&dck_after_lat_ns"
  echo "reopen_after_dck_ns = $&reopen_after_dck_ns"
  echo "dac_after_release_ns = $&dac_after_release_ns"
  echo "clock_current_ua = $&clock_current_ua"
else
  echo "clockgen: $&broken edges with failed measures, no figures printed"
end
.endc

.end
