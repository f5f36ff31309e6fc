THURS bootstrap node levels and device stress
* ---------------------------------------------------------------
* stress.sp   bootstrap levels and terminal voltages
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

* Full-scale input, 50 ohm per side
* Edges at 12.5, 37.5, 62.5, 87.5 and 112.5 ns; A stops sampling at the first,
* third and fifth. The sign changes 3 ns after the second and fourth edges, so
* each input bootstrap turns on and off at both 0.4 V and 0.8 V.
vinp    inp_s    0        pwl(0 0.8 40.5n 0.8 41.5n 0.4 90.5n 0.4 91.5n 0.8)
vinn    inn_s    0        pwl(0 0.4 40.5n 0.4 41.5n 0.8 90.5n 0.8 91.5n 0.4)
rinp    inp_s    vinp     50
rinn    inn_s    vinn     50

* The OTA stands as sources behind its closed-loop output resistance
* Residues in phase order +, +, -, -, +, each reached 1 ns after its edge, so
* each flip bootstrap turns on at the old residue and off at its own, of both
* signs.
voutp   outp_s   0        pwl(0 0.8 63n 0.8 64n 0.4 113n 0.4 114n 0.8)
voutn   outn_s   0        pwl(0 0.4 63n 0.4 64n 0.8 113n 0.8 114n 0.4)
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
* Switches and clock generator with the stage's loads
* ---------------------------------------------------------------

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
xsubdac qh ql dck pha ama amb rst_n dh dl
+       ua_p1 ua_p2 ua_n1 ua_n2 da_p1 da_p2 da_n1 da_n2
+       ub_p1 ub_p2 ub_n1 ub_n2 db_p1 db_p2 db_n1 db_n2 dvdd 0 thurs_subdac
xladder vrefp vrefn vthh vthl avdd 0 thurs_ladder
xcomph  vinp vinn vthh vthl lat rst_n qh avdd 0 thurs_comparator
xcompl  vinp vinn vthl vthh lat rst_n ql avdd 0 thurs_comparator

* OTA and CMFB switch gates
xlama   ama      0  cap_cmim  w=5.8u l=5.8u
xlamb   amb      0  cap_cmim  w=5.8u l=5.8u
xlamab  ama_b    0  cap_cmim  w=8.2u l=8.2u
xlambb  amb_b    0  cap_cmim  w=8.2u l=8.2u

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
xwinp   vinp     0  cparasitic c=40f
xwinn   vinn     0  cparasitic c=40f
xwoutp  voutp    0  cparasitic c=40f
xwoutn  voutn    0  cparasitic c=40f
xwsump  sump     0  cparasitic c=15f
xwsumn  sumn     0  cparasitic c=15f

.control
set num_threads=1
save v(avdd) v(vinp) v(vinn) v(voutp) v(voutn)
+ v(gap) v(gan) v(gbp) v(gbn)
+ v(tap1) v(tap2) v(cfap) v(tan1) v(tan2) v(cfan)
+ v(tbp1) v(tbp2) v(cfbp) v(tbn1) v(tbn2) v(cfbn)
+ v(smpa) v(smpb) v(bia) v(bib) v(fla) v(flb) v(bfa) v(bfb)
+ v(xswitch.ctiap) v(xswitch.cbiap) v(xswitch.ckiap) v(xswitch.kyiap)
+ v(xswitch.ctian) v(xswitch.cbian) v(xswitch.ckian) v(xswitch.kyian)
+ v(xswitch.ctibp) v(xswitch.cbibp) v(xswitch.ckibp) v(xswitch.kyibp)
+ v(xswitch.ctibn) v(xswitch.cbibn) v(xswitch.ckibn) v(xswitch.kyibn)
+ v(xswitch.fap) v(xswitch.ctfap) v(xswitch.cbfap) v(xswitch.ckfap) v(xswitch.kyfap)
+ v(xswitch.fan) v(xswitch.ctfan) v(xswitch.cbfan) v(xswitch.ckfan) v(xswitch.kyfan)
+ v(xswitch.fbp) v(xswitch.ctfbp) v(xswitch.cbfbp) v(xswitch.ckfbp) v(xswitch.kyfbp)
+ v(xswitch.fbn) v(xswitch.ctfbn) v(xswitch.cbfbn) v(xswitch.ckfbn) v(xswitch.kyfbn)
tran 10p 116n 0 0.2n uic
wrdata stress_wave.txt v(vinp) v(voutp) v(smpa) v(bia) v(gap) v(xswitch.ctiap)
+ v(xswitch.cbiap) v(xswitch.ckiap) v(fla) v(bfa) v(xswitch.fap) v(xswitch.ctfap)
+ v(xswitch.cbfap) v(xswitch.ckfap) v(vinn) v(gan) v(xswitch.ctian) v(xswitch.cbian)
+ v(xswitch.ckian)

* From the second edge after reset, so every bootstrap has cycled once
let t0 = 36e-9
let t1 = 116e-9
meas tran sup find v(avdd) at=1n
let stress_limit = 1.05 * sup
let low_limit = -0.1
let high_limit = sup + 0.1

