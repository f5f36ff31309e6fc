# thurs_ota: problems met on the way to the first cut

## Wide single devices
The first netlist drew the tail as one 80 um PMOS and the input devices as 40 um PMOS. With these widths the kit's PSP model returned about 1.7 uA where 194 uA was expected, so the whole OTA sat at the rails. Every device wider than 10 um is now drawn as fingers of at most 10 um with m.

## Output common mode far from 0.6 V
With half of the top current fixed and half set by the CMFB, the output common mode settled at 0.77 V. The switched-capacitor CMFB is proportional: it holds cmc at vbn plus the output error, so the output moves by as much as the control voltage that balances the folded branch differs from vbn. The measured sink current per unit was 30% above the design value, which needed 73 uA from a source sized for 25 uA. The CMFB now sets the whole top current, and the sinks are sized from the measured mirror ratio. The remaining offset is below 45 mV over corners.

## Low gain from the NMOS cascode
The first cascode bias came from a long diode-connected NMOS. Its level tracked the cascode poorly, and at ff_hot the NMOS cascode went into triode, which cut the gain to 55 dB. The cascode biases now sit one resistor drop above a unit diode, the NMOS cascode is 0.7 um long, and a narrower output NMOS lifts the first-stage output. Gain is now 70 dB to 75 dB over the corners.

## Common-mode phase margin
Lengthening the top PMOS sources to 1 um put the mirror pole at vcmp near the common-mode crossover and left 20 deg of margin. The sources are back at 0.5 um, the CMFB control branch carries 26 uA, and a capacitor at cmc halves the sense gain at high frequency.

## PMOS cascodes in triode with bcs resistors
With ss transistors, bcs resistors, 1.14 V and 85 C the PMOS cascodes xmpca and xmpcb kept -10.6 mV of Vds - Vdsat and the tail 36 mV. Two things meet there. The constant-gm current rises as the resistor falls, so the drop below avdd that sets vbpc grows and pushes the cascode sources down. The output NMOS also needs its highest gate level at that corner (n1a at 0.644 V against 0.549 V at tt), which leaves 0.50 V for the two PMOS devices of the folded branch. The cascodes are now 10 fingers wide and the top sources 4 fingers (the CMFB diode xmcd grew with them, so the mirror ratio is unchanged), which lowers their Vdsat by 16 mV and 40 mV. vbpc sits about 100 mV higher, and the lower vcmi gives the tail its margin. The table lists the smallest Vds - Vdsat of the OTA devices from the ota_op bench.

| Case | Process, passives | Supply, temperature | Smallest margin (mV) | Device |
|---|---|---|---|---|
| tt | tt, typ | 1.20 V, 27 C | 62.0 | xmsa |
| ss_cold | ss, wcs | 1.14 V, -20 C | 54.2 | xmpma |
| ss_hot | ss, wcs | 1.14 V, 85 C | 63.2 | xmsa |
| ff_hot | ff, bcs | 1.26 V, 85 C | 69.5 | xmnca |
| ss_bcs_hot | ss, bcs | 1.14 V, 85 C | 52.7 | xmt |
| ss_bcs_cold | ss, bcs | 1.14 V, -20 C | 58.0 | xmsa |
| ff_wcs_hot | ff, wcs | 1.14 V, 85 C | 53.8 | xmnca |
| ff_hot_low | ff, bcs | 1.14 V, 85 C | 66.3 | xmsa |

The crossings are corners of `benches/review.toml`, so `signoff sim benches/review.toml ota_op --corner ss_bcs_hot` runs one of them. The window is narrow at ss with bcs resistors, where n1a leaves 0.50 V for the PMOS pair of the folded branch, and at ff with wcs resistors, where n1a falls to 0.50 V and squeezes the NMOS pair. A cascode bias that follows the output NMOS gate level would widen it.

The larger CMFB diode lowered the mirror pole at vcmp, and the common-mode margin at ff_hot fell from 55 deg to 47 deg (limit 45).
