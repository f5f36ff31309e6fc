thurs bias start-up from fast and slow supply ramps
* ---------------------------------------------------------------
* startup.sp   bias settling after the supply ramp
* ---------------------------------------------------------------
.param tramp=10n

vavdd  avdd   0      pwl(0 0 {tramp} {vdd})

xbias  vcmi vbp vbpc vbn vbnc avdd 0 thurs_bias

* ---------------------------------------------------------------
* OTA, CMFB and sampling loads on the bias nets
* ---------------------------------------------------------------
clvbp  vbp    avdd   0.6p
clvbpc vbpc   avdd   0.15p
clvbn  vbn    0      0.4p
clvbnc vbnc   0      0.1p
xnlcmi vcmi   avdd   lcmi   0     sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xclcmi lcmi   0      cap_cmim w=30u l=30u

.option method=gear reltol=1e-4

.control
set num_threads=1
save @n.xbias.xmn2.nsg13_lv_nmos[ids] avdd vcmi vbn vbp

* design current of the core's resistor branch
* The 2% band is taken about the final current, because the constant-gm
* current moves with corner, and a final current under 70% of the design
* value counts as a failed start.
let idesign = 10.5e-6
let band = 0.02
let run_after = 5e-6

* fast ramp: 10 ns, supply at 98% after 9.8 ns
let t98 = 0.98 * 10e-9
tran 1n 5.01u
let icore = @n.xbias.xmn2.nsg13_lv_nmos[ids]
let last = length(icore) - 1
let ifinal = icore[last]
let outside = abs(icore - ifinal) gt (band * ifinal)
let tout = outside * time
let tlast = vecmax(tout)
let settle_fast = (tlast - t98) * 1e6
if (ifinal lt 0.7 * idesign) | (tlast ge time[last])
  let settle_fast = run_after * 1e6
end
if settle_fast lt 0
  let settle_fast = 0
end
let ifinal_ua = ifinal * 1e6
echo "fast ramp  final_ua $&ifinal_ua  settle_us $&settle_fast"
set fast_us = "$&settle_fast"
wrdata $inputdir/startup_fast.txt @n.xbias.xmn2.nsg13_lv_nmos[ids] v(vbn) v(vcmi)

* slow ramp: 100 us, supply at 98% after 98 us
alterparam tramp=100u
reset
save @n.xbias.xmn2.nsg13_lv_nmos[ids] avdd vcmi vbn vbp
let t98 = 0.98 * 100e-6
tran 20n 103u
let icore = @n.xbias.xmn2.nsg13_lv_nmos[ids]
let last = length(icore) - 1
let ifinal = icore[last]
let outside = abs(icore - ifinal) gt (band * ifinal)
let tout = outside * time
let tlast = vecmax(tout)
let settle_slow = (tlast - t98) * 1e6
if (ifinal lt 0.7 * idesign) | (tlast ge time[last])
  let settle_slow = run_after * 1e6
end
if settle_slow lt 0
  let settle_slow = 0
end
let ifinal_ua = ifinal * 1e6
echo "slow ramp  final_ua $&ifinal_ua  settle_us $&settle_slow"

let settle_fast = $fast_us
let settle_us = settle_fast
if settle_slow gt settle_fast
  let settle_us = settle_slow
end
echo "settle_us = $&settle_us"
.endc
.end
