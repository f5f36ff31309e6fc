comparator thresholds and decision time
* ---------------------------------------------------------------
* comparator.sp   comparator thresholds by bisection, decision time
* ---------------------------------------------------------------

.param levh_pre=0.1  levh=0.1
.param levl_pre=-0.1 levl=-0.1

* supplies and references
vavdd   avdd     0        {vdd}
vrefp   refp_s   0        0.8
vrefn   refn_s   0        0.4
rrefp   refp_s   vrefp    10
rrefn   refn_s   vrefn    10
xladder vrefp vrefn vthh vthl avdd 0 thurs_ladder

* clock and reset
* Reset is released at 2 ns, and the decision judged is the third one, at 55 ns.
vclk    clk_s    0        pulse(0 {vdd} 5n 50p 50p 12.45n 25n)
rclk    clk_s    lat      100
vrst    rst_s    0        pwl(0 0 2n 0 2.05n {vdd})
rrst    rst_s    rst_n    100

* inputs
* Each comparator has its own input pair so that both bisections share a run.
* The level moves from its first value to the judged one at 40 ns, while the latch resets.
vhp     hp_s     0        pwl(0 {0.6+levh_pre/2} 40n {0.6+levh_pre/2} 40.1n {0.6+levh/2})
vhn     hn_s     0        pwl(0 {0.6-levh_pre/2} 40n {0.6-levh_pre/2} 40.1n {0.6-levh/2})
vlp     lp_s     0        pwl(0 {0.6+levl_pre/2} 40n {0.6+levl_pre/2} 40.1n {0.6+levl/2})
vln     ln_s     0        pwl(0 {0.6-levl_pre/2} 40n {0.6-levl_pre/2} 40.1n {0.6-levl/2})
rhp     hp_s     hp       50
rhn     hn_s     hn       50
rlp     lp_s     lp       50
rln     ln_s     ln       50

* comparators
xhigh   hp hn vthh vthl lat rst_n qh avdd 0 thurs_comparator
xlow    lp ln vthl vthh lat rst_n ql avdd 0 thurs_comparator

* next-stage load on q
cqh     qh       0        10f
cql     ql       0        10f

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(qh) v(ql) v(lat) v(avdd)

* bisection
* Both windows span 100 mV either side of the ideal threshold, and ten halvings
* leave 0.2 mV. TMAX 0.5 ns (default 0.1 ns) takes a third off the run. Over
* the 20 seeds at tt it moved no threshold and the decision time by under 3 ps.
let hlo = 0.0
let hhi = 0.2
let llo = -0.2
let lhi = 0.0
let step = 0
let fails = 0
while step < 10
  let hmid = (hlo + hhi) / 2
  let lmid = (llo + lhi) / 2
  alterparam levh_pre = $&hmid
  alterparam levh = $&hmid
  alterparam levl_pre = $&lmid
  alterparam levl = $&lmid
  reset
  tran 100p 58n 0 0.5n
  meas tran sup find v(avdd) at=1n
  meas tran qhv find v(qh) at=58n
  meas tran qlv find v(ql) at=58n
  if qhv > sup / 2
    let hhi = hmid
  else
    let hlo = hmid
  end
  if qlv > sup / 2
    let lhi = lmid
  else
    let llo = lmid
  end
  destroy all
  let step = step + 1
end
let thh = (hlo + hhi) / 2
let thl = (llo + lhi) / 2

* decision at 1 mV overdrive
* The two clocks before it decide 20 mV the other way, so q must rise at the judged edge.
let hpre = thh - 0.02
let hod = thh + 0.001
let lpre = thl - 0.02
let lod = thl + 0.001
alterparam levh_pre = $&hpre
alterparam levh = $&hod
alterparam levl_pre = $&lpre
alterparam levl = $&lod
reset
tran 100p 58n 0 0.5n
meas tran sup find v(avdd) at=1n
let half = sup / 2
meas tran qhpre find v(qh) at=54n
meas tran qlpre find v(ql) at=54n
meas tran tclk when v(lat)=$&half rise=3
meas tran tqh when v(qh)=$&half rise=1 from=54n
meas tran tql when v(ql)=$&half rise=1 from=54n

if qhpre < half
  if qlpre < half
    let dech = (tqh - tclk) * 1e9
    let decl = (tql - tclk) * 1e9
    let dec = dech
    if decl > dec
      let dec = decl
    end
    echo "decision_ns = $&dec"
  end
end

let thhmv = thh * 1000
let thlmv = thl * 1000
let errh = abs(thhmv - 100)
let errl = abs(thlmv + 100)
let err = errh
if errl > err
  let err = errl
end
echo "threshold_high_mv = $&thhmv"
echo "threshold_low_mv = $&thlmv"
echo "threshold_error_mv = $&err"
.endc

.end
