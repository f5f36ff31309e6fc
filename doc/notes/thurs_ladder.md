# thurs_ladder

## Tap decoupling too small
With 0.5 pF on each tap, the comparators' latch kick moved the taps by about 25 mV
and shifted both thresholds by up to 4 mV. Each tap now has 2 pF. The tap
resistance is about 9 kohm, so the taps recover with a time constant of about
19 ns, and the remaining kick at the decision is near 6 mV and common to both taps.
