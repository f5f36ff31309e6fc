THURS decisions and feedback gap under hard level sequences
* ---------------------------------------------------------------
* sequence.sp   decision, input kick and open-loop gap
* ---------------------------------------------------------------
.include $ROOT/circuit/thurs_stage.spice
.include $ROOT/benches/stage_fixture.spice
.include $ROOT/benches/stage_start.spice
.include $ROOT/benches/stage_trim.spice

.param ta0=0 ta1=0 ta2=0 ta3=0 ta4=0 ta5=0 ta6=1
.param tb0=0 tb1=0 tb2=0 tb3=0 tb4=0 tb5=0 tb6=1
vclk    clk_s 0 pulse(0 {vdd} 12.5n 50p 50p 12.45n 25n)

* ---------------------------------------------------------------
* Full-scale samples followed by samples 30 mV beside a threshold
* ---------------------------------------------------------------
* sample n is taken at 37.5 ns + 25 ns * n; levels change 3 ns after the previous edge
vdiff vdiff 0 pwl(
+ 0n 0       65.5n 0       66.5n -0.37   90.5n -0.37
+ 91.5n 0.13     115.5n 0.13    116.5n 0.37    140.5n 0.37
+ 141.5n -0.13   165.5n -0.13   166.5n -0.37   190.5n -0.37
+ 191.5n 0.07    215.5n 0.07    216.5n 0.37    240.5n 0.37
+ 241.5n -0.07   265.5n -0.07   266.5n -0.37   290.5n -0.37
+ 291.5n 0.13    315.5n 0.13    316.5n 0.37    340.5n 0.37
+ 341.5n -0.13 )

.option method=gear reltol=1e-4
.tran 20p 390n 0 0.1n uic
.save v(vinp) v(vinn) v(vdiff) v(voutp) v(voutn) v(dh) v(dl) v(xdut.ama) v(xdut.amb)
+ v(xdut.lat) v(xdut.dck) v(xdut.xswitch.fap) v(xdut.xswitch.fbp)
+ v(xdut.gap) v(xdut.gbp) v(xdut.bia) v(xdut.bib) v(xdut.short)

.control
set num_threads=1
run
wrdata sequence_wave.txt v(vinp) v(vinn) v(voutp) v(voutn) v(xdut.lat) v(xdut.dck)
+ v(xdut.ama) v(xdut.amb) v(xdut.gap) v(xdut.gbp) v(xdut.bia) v(xdut.bib)
+ v(xdut.xswitch.fap) v(xdut.xswitch.fbp) v(xdut.short)
let vin = v(vinp) - v(vinn)
let kick = abs(vin - v(vdiff))
let cm_kick = abs((v(vinp) + v(vinn)) / 2 - 0.6)
let vres = v(voutp) - v(voutn)
let flip_a = v(xdut.xswitch.fap) - v(voutp)
let flip_b = v(xdut.xswitch.fbp) - v(voutp)
let expected = vector(12)
compose expected values (-1) 1 1 (-1) (-1) 0 1 0 (-1) 1 1 (-1)

* ---------------------------------------------------------------
* Per sample: decision, input disturbance while the comparators
* evaluate, and the interval without feedback
* ---------------------------------------------------------------
* The evaluation window runs from just before the latch clock rises to the
* decision strobe. The loop is open from the release of the old path until
* the new path's summing switch is closed and its flip switch conducts
* (0.5 V of gate drive).
let errors = 0
let kick_worst = 0
let cm_worst = 0
let gap_worst = 0
let gap_least = 1
let open_worst = 0
let swing_worst = 0
let broken = 0
let n = 0
while n < 12
  let edge = 37.5e-9 + 25e-9 * (n + 2)
  let middle = edge + 12.5e-9
  let window = edge + 2e-9

  * A failed meas keeps the old value, so every measure starts from -1 and a
  * value still negative afterwards marks the run as broken.
  let dhv = -1
  let dlv = -1
  let tlat = -1
  let tdck = -1
  let kickmax = -1
  let cmmax = -1
  let gapstart = -1
  let gapend = -1
  let flipon = -1
  let swingmax = -1
  let swingmin = 1
  meas tran dhv find v(dh) at=$&middle
  meas tran dlv find v(dl) at=$&middle
  if dhv lt 0 or dlv lt 0
    let broken = broken + 1
  end
  let decision = (dhv gt 0.6) - (dlv gt 0.6)
  if decision ne expected[n]
    let errors = errors + 1
  end
  meas tran tlat when v(xdut.lat)=0.6 rise=1 from=$&edge
  meas tran tdck when v(xdut.dck)=0.6 rise=1 from=$&edge
  if tlat lt edge or tdck lt tlat
    let broken = broken + 1
    let tlat = edge
    let tdck = window
  end
  let evalstart = tlat - 0.1e-9
  meas tran kickmax max kick from=$&evalstart to=$&tdck
  meas tran cmmax max cm_kick from=$&evalstart to=$&tdck
  if kickmax gt kick_worst
    let kick_worst = kickmax
  end
  if cmmax gt cm_worst
    let cm_worst = cmmax
  end
  if n % 2 eq 0
    meas tran gapstart when v(xdut.amb)=0.6 fall=last to=$&window
    meas tran gapend when v(xdut.ama)=0.6 rise=last to=$&window
    meas tran flipon when flip_a=0.5 rise=last to=$&window
  else
    meas tran gapstart when v(xdut.ama)=0.6 fall=last to=$&window
    meas tran gapend when v(xdut.amb)=0.6 rise=last to=$&window
    meas tran flipon when flip_b=0.5 rise=last to=$&window
  end
  if kickmax lt 0 or cmmax lt 0 or gapstart lt edge or gapend lt gapstart or flipon lt edge
    let broken = broken + 1
    let gapend = gapstart
    let flipon = gapstart
  end
  let gap = gapend - gapstart
  if gap gt gap_worst
    let gap_worst = gap
  end
  if gap lt gap_least
    let gap_least = gap
  end
  let closed = gapend
  if flipon gt closed
    let closed = flipon
  end
  let open = closed - gapstart
  if open gt open_worst
    let open_worst = open
  end
  meas tran swingmax max vres from=$&gapstart to=$&closed
  meas tran swingmin min vres from=$&gapstart to=$&closed
  if swingmax lt swingmin
    let broken = broken + 1
  end
  if swingmax - swingmin gt swing_worst
    let swing_worst = swingmax - swingmin
  end
  let n = n + 1
end

let input_kick_mv = kick_worst * 1e3
let input_cm_kick_mv = cm_worst * 1e3
let gap_ns = gap_worst * 1e9
let gap_min_ns = gap_least * 1e9
let open_loop_ns = open_worst * 1e9
let open_loop_excursion_mv = swing_worst * 1e3
if broken eq 0
  echo "decision_errors = $&errors"
  echo "input_kick_mv = $&input_kick_mv"
  echo "input_cm_kick_mv = $&input_cm_kick_mv"
  echo "gap_ns = $&gap_ns"
  echo "gap_min_ns = $&gap_min_ns"
  echo "open_loop_ns = $&open_loop_ns"
  echo "open_loop_excursion_mv = $&open_loop_excursion_mv"
else
  echo "sequence: $&broken measures failed, no figures printed"
end
.endc
.end
