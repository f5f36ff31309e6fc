THURS residue settling with one stretched amplification phase
* ---------------------------------------------------------------
* settling.sp   residue settling error, stretched phase
* ---------------------------------------------------------------
.include $ROOT/circuit/thurs_stage.spice
.include $ROOT/benches/stage_fixture.spice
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
* Clock pulses after edge 6 removed, so A amplifies for 100 ns
* ---------------------------------------------------------------
vhold clk_enable 0 pwl(0 1  192.5n 1  192.55n 0  282.5n 0  282.55n 1)

.option method=gear reltol=1e-4
.tran 20p 288.5n
.save v(voutp) v(voutn)

.control
set num_threads=1
run
let vres = v(voutp) - v(voutn)
meas tran r20 find vres at=207.4n
meas tran r25 find vres at=212.4n
meas tran rend find vres at=287.4n
let error_mv = abs(r25 - rend) * 1e3
let error_50_mv = abs(r20 - rend) * 1e3
let step_v = rend
echo "error_mv = $&error_mv"
echo "error_50_mv = $&error_50_mv"
echo "final_residue_v = $&step_v"
.endc
.end
