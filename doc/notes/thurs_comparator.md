# thurs_comparator

## Threshold pulled toward zero by kickback
The first cut used 4u/0.3u input devices and 0.5 pF on each ladder tap. When the
latch clock rose, the gate charge of the eight threshold-pair devices pulled both
taps down by about 25 mV, and the taps had not recovered when the latch decided.
The threshold pair then ran at a lower common mode than the signal pair, with less
gain, and both thresholds moved about 3 mV toward zero. The taps now carry 2 pF
each, which keeps the kick near 6 mV and the systematic error near 2 mV.

## Threshold spread with mismatch
With 3u/0.2u input devices and a minimum-length latch the thresholds spread with a
standard deviation of about 12 mV, and the worst of 20 samples at tt was 25.5 mV
against the 40 mV limit. The input devices are now 4u/0.3u and the latch NMOS pair
is 0.2 um long. The decision at 1 mV overdrive stayed well inside 1 ns.
