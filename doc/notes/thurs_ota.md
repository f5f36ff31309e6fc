# thurs_ota: problems met on the way to the first cut

## Wide single devices
The first netlist drew the tail as one 80 um PMOS and the input devices as 40 um PMOS. With these widths the kit's PSP model returned about 1.7 uA where 194 uA was expected, so the whole OTA sat at the rails. Every device wider than 10 um is now drawn as fingers of at most 10 um with m.

## Output common mode far from 0.6 V
With half of the top current fixed and half set by the CMFB, the output common mode settled at 0.77 V. The switched-capacitor CMFB is proportional: it holds cmc at vbn plus the output error, so the output moves by as much as the control voltage that balances the folded branch differs from vbn. The measured sink current per unit was 30% above the design value, which needed 73 uA from a source sized for 25 uA. The CMFB now sets the whole top current, and the sinks are sized from the measured mirror ratio. The remaining offset is below 45 mV over corners.

## Low gain from the NMOS cascode
The first cascode bias came from a long diode-connected NMOS. Its level tracked the cascode poorly, and at ff_hot the NMOS cascode went into triode, which cut the gain to 55 dB. The cascode biases now sit one resistor drop above a unit diode, the NMOS cascode is 0.7 um long, and a narrower output NMOS lifts the first-stage output. Gain is now 70 dB to 75 dB over the corners.

## Common-mode phase margin
Lengthening the top PMOS sources to 1 um put the mirror pole at vcmp near the common-mode crossover and left 20 deg of margin. The sources are back at 0.5 um, the CMFB control branch carries 26 uA, and a capacitor at cmc halves the sense gain at high frequency.
