# thurs_core layout notes

The core is drawn by `layout/thurs_core.tcl` (`make layout`, about 4 s) from the kit's Magic generators. Each failure met on the way, with its cause and fix.

## Labels that land on a via are not ports

Magic moved every port label that sat on a track's first via from metal3 to via2 ("Moving label ... from metal3 to via2"), so its GDS text went to the via layer and signoff found no label on a metal shape. A label on a shape that is only in a subcell fails the same way ("the port c has no label on a drawn shape of the top cell"). Fix: every track runs 0.45 um past its first connection, and the label sits 0.3 um left of that via, on the track's own Metal3 in the top cell.

## Metal1 notch between a narrow neck and a via pad (M1.b, 936 places)

The first source and drain connections left the generator's 0.26 um Metal1 strip through a 0.16 um neck to a 0.3 um via pad above the active. Where the strip ended less than 0.18 um below the pad, the strip's top edge and the pad's bottom edge faced each other as a notch; the gate connection had the same notch between the 0.16 um gate bar and a 0.3 um pad below it. Fix: the neck is as wide as the strip (0.26 um) and the gate extension as wide as its pad (0.3 um); where a neck is kept (selection switches, below) it is longer than 0.18 um.

## Metal3 via pads wider than a track (M3.b, 646 places)

Tracks are 0.2 um wide on a 0.42 um pitch. Square 0.3 um via pads on them left 0.17 um to the next track. Fix: a via on a track has Metal3 0.2 um across the track and 0.3 um along it, and the vertical wire 0.2 um across and 0.3 um along itself, which meets both the 0.005 um side and the 0.05 um end-cap enclosure.

## Trim bit nets shorted together (LVS)

The inverters below channel G and the switch row above it both brought their gates into channel G on Metal2. Where an inverter's gate and a switch's gate had nearly the same x, the two Metal2 wires overlapped, shorting trima1 to trima2 and more, and DRC showed M2.b there. Fix: the inverters' gates go up on Metal4 (a via stack at the gate), the switch row's stay on Metal2. The stack's 0.3 um square pads then failed the Metal2 and Metal3 minimum area (M2.d, M3.d: 0.09 against 0.144 um2); they are 0.3 by 0.5 um now.

## TopMetal1 spacing at the TopVia2 pads (TM1.b)

The four TopMetal1 risers that join each bridge node's two TopMetal2 bars were on a 3.4 um pitch: 1.76 um between 1.64 um wires, but only 1.63 um where a 1.9 um TopVia2 pad widens one. Fix: a 3.6 um pitch.

## The vcm tongue of the Metal4 shield (M4.b and an open)

The Metal4 tongue from the shield plane down to the vcm drop started 0.05 um above the drop's end, leaving a gap. Fix: the tongue starts at the drop's via.

## Bit-net coupling to the summing nodes above 0.05 fF

The first extraction gave 0.117 fF from trima6 to sap (and 0.055 fF from trima5): the selection switch's summing-node column sat between its two fingers, its Metal1 strip ran the full finger width 0.06 um from the poly edge, and its neck to the via ran on along the gate. A device alone gives about 0.014 fF per 4 um finger edge; the rest came from the routing. Fix, for the selection switches of 1 um and wider: contacts over the middle 25% of the finger (diffcov 25), the summing node on the outer columns of the two-finger switch, and the summing node leaves its column sideways, away from the gate, before it turns up on Metal2. The largest coupling is now 0.040 fF (trima6 to sap and the same for the other three arrays), the 0.5 um switches 0.034 fF.

## Summing-node wiring of 173 fF

The first layout that passed gave each summing node about 173 fF of wiring: sap had 48 fF to sbp and 44 fF to vcm from neighbouring tracks that ran the whole 350 um of channel U, and 28 fF to shp from the bottom-plate switch's ten drain and source risers running side by side up to their tracks. The input switches' risers likewise put 42 fF between vinp and cfap. Fix: channel U holds the sampling network's nets lowest, nearest the switch row, so their risers are short; each summing node has two free tracks on either side; the switches of six or more fingers join their drains on a Metal2 strap and their sources on a Metal1 strap just above the device, with one riser each. Each summing node now has about 87 fF, of which about 26 fF to avss (mostly the substrate under the Metal5 bottom plates and tracks) and 12 fF to its own CF and CS plates; vinp to cfap fell to 8.5 fF.