* ---------------------------------------------------------------
* Worst of every device and node, by bootstrap kind
* ---------------------------------------------------------------
* Each device is listed by drain, gate and source. The boosted gate, the top
* plate and the gate ck of the top-plate switch live on the boost capacitor
* and may rise above avdd. The bottom plate, the enable tap ky, the enable and
* bottom-plate drives and the switched plates stay within 0.1 V of the rails
* like every other node.
let zero = 0 * v(avdd)
set names = ( chg bot top dis kt ka kp kb in pre sw1 sw2 sw3 )
foreach kind 1 2
  if $kind = 1
    set letter = i
  else
    set letter = f
  end
  let node_min = 10
  let node_max = -10
  let boost_max = -10
  let vgs_max = 0
  let vgd_max = 0
  let vds_max = 0
  set node_min_at = none
  set node_max_at = none
  set vgs_at = none
  set vgd_at = none
  set vds_at = none
  foreach path a b
    foreach side p n
      set tag = {$letter}{$path}{$side}
      if $kind = 1
        set gate = "v(g{$path}{$side})"
        set input = "v(vin{$side})"
        set on = "v(smp{$path})"
        set bottom = "v(bi{$path})"
        set plate1 = "v(t{$path}{$side}1)"
        set plate2 = "v(t{$path}{$side}2)"
        set ndev = 13
      else
        set gate = "v(xswitch.f{$path}{$side})"
        set input = "v(vout{$side})"
        set on = "v(fl{$path})"
        set bottom = "v(bf{$path})"
        set plate1 = "v(cf{$path}{$side})"
        set plate2 = "v(cf{$path}{$side})"
        set ndev = 11
      end
      set cfp = "v(cf{$path}{$side})"
      set ct = "v(xswitch.ct{$tag})"
      set cb = "v(xswitch.cb{$tag})"
      set ck = "v(xswitch.ck{$tag})"
      set ky = "v(xswitch.ky{$tag})"

      * node levels
      foreach node $cb $ky $on $bottom $plate1 $plate2 $input $gate $ct $ck
        meas tran lo min $node from=$&t0 to=$&t1
        meas tran hi max $node from=$&t0 to=$&t1
        if lo lt node_min
          let node_min = lo
          set node_min_at = "$node"
        end
        if "$node" ne "$gate" and "$node" ne "$ct" and "$node" ne "$ck"
          if hi gt node_max
            let node_max = hi
            set node_max_at = "$node"
          end
        else
          if hi gt boost_max
            let boost_max = hi
          end
        end
      end

      * device terminals
      set drains = ( $ct $cb $ct $gate $ck $ck $ck $ky $input $input $input $input $input )
      set gates = ( $gate $bottom $ck $ck $gate $gate v(avdd) $on $gate $on $gate $gate $gate )
      set sources = ( v(avdd) zero $gate $cb $ct $cb $ky $cb $cb $cb $plate1 $plate2 $cfp )
      let k = 1
      while k le $ndev
        set dn = $drains[$&k]
        set gn = $gates[$&k]
        set sn = $sources[$&k]
        set which = "$names[$&k]$tag"
        let vgs = abs($gn - $sn)
        let vgd = abs($gn - $dn)
        let vds = abs($dn - $sn)
        meas tran wgs max vgs from=$&t0 to=$&t1
        meas tran wgd max vgd from=$&t0 to=$&t1
        meas tran wds max vds from=$&t0 to=$&t1
        if wgs gt vgs_max
          let vgs_max = wgs
          set vgs_at = "$which"
        end
        if wgd gt vgd_max
          let vgd_max = wgd
          set vgd_at = "$which"
        end
        if wds gt vds_max
          let vds_max = wds
          set vds_at = "$which"
        end
        let k = k + 1
      end
    end
  end

  * figures of this kind
  if $kind = 1
    set label = input
  else
    set label = flip
  end
  let low_margin = node_min - low_limit
  let high_margin = high_limit - node_max
  let worst = vgs_max
  if vgd_max gt worst
    let worst = vgd_max
  end
  if vds_max gt worst
    let worst = vds_max
  end
  let stress_margin = stress_limit - worst
  echo "{$label}_node_min_v = $&node_min"
  echo "{$label}_node_max_v = $&node_max"
  echo "{$label}_boost_max_v = $&boost_max"
  echo "{$label}_vgs_max_v = $&vgs_max"
  echo "{$label}_vgd_max_v = $&vgd_max"
  echo "{$label}_vds_max_v = $&vds_max"
  echo "{$label}_low_margin_v = $&low_margin"
  echo "{$label}_high_margin_v = $&high_margin"
  echo "{$label}_stress_margin_v = $&stress_margin"
  echo "$label lowest node $node_min_at, highest plain node $node_max_at"
  echo "$label largest vgs in $vgs_at, vgd in $vgd_at, vds in $vds_at"
end
.endc
.end
