# thurs_bias: problems met on the way to the first cut

## Core current
The first core resistor was a quarter of the needed value, and the core ran at several times its 10 uA with vbn at 0.76 V. It is now 44 um of rppd, which gives 10.5 uA at tt.

## vcmi buffer
A five-transistor unity-gain buffer with 40 uA of tail could not carry the sampling network's 16 uA. Under that load vcmi fell by 80 mV. The buffer became a small error amplifier driving a flipped voltage follower, which held the level within 3 mV under the same load.

## Error amplifier in triode
The error amplifier of that buffer had a PMOS pair at vcmi, and its output had to drive the follower gate one NMOS Vgs above vcmi. The pair's drains sit only one PMOS Vsg above vcmi, so the output device xmbi2 ran in triode at every corner, the loop gain was low and vcmi sat 15 mV to 18 mV below its divider. The follower could also source no more than its 30 uA shunt current. Both inputs now pass through matched PMOS source followers (5 uA) to an NMOS pair with a PMOS mirror, and the follower's current source gives 45 uA. Every device of the buffer keeps at least 100 mV of Vds - Vdsat at the four corners and at the crossings, except the follower device itself while it sources 25 uA at ff with wcs resistors. A 25 uA load moves vcmi by 0.6 mV. The remaining static offset against the divider is -6 mV to +8 mV over corners, because the mirror diode and the follower gate sit at different levels.

## Slow start of vcmi
From a start with every capacitor empty, the follower gate had to slew from 0 V behind 2 pF, and vcmi then recharged its 38 pF decoupling with the follower's 25 uA. vcmi took about 0.5 us at tt and 0.7 us at ss_cold to settle, which the stage runs read as residue memory and gain error. The stage benches now start every long-lived capacitor near its settled level (benches/stage_start.spice).

## Tail headroom
With vcmi held to its divider the OTA input common mode rose by 16 mV, and the OTA tail kept only 36 mV at ss with bcs resistors, 1.14 V and 85 C. The divider now sets 0.267 of avdd.

## PMOS cascode bias
The PMOS cascode gate vbpc sits a diode and an I R drop below avdd. With ss transistors and bcs resistors the constant-gm current rises while the output NMOS gate level (n1a) rises too, and the OTA's PMOS cascodes went into triode. The drop resistor xrpc is now 30 um, which raises vbpc by about 100 mV.
