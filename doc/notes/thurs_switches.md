# thurs_switches

## Bootstrap design

Every bootstrap is a latch that floats on its own boost capacitor. The top plate (ct) is charged to avdd and the bottom plate (cb) is grounded while the switch is off. At turn-on the bottom-plate drive (bi or bf) falls first, then the enable (smp or fl) joins the bottom plate to the input through xmpre and pulls the latch node ck down to the bottom plate, so the top-plate switch xmtop puts the boosted plate on the gate. At turn-off the falling enable kicks ck up through a MIM capacitor from its complement (smp_b or fl_b), xmdis pulls the gate down to the bottom plate, and only then is the bottom plate grounded. The gate never sees avss while the input is still connected to the bottom plate, so the input is never tied to ground through the bootstrap.

## Bottom plate released before the boost

In the first cut smpa_b was one inverter from bpa and smpa two, so the boost capacitor's bottom plate was released about 50 ps before the boost started. At ff_hot the bottom plate fell to -0.445 V, which forward-biases the n+ junctions, the top plate fell to 0.79 V, and the enable devices saw 1.69 V gate-source and 1.67 V drain-source. The CF flip bootstrap reached -0.31 V and 1.55 V. The clock generator now releases the bottom plate a dlygate4sd2 before the enable rises, and xmpre holds the bottom plate at the input while the gate draws on the boost. The lowest node of any bootstrap is now -0.014 V.

## Input tied to ground at turn-off

The same skew grounded the bottom plate while the gate was still boosted, so the input switch tied vinp to avss through the 50 ohm source. The input common mode fell by 55 mV to 66 mV from 0.3 ns to 0.6 ns after clk, while the comparators latched, and the sequence bench made 4 decision errors. With the latch, the gate is pulled to the bottom plate instead of avss. The latch needs about 0.15 ns at ff_hot and 0.3 ns at ss_cold from the kick until the gate is within 0.2 V of the bottom plate, which was longer than the dlygate4sd2 that delayed the grounding. The bottom-plate drive now waits a dlygate4sd1 more, and the clockgen bench prints the margin as ground_after_flip_ns.

The input common mode still falls by about 23 mV at tt, 0.7 ns after clk. That dip is the channel charge of the 96 um of input switches in the core flowing into the 50 ohm source, and it has recovered to about 2 mV before the latch clock rises.

## ck above the top plate at ff_hot

With the kick capacitor at 10 um square, ck of the input bootstraps stayed above the top plate while the bottom plate was being grounded, because the 1.5 um xmkt could not discharge the kick capacitor as fast as the plates fell. xmdis saw 1.3224 V gate-source at ff_hot, against 1.323 V. xmkt is now 3 um wide, and the largest terminal voltage of an input bootstrap at ff_hot is 1.280 V.

## Offset difference from the summing-node switches

Over the eight mismatch seeds at tt the offset between the paths reached 1.66 mV (seed 5), against 0.5 mV. When a path's summing-node switch closes for its amplify phase, its channel charge (about 26 fC for the 30 um device) is drawn from the path's summing-side plates and stays there for the whole phase, so any difference between the switches of the two paths is an offset. The kit draws a length error of 2 nm for each instance whatever its width, so one 30 um device with ng=8 varied its channel charge by about 1.5%. The seed 5 run with the mismatch of the four summing switches turned off gave 0.353 mV. The switches are now eight separate 2 um fingers, 16 um in all, which halves the charge and averages eight draws. Their resistance rose from about 120 ohm to 264 ohm at ss_cold, and the 40 MS/s settling error at ss_hot moved from 0.008 mV to 0.014 mV. On seeds 1 and 3 most of what is left comes from the core's bottom-plate switches. The bridge resets add under 0.02 mV (thurs_core layout notes, section Offset difference from the bottom-plate switches, which also shows that the seed 5 run above changed the draws of other devices).

## Flip bootstrap latch at power-up

The switch bench held A's flip enable low from the start, and at ff_hot the operating point settled with the flip bootstrap latch on (gate at 1.21 V), so vin and vout were joined through the flip switch and the CF input switch read 4.6 ohm with tracking delays of -547 ps to 445 ps. The bench now pulses the flip bootstrap once before it measures. A chip can power up in the same state, which lasts until the path's first amplify phase after reset ends.

## Planted fault: a lost summing-switch finger

The planted fault in `tests/faults/sum_switch_finger_lost.patch` deletes xmsumbp7, one of the eight 2 um fingers of path B's p-side summing-node switch, as a lost line would. Path B's p side then draws 14 um of channel charge from its summing plates at the start of every amplify phase of path B, against 16 um on its n side, and the difference stays on the plates for the whole phase as an offset of path B alone (section Offset difference from the summing-node switches). Trim scales the gain and cannot remove an offset, so the model bench sees it as a tone at fs/2.

The model bench was run on commit aafe8e4 with the patch applied, and at tt without it. Its figures are given in the table below, with offsets at the residue.

| Figure | tt, no fault | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| Offset of path A (mV) | -0.219 | -0.598 | -0.435 | -0.552 | -0.854 |
| Offset of path B (mV) | -0.508 | 6.078 | 5.064 | 5.020 | 7.347 |
| Trim codes A, B | 65, 63 | 65, 63 | 65, 62 | 64, 61 | 64, 61 |
| fs/2 tone (dBc) | -71.91 | -44.08 | -45.77 | -45.65 | -42.31 |
| fs/2 - fin (dBc) | -70.05 | -70.23 | -69.28 | -69.04 | -68.70 |
| Noise (dBc) | -59.17 | -59.20 | -59.40 | -58.94 | -58.72 |
| SNDR (dB) | 58.53 | 43.94 | 45.56 | 45.43 | 42.20 |

At tt path B's offset moves by 6.59 mV at the residue (3.29 mV at the input), and path B's mean output code lies 4.27 LSB above path A's, against 0.18 LSB below it without the fault. Path A's offset moves by 0.38 mV. The runs are in `build/copy_c2/build/c2_<corner>` and `build/copy_c1/build/base_tt` of the fault worktree.

A 20 um finger in place of xmsumbn7 was also run at tt (`build/copy_c1/build/c1_tt`). It moved path B's offset to 59.7 mV and path A's to -3.8 mV, for an SNDR of 24.6 dB, and was not kept because it moves path A as well.