## Trim step 0.049% and not monotonic, from CF wires crossing unit nets

Moving the trim switches under the plates, to shorten the summing-node tracks, made the unit nets run under the plates, where the CF plates' Metal4 drops crossed them and the unit nets' risers crossed the CF tracks: about 0.05 fF from cfap to each unit net and 0.16 fF to u6ap. A unit net is at the summing node when selected, so that coupling adds to CF unattenuated by the bridge; at the 63 to 64 step it was 0.14 fF against 0.31 fF for one step, and the trim bench gave a step of 0.049% with the gain no longer monotonic. Fix: the trim switches stay under the trim array and the unit-net tracks stay on top of channel U, where no CF wire reaches; the extracted coupling from every CF net to every unit net is zero, and the step is back to 0.035%.

## Latch-up spacing of the switch row (LU.b)

Shortening the switch row's substrate ring to the sampling switches left the trim switches more than 20 um from a substrate tie. Fix: the ring runs the whole row again.

## A neighbour's drain raising bit-net coupling

With the bottom-plate switch placed right beside the smallest selection switch, trima0 to san rose from 0.034 fF to 0.053 fF. Fix: 4 um between the two gave 0.038 fF. The trim switches have since moved back under the array, away from the sampling switches, and trima0 to san is 0.034 fF; the largest is 0.040 fF (trima6 and trimb6).

## Cross-path couplings that only the stage sees

The trim bench holds the sampling path's nodes still, so it cannot see a coupling from the sampling path's top plates or inputs, which follow vin, into the amplifying path's summing node. In the stage the level of the next sample reaches those nodes 3 ns into the amplify phase, and the bench's level orders make that change about minus twice the held level, so the injected charge reads as a gain error of the amplifying path: about 0.2% per fF of differential coupling (C over CF of 500 fF, twice). The first stage run on the extracted core (the layout before the avss shields) picked path B 0.77% low against 0.14% on the schematic; its couplings summed, same-side minus opposite-side, gave 2.5 fF for B and -0.9 fF for A, which matches the 0.63% difference. Two layout causes were asymmetric and are gone: cfbn ran 1.3 um below sap for about 150 um (3.7 fF), and sbn ran beside shp (5.3 fF); avss shields now run the length of channel U on either side of the summing-node tracks. The bridge lanes were ordered x cf x cf by array, putting each CF lane beside the other path's bridge node (3.7 fF and 4.3 fF); they are grouped by path now. That left about 1.0 to 1.3 fF per summing node, and the stage at ss_cold still gave 1.8 LSB of residue error, correlated with D and of opposite sign on the two paths: at the start of each amplify phase the other path's CS top plates step from the references back to vin. It came from the checkerboard of plates: each plate's drops ran down the column gaps beside the other path's plates (tbp1 to sap was 0.07 fF from the plate and tab, 0.30 fF from its drop beside the plates, and 0.26 fF from the drop across channel U). Wider gaps (8 um) and Metal5 shields in the gaps changed it by under 10%. Fix: the plates stand in columns A B B A on each side (mirrored on the n side), each column holding one path's CS in one row and CF in the other, so the two paths still share one centroid in both axes; each upper plate drops into the gap it shares with a column of its own path. The sampling-path-to-summing-node coupling is now 0.30 to 0.39 fF on the same side and 0.17 to 0.40 fF on the opposite side, every single pair at most 0.14 fF.

## The stage on the extracted core

One stage run at ss_cold (`signoff sim signoff/thurs.toml stage --corner ss_cold --samples 0`), the same on the schematic core, and one at tt, all on the final layout:

