# thurs_mdac notes

## Wide single-finger switches

The first netlist drew each switch as one finger. The 32 um PMOS DAC switch then measured 430 ohm at 0.8 V at tt, about the same as a 10 um device, because the kit model does not scale a single finger much beyond 10 um. Every switch wider than 5 um is now drawn with fingers of about 4 um (`ng`). The same PMOS then measures 150 ohm at tt and 195 ohm at ss_cold, and the other switch widths were set from multi-finger figures.

## DAC release before the summing-node switch

In the first residue check with an ideal OTA stand-in, a D = 0 sample on path A read 6.3 mV high after a D = -1 phase on path B. The bench opened B's DAC switches at the same instant as B's summing-node switch. Their channel charge reached the OTA input as 13 mV of differential error, which stayed on the input capacitance through the gap and was shared into A's network when A's summing-node switch closed. With the DAC switches opening 0.2 ns after the summing-node switch, all three residues of the check fell within 0.13 mV of 2 Vin - D VR. The stage needs the same order, so the sub-DAC must release a path's DAC switches only after that path's am signal has fallen.
