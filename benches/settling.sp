THURS residue settling with one stretched amplification phase
* ---------------------------------------------------------------
* settling.sp   residue settling error, stretched phase
* ---------------------------------------------------------------
.include $ROOT/circuit/thurs_stage.spice
.include $ROOT/benches/stage_fixture.spice
.include $ROOT/benches/stage_start.spice
.include $ROOT/benches/stage_trim.spice

* Code 64 on both paths
.param ta0=0 ta1=0 ta2=0 ta3=0 ta4=0 ta5=0 ta6=1
.param tb0=0 tb1=0 tb2=0 tb3=0 tb4=0 tb5=0 tb6=1

* ---------------------------------------------------------------
* Full-scale input steps, path A high, path B low
* ---------------------------------------------------------------
vdiff vdiff 0 pwl(
+ 0n 0  13n 0  14n 0.399  40.5n 0.399
+ 41.5n -0.399  65.5n -0.399  66.5n 0.399  90.5n 0.399
+ 91.5n -0.399  115.5n -0.399  116.5n 0.399  140.5n 0.399
+ 141.5n -0.399  165.5n -0.399  166.5n 0.399  190.5n 0.399
+ 191.5n -0.399 )

* ---------------------------------------------------------------
* 40 MHz clock with three pulses after edge 6 removed
* ---------------------------------------------------------------
* A amplifies for 100 ns after edge 6, and the residue at 20 ns and 25 ns is
* compared with the one at the end of the stretched phase.
vclk clk_s 0 pwl(
+ 0 0  12.5n 0  12.55n {vdd}  25n {vdd}  25.05n 0
+ 37.5n 0  37.55n {vdd}  50n {vdd}  50.05n 0  62.5n 0  62.55n {vdd}  75n {vdd}  75.05n 0
+ 87.5n 0  87.55n {vdd}  100n {vdd}  100.05n 0  112.5n 0  112.55n {vdd}  125n {vdd}  125.05n 0
+ 137.5n 0  137.55n {vdd}  150n {vdd}  150.05n 0  162.5n 0  162.55n {vdd}  175n {vdd}  175.05n 0
+ 187.5n 0  187.55n {vdd}  200n {vdd}  200.05n 0  287.5n 0  287.55n {vdd}  300n {vdd}  300.05n 0 )

* Trap with the stage bench's tolerances takes about half the CPU time of
* gear with TMAX 0.5 ns, and moved both errors by under 1 uV at tt.
.option method=trap reltol=1e-4 chgtol=3e-14 abstol=1e-10 vntol=1e-5
.tran 20p 288.5n 0 1n uic
.save v(voutp) v(voutn)

.control
set num_threads=1
run
let vres = v(voutp) - v(voutn)
wrdata $inputdir/settling_wave.txt vres
meas tran rstart find vres at=187.4n
meas tran r20 find vres at=207.4n
meas tran r25 find vres at=212.4n
meas tran rend find vres at=287.4n
let error_mv = abs(r25 - rend) * 1e3
let error_50_mv = abs(r20 - rend) * 1e3
let step_v = rend - rstart
echo "error_mv = $&error_mv"
echo "error_50_mv = $&error_50_mv"
echo "step_v = $&step_v"
.endc
.end
