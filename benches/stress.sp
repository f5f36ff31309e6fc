THURS bootstrap node levels and device stress in the stage
* ---------------------------------------------------------------
* stress.sp   bootstrap levels and terminal voltages
* ---------------------------------------------------------------
.include $ROOT/circuit/thurs_stage.spice
.include $ROOT/benches/stage_fixture.spice
.include $ROOT/benches/stage_start.spice
.include $ROOT/benches/stage_trim.spice

.param ta0=0 ta1=0 ta2=0 ta3=0 ta4=0 ta5=0 ta6=1
.param tb0=0 tb1=0 tb2=0 tb3=0 tb4=0 tb5=0 tb6=1
vclk    clk_s 0 pulse(0 {vdd} 12.5n 50p 50p 12.45n 25n)

* ---------------------------------------------------------------
* Full-scale levels of both signs at every turn-on and turn-off
* ---------------------------------------------------------------
* Edges at 37.5, 62.5, 87.5 and 112.5 ns; A stops sampling at the first and
* third. Levels change 3 ns after an edge, so each path turns on at the level
* of the other path's sample, and each bootstrap meets 0.4 V and 0.8 V at both
* transitions. The residues reach the same extremes on the outputs.
vdiff vdiff 0 pwl(0 0.399 40.5n 0.399 41.5n -0.399 90.5n -0.399 91.5n 0.399)

.option method=gear reltol=1e-4
.tran 10p 140n 0 0.1n uic

.control
set num_threads=1
save v(avdd) v(vinp) v(vinn) v(voutp) v(voutn)
+ v(xdut.gap) v(xdut.gan) v(xdut.gbp) v(xdut.gbn)
+ v(xdut.tap1) v(xdut.tap2) v(xdut.cfap) v(xdut.tan1) v(xdut.tan2) v(xdut.cfan)
+ v(xdut.tbp1) v(xdut.tbp2) v(xdut.cfbp) v(xdut.tbn1) v(xdut.tbn2) v(xdut.cfbn)
+ v(xdut.smpa) v(xdut.smpb) v(xdut.bia) v(xdut.bib)
+ v(xdut.fla) v(xdut.flb) v(xdut.bfa) v(xdut.bfb)
+ v(xdut.xswitch.ctiap) v(xdut.xswitch.cbiap) v(xdut.xswitch.ckiap) v(xdut.xswitch.kyiap)
+ v(xdut.xswitch.ctian) v(xdut.xswitch.cbian) v(xdut.xswitch.ckian) v(xdut.xswitch.kyian)
+ v(xdut.xswitch.ctibp) v(xdut.xswitch.cbibp) v(xdut.xswitch.ckibp) v(xdut.xswitch.kyibp)
+ v(xdut.xswitch.ctibn) v(xdut.xswitch.cbibn) v(xdut.xswitch.ckibn) v(xdut.xswitch.kyibn)
+ v(xdut.xswitch.fap) v(xdut.xswitch.ctfap) v(xdut.xswitch.cbfap) v(xdut.xswitch.ckfap) v(xdut.xswitch.kyfap)
+ v(xdut.xswitch.fan) v(xdut.xswitch.ctfan) v(xdut.xswitch.cbfan) v(xdut.xswitch.ckfan) v(xdut.xswitch.kyfan)
+ v(xdut.xswitch.fbp) v(xdut.xswitch.ctfbp) v(xdut.xswitch.cbfbp) v(xdut.xswitch.ckfbp) v(xdut.xswitch.kyfbp)
+ v(xdut.xswitch.fbn) v(xdut.xswitch.ctfbn) v(xdut.xswitch.cbfbn) v(xdut.xswitch.ckfbn) v(xdut.xswitch.kyfbn)
run

* From just before the first edge after reset to the end of the run
let t0 = 36e-9
let t1 = 139e-9
meas tran sup find v(avdd) at=1n
let stress_limit = 1.05 * sup
let low_limit = -0.1
let high_limit = sup + 0.1

* ---------------------------------------------------------------
* Worst of every device and node, by bootstrap kind
* ---------------------------------------------------------------
* Each device is listed by drain, gate and source. The boosted gate, the top
* plate and the top-plate switch gate ck may rise above avdd. The bottom plate,
* the enable tap ky and the enable and bottom-plate drive nets must stay within
* 0.1 V of the rails like every other node. The switches that a bootstrap
* drives are checked with it.
let zero = 0 * v(avdd)
set names = ( chg bot top dis kt ka kp kb in pre sw1 sw2 sw3 )
foreach kind i f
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
      set tag = {$kind}{$path}{$side}
      if $kind eq 'i'
        set gate = "v(xdut.g{$path}{$side})"
        set input = "v(vin{$side})"
        set on = "v(xdut.smp{$path})"
        set bottom = "v(xdut.bi{$path})"
        set plate1 = "v(xdut.t{$path}{$side}1)"
        set plate2 = "v(xdut.t{$path}{$side}2)"
        set ndev = 13
      else
        set gate = "v(xdut.xswitch.f{$path}{$side})"
        set input = "v(vout{$side})"
        set on = "v(xdut.fl{$path})"
        set bottom = "v(xdut.bf{$path})"
        set plate1 = "v(xdut.cf{$path}{$side})"
        set plate2 = "v(xdut.cf{$path}{$side})"
        set ndev = 11
      end
      set cfp = "v(xdut.cf{$path}{$side})"
      set ct = "v(xdut.xswitch.ct{$tag})"
      set cb = "v(xdut.xswitch.cb{$tag})"
      set ck = "v(xdut.xswitch.ck{$tag})"
      set ky = "v(xdut.xswitch.ky{$tag})"

      * node levels
      foreach node $cb $ky $on $bottom $gate $ct $ck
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
  if $kind eq 'i'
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