| | schematic, ss_cold | extracted, ss_cold | extracted, tt |
|---|---|---|---|
| picked codes A, B | 64, 61 | 69, 61 | 71, 62 |
| gain error after trim (%) | 0.053 | 0.079 | 0.063 |
| gain difference A to B (%) | 0.069 | 0.101 | 0.063 |
| offset difference (mV) | 0.006 | 0.124 | 0.232 |
| residue error (LSB) | 0.238 | 1.452 | 1.213 |
| power (mW) | 1.011 | 1.015 | 1.370 |
| CPU time | 17 min 53 s | 23 min 3 s | 22 min 56 s |

An earlier run of the extracted core at ss_cold, on the same number of elements, took 18 min 39 s; the machine was shared, so the extracted core costs somewhere between 4% and 29% more CPU than the schematic one.

The residue error is what the layout costs. To tell its parts apart, the stage ran at ss_cold twice more on edited copies of the extracted netlist (signoff's `extracted = path`): without any capacitor on a summing node it gave 0.77 LSB, with only the summing nodes' capacitors (and the quiet unit, bit, vcm and supply nets, to keep half of Magic's capacitance) 0.59 LSB. Neither part alone explains the 1.45 LSB. Path B's errors follow D in every run, -0.7 to -0.9 mV at D = +1 and +0.7 to +0.9 mV at D = -1 (the schematic has the same sign at a third of the size, the pending row on path B at ff_hot), so the added capacitance on the summing nodes (about 85 fF each, from 0) and on the CS top plates enlarges an error that the DAC switching already has. Path A's largest errors are on its first two samples (-2.25 mV and -1.08 mV at ss_cold).

## Offset difference from the bottom-plate switches

A path's bottom-plate switch opens after Ss, while the path's summing-side plates (about 1 pF) and sh (about 0.1 pF) float together, so most of its channel charge stays on the plates. The difference between the p and n switches of one path is an offset of that path. In the extracted core every finger is its own instance and draws its own length error (2 nm) and threshold (3.9 mV um / sqrt(W L)). A transient of one 4 um finger's gate edge gives about 30 aC of channel charge for each of the two at one sigma, so finger count can only average the length part.

The devices were found by rerunning the pick of a seed (reset, two warm-up phases, 8 levels a path, 1.2 V, 27 C) with the mismatch of one group of devices dropped, on a copy of that seed's netlist in a scratch folder. Note that the kit skips the random draws of an instance with mm_ok=0, so every later instance takes the draws of the one before it (checked on three devices in a row), and such a run changes the whole draw. The seed 5 run with mm_ok=0 on the summing switches (thurs_switches, section Offset difference from the summing-node switches) moved the draws of the rest of the switches, the OTA, the CMFB and the bias too. The scratch runs used a copy of the kit's device that makes its draws and discards them. A run with no group dropped repeated the seed's figure exactly.

The stage bench took a seed's offset difference from the hold at the seed's picked codes when these runs were made; it now takes the untrimmed one, from the pick at codes 64. The two differ. Seed 2 gave 0.374 mV at codes 64 and 64 and 0.015 mV at 63 and 61. On seed 3 only B's code moved (64 to 63), and still both offsets moved, A's by -0.61 mV and B's by -0.82 mV, so the difference went from -0.729 mV to -0.522 mV. The shift comes through the trim arrays' cross-path coupling (section Memory and cross-path trim effects from the interleaved trim arrays). Each contribution below was taken at the codes named, and the attempts were compared on the pick, which repeats the bench's first run exactly.

The contributions are given in the following table, as the offset of A minus that of B (mV). Each is the figure minus the figure with that group's mismatch dropped.

| Group dropped | Seed 3, codes 64 and 64 | Seed 3, codes 64 and 63 | Seed 1, codes 64 and 64 | Seed 5, codes 63 and 61 |
|---|---|---|---|---|
| None (the figure) | -0.729 | -0.522 | -0.477 | +0.444 |
| Bottom-plate switches | -0.653 | -0.652 | -0.321 | +0.037 |
| Their length and width only | -0.306 | | | |
| Their threshold and mobility only | -0.345 | | | |
| Summing switches | -0.050 | | | +0.054 |
| Bridge resets | +0.019 | | | |
| Trim switches and bit inverters | | +0.025 | | +0.036 |
| Input switches and Ss | | | | 0.000 |
| Flip, DAC and short switches, bootstrap devices | | | | -0.002 |
| MIM capacitors | | | | -0.223 |
| OTA, CMFB and bias | | | | -0.045 |

The bottom-plate switches carry most of seeds 1 and 3, with the length and the threshold parts about equal, and the bridge resets and trim switches add little. Seed 5 is carried by none of the groups alone, and its contributions do not add up to its figure. Dropping the mismatch of the MIM capacitors moves both paths' offsets from about +5.6 mV to about -10 mV, and the OTA's moves them to about -0.5 mV, so the offset difference also holds products of these large common offsets with other draws. The logic and the sub-ADC were not run on their own. With the mismatch of every MOS device and MIM capacitor of the stage dropped, seeds 1 and 3 both gave +0.104 mV, which is the systematic part, from the drawn core and the phases.

Closing each summing switch while the OTA input short is still on would tie the p and n plates together. With today's order the flip and DAC switches are already on at that time, so the residue's own charge would flow through the short. With them off, the flip switch, the DAC switches and the short need a new order. It was not tried, because the summing switches carry only -0.05 mV of seed 3.

Attempt 2 split each bottom-plate switch into forty 1 um fingers, with the same 40 um and the same resistance. Its length part should halve and its threshold part stay, about 17% less in all. DRC and LVS pass. Attempt 3 took the switch down to 30 um (thirty 1 um fingers), which leaves the threshold part 13% lower, and widened the shared Ss from 48 um to 80 um, whose mismatch reaches both paths alike. The sum of the two resistances, from one device's operating point at 0.4 V, is 80.6 ohm before and 80.0 ohm after at tt, 151.4 and 149.8 ohm at ss_cold, 132.6 and 131.4 ohm at ss_hot and 58.4 and 58.1 ohm at ff_hot. DRC and LVS pass, and Ss still opens first (ss below 0.85 V 187 ps after the clock edge, the bottom-plate drive 186 ps later at tt).

A change of the drawn core changes the random draw of every seed, so a seed's figure is a new sample after each change. The picks of the three layouts are given in the following table (mV, A minus B, `signoff sim` of a pick-only copy of the stage bench at tt with 8 seeds, runs build/offset/base, a2 and a3).

| Seed | Before | Attempt 2 | Attempt 3 |
|---|---|---|---|
| 1 | -0.477 | +0.330 | +0.642 |
| 2 | -0.374 | +0.340 | +0.469 |
| 3 | -0.729 | +0.162 | +0.156 |
| 4 | -0.037 | +0.327 | +0.066 |
| 5 | +0.164 | +0.607 | +0.051 |
| 6 | +0.097 | +0.450 | +0.972 |
| 7 | +0.144 | -0.157 | +0.230 |
| 8 | +0.049 | -0.238 | +0.594 |
| MOS and MIM mismatch dropped | +0.104 | +0.206 | +0.231 |

Neither attempt brings every seed under 0.5 mV. The systematic part doubled with the 1 um fingers and stayed there with attempt 3, and what moves it with the drawing of the bottom-plate switches was not found. Without it the seeds' RMS was 0.40 mV before, 0.27 mV with attempt 2 and 0.35 mV with attempt 3, which eight seeds cannot tell apart. Attempt 3's worst seed (seed 6, 0.972 mV) has only +0.318 mV from the bottom-plate switches. Attempt 2's seed 5 at its own picked codes (62 and 60), as the stage bench then judged it, gave 0.722 mV, against 0.522 mV for the worst seed before. Both attempts were taken back, and the core is again as it was, with ten 4 um fingers (DRC and LVS pass). Attempt 2 would also have added 120 instances to every stage-level run, about 13% of its CPU time.

Settling was checked at ss_hot and ss_cold on both attempts and stayed inside 0.4 mV. The figures are given in the following table (mV), where the column before the attempts is from the CI sign-off run.

| Case | Before | Attempt 2 | Attempt 3 |
|---|---|---|---|
| ss_hot, 40 MS/s | 0.014 | 0.017 | 0.017 |
| ss_cold, 40 MS/s | 0.038 | 0.041 | 0.041 |
| ss_hot, 50 MS/s | 0.370 | 0.369 | 0.374 |
| ss_cold, 50 MS/s | 0.256 | 0.251 | 0.259 |

With attempt 2 the core also passed the whole `signoff run signoff/thurs_core.toml` (trim step 0.0358%, bit coupling 0.0397 fF).

## Memory and cross-path trim effects from the interleaved trim arrays (open)

The trim arrays stand in half-columns of all four arrays side by side (ap bp an bn bn an bp ap, the bottom half with the paths swapped), and each array's bridge-node bar on TopMetal2 runs over every half-column. The extraction gives 48 fF from xap to xbp, 48 fF from xan to xbn and 23 fF to 34 fF across the sides, and up to 20 fF between the two paths' unit nets. A path's bridge node follows its CF outer plate by about 5% during its amplify phase and is reset to shp when its sampling starts, which falls inside the other path's amplify phase, so the other path's floating bridge node takes a kick that depends on the previous residue. Path B's trim code also moves path A: at tt, with A held at code 64, B at code 62 in place of 64 moved A's gain by 0.033% and its offset by 0.27 mV.

The cause was shown with the stage bench's pick (tt, codes 64, eight levels a path) on copies of the extracted netlist. The table gives the memory of each path and the offset difference of each copy.

| Extracted core | Memory A (%) | Memory B (%) | Offset difference (mV) |
|---|---|---|---|
| as drawn | 0.080 | 0.058 | 0.10 |
| without the 346 capacitors between the paths' nets | -0.006 | -0.016 | 1.08 |
| attempt 1: A's arrays in the top half, B's in the bottom, a dummy row between | 0.048 | 0.025 | 0.53 |
| attempt 2: B's arrays in the left 16 columns, A's in the right 16, a dummy column between | 0.025 | 0.008 | 0.65 |
| attempt 3: paths alternating by column, each beside the other path's p and n arrays equally often | 0.086 | 0.026 | 1.17 |

Removing the capacitors also removes their load from each node, so that copy's offset is not a layout figure. Every split of the arrays lowered the memory, but moved the offset difference of the nominal stage by 0.4 mV to 1.1 mV, because the two paths' arrays no longer see the same surroundings (attempt 2 still had B's bars crossing A's columns, 4.5 fF to 13 fF between the bridge nodes). Attempt 3 kept the paths' surroundings alike but not the memory. The drawn core stays as it was, and the memory is listed as open with these attempts. A split that keeps both paths' surroundings alike, with each bar over its own path's columns only, was not drawn.

## Trim steps in the running stage around code 64 (open)
The stage now picks its codes from back-end codes, and at tt it picked 65 for path A,
where the analog fit had kept 64. The hold then read +0.056% of gain error on A in
place of the -0.009% that one step down predicts. Holds at 1.2 V and 27 C on the
extracted core, path B at 64, each 8 levels a path (folders build/m/codes of this
work, script beside them), give path A's gain and input-referred offset against its
own code:

| Code of A | Gain error of A (%) | Offset of A (mV) | Memory of A (%) | Gain error of B (%) |
|---|---|---|---|---|
| 63 | +0.0356 | -0.258 | 0.070 | -0.0543 |
| 64 | -0.0099 | -0.106 | 0.080 | -0.0671 |
| 65 | +0.0067 | -0.714 | 0.056 | -0.0622 |
| 66 | -0.0017 | -0.912 | 0.045 | -0.0670 |

The static trim deck gives a step of -0.031% between each of these codes. In the
running stage the step from 64 to 65 is +0.017%, the wrong sign, the step from 63 to
64 is -0.046%, the offset moves by up to 0.6 mV a code, and path B's gain moves by up
to 0.013% with A's code. The effect follows the bits that change, so the cause is
likely charge that the trim selection switches and the floating bridge node leave on
CF, added to the cross-path coupling above. It is not fixed here. The rows still hold
at tt (gain error 0.056%, gain mismatch 0.054%), and it is listed with the pick and
hold difference.
