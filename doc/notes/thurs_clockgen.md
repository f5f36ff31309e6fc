# thurs_clockgen

## Gap too long and spread over the corners
The first non-overlap generator was the usual pair of cross-coupled gates with a
delay cell in each feedback path. The gap held the delay cell, the gate after it
and the output driver, and it came out at 0.52 ns to 0.66 ns at ss_hot with a
dlygate4sd2 and longer with a dlygate4sd3. Plain gates slow down by about 1.7
times from ff_hot to ss_hot, while the 0.3 ns to 0.5 ns window allows 1.67.

## Gaps that differed by direction
Moving the feedback to the divider outputs made the two gaps differ by up to
0.17 ns, because the divider's Q is one stage later than its Q_N and carried the
pha load. Gates built from one polarity always leave one inverter of skew.

## Fix
Both amplify phases are now gated by one swap window that opens at the clock edge
and closes when the dlygate4sd3 of the latch clock has risen, so both phases fall
and rise on the same edges, and both gaps match. The long-channel stages of the
dlygate4sd3 spread only about 1.5 times over the corners. The window's other input
has one more stage than the inverter after the delay cell, and the drivers are
inv_8 fed from nand2_2, so the gap stays between 0.32 ns and 0.49 ns at all corners.

## Gap under 0.3 ns at ff and -20 C
The swap window closed on the dlygate4sd3 of the latch clock, and at ff, 1.26 V and -20 C the gap between the amplify phases came out at 0.266 ns. Gate delays spread about 1.9 times from that crossing to ss_hot, more than the 1.67 that a window of 0.3 ns to 0.5 ns allows. The window is now timed by an rppd-MIM line (8.3 kohm, 42 fF) after the divider's hold signal, which spreads about 1.5 times with the resistor and capacitor corners and hardly with supply and temperature. The table gives the gap from the clockgen bench.

| Case | Process, passives | Supply, temperature | Gap (ns) |
|---|---|---|---|
| tt | tt | 1.20 V, 27 C | 0.385 |
| ss_cold | ss, wcs | 1.14 V, -20 C | 0.496 |
| ss_hot | ss, wcs | 1.14 V, 85 C | 0.466 |
| ff_hot | ff, bcs | 1.26 V, 85 C | 0.322 |
| ff cold crossing | ff, bcs | 1.26 V, -20 C | 0.322 |
| ss bcs crossing | ss, bcs | 1.14 V, 85 C | 0.325 to 0.353 |

## Bottom plates grounded before the gate was down
The bottom plate of an input bootstrap was grounded one dlygate4sd2 after the enable fell, while the bootstrap latch still needed about 0.15 ns at ff_hot and 0.3 ns at ss_cold to pull the gate down to the bottom plate. The bottom-plate drives now wait a dlygate4sd1 more. The latch clock follows the bottom-plate drives, so it moved from 1.19 ns to 1.35 ns after Ss at ss_cold, past the 1.3 ns that the phase budget allots to it. An and2_2 now drives lat directly in place of an and2_1 and a buf_4. With dck 0.75 ns after the latch clock and the sub-DAC's 0.57 ns (its figure at ss_hot), the DAC switches move about 2.7 ns after Ss at ss_cold, inside the 2.9 ns of the budget.

## Bench pairing and loads
The clockgen bench printed bp_after_ss_ns = -49.8 at every corner, because it took the bottom-plate edge of one sample and the Ss edge of the next. It also loaded ss with 60 fF where the stage has about 200 fF. Every interval is now measured from the same clock edge, and the bench drives the core, switches, sub-DAC and comparators that hang on the clock generator in the stage.

## Loop open for longer than the gap
The sequence bench showed the loop open for 0.44 ns at tt and 0.61 ns at ss_cold, against gaps of 0.38 ns and 0.49 ns. The new path's summing switch closed at the end of the gap, but its flip switch conducted 0.07 ns to 0.12 ns later, because the flip bootstrap may start only once the path's input switches are off. The swap window now starts a dlygate4sd2 after hold falls. Both amplify phases and the divider move with it, so the gap is unchanged, and the flip switch conducts 0.09 ns to 0.11 ns before the summing switch closes at the four corners. At ss with bcs passives, 1.14 V and 85 C, the window is shortest against slow gates and the flip switch still conducts 0.09 ns after the summing switch closes.

The sequence bench, which runs the whole stage, gives 0.381 ns at tt, 0.498 ns at ss_cold and 0.315 ns at ff_hot, so the stage spreads the gap by about 10 ps more than the block bench at each end, and ss_cold keeps only 2 ps of margin.

## Input short too narrow with bcs passives
The OTA input short closed only once both am drivers had switched low and opened two buffers after the window closed. Its pulse was about 0.15 ns wide at tt and peaked at 0.97 V, and at ss with bcs passives, 1.14 V and 85 C, where the window is shortest against slow gates, it never reached half the supply. The stage bench at tt also showed a memory of 0.08% of the previous residue on both paths, against 0.02%. The short now follows the window through one inv_1, one stage ahead of the am drivers, so it is closed while the old path's summing switch opens and open before the new one closes. It shortens the gap at ff_hot from 0.322 ns to 0.315 ns (0.309 ns with an inv_4). The ss bcs row of the table is with this short, the other rows before it.

The memory did not move with the short (0.075% and 0.085% at tt), nor when the window was put back to its earlier start (0.076% and 0.086%), so it comes from another shared node and is still open.

