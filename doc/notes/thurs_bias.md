# thurs_bias: problems met on the way to the first cut

## Core current
The first core resistor was a quarter of the needed value, and the core ran at several times its 10 uA with vbn at 0.76 V. It is now 44 um of rppd, which gives 10.5 uA at tt.

## vcmi buffer
A five-transistor unity-gain buffer with 40 uA of tail could not carry the sampling network's 16 uA. Under that load vcmi fell by 80 mV. The buffer is now a small error amplifier driving a flipped voltage follower, which holds the level within 3 mV under the same load.

## Input-pair headroom
With vcmi at avdd/3 the PMOS tail kept only 20 mV above saturation at ss_hot. The divider now sets about 0.29 of avdd, so vcmi is near 0.34 V at tt and 0.32 V at ss.
