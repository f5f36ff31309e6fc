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
