THURS residue disturbance from a trim change in each phase
* ---------------------------------------------------------------
* trim_change.sp   trim MSB change while amplifying or sampling
* ---------------------------------------------------------------
.include $ROOT/circuit/thurs_stage.spice
.include $ROOT/benches/stage_fixture.spice
.include $ROOT/benches/stage_start.spice

vclk    clk_s 0 pulse(0 {vdd} 12.5n 50p 50p 12.45n 25n)
vdiff   vdiff 0 0.3

* ---------------------------------------------------------------
* Trim codes: B at 64, A from 64 to 0 at tchange
* ---------------------------------------------------------------
* Edge 6 (187.5 ns) starts A's amplification, edge 7 its sampling, edge 8 the next amplification
.param tchange=1 afinal=0
vta0 trima0 0 0
vta1 trima1 0 0
vta2 trima2 0 0
vta3 trima3 0 0
vta4 trima4 0 0
vta5 trima5 0 0
vta6 trima6 0 pwl(0 {vdd} {tchange} {vdd} {tchange+50p} {afinal*vdd})
vtb0 trimb0 0 0
vtb1 trimb1 0 0
vtb2 trimb2 0 0
vtb3 trimb3 0 0
vtb4 trimb4 0 0
vtb5 trimb5 0 0
vtb6 trimb6 0 {vdd}

* The residue of edge 8 is read at 262.4 ns. TMAX 1 ns as in the stage bench.
.option method=trap chgtol=3e-14
.tran 20p 265n 0 1n uic
.save v(voutp) v(voutn)

.control
set num_threads=1

* no change
alterparam afinal=1
reset
run
let vres = v(voutp) - v(voutn)
meas tran base6 find vres at=212.4n
meas tran base8 find vres at=262.4n
* Each run starts a new plot, so the figures are kept as variables
set base6 = $&base6
set base8 = $&base8

* change in the middle of A's amplification
alterparam afinal=0
alterparam tchange=197.5n
reset
run
let vres = v(voutp) - v(voutn)
meas tran amp6 find vres at=212.4n
set amp6 = $&amp6

* change in the middle of A's sampling
alterparam tchange=222.5n
reset
run
let vres = v(voutp) - v(voutn)
meas tran samp8 find vres at=262.4n
set samp8 = $&samp8

* code 0 throughout, the reference for the sampling case
alterparam tchange=1n
reset
run
let vres = v(voutp) - v(voutn)
meas tran static8 find vres at=262.4n
set static8 = $&static8

let trim_glitch_amplifying_mv = abs($amp6 - $base6) * 1e3
let trim_glitch_sampling_mv = abs($samp8 - $static8) * 1e3
let trim_code_effect_mv = abs($static8 - $base8) * 1e3
echo "trim_glitch_amplifying_mv = $&trim_glitch_amplifying_mv"
echo "trim_glitch_sampling_mv = $&trim_glitch_sampling_mv"
echo "trim_code_effect_mv = $&trim_code_effect_mv"
.endc
.end
