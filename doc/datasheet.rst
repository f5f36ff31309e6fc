.. ---------------------------------------------------------------
.. datasheet.rst   THURS first pipeline stage datasheet
.. ---------------------------------------------------------------

=======================================================
THURS double-sampled 1.5-bit first stage, 40 MS/s
=======================================================

1. Description
==============

THURS is the first stage of a 10-bit, 40 MS/s pipelined ADC for image-sensor readout, delivered as a hard macro on IHP SG13G2. Two capacitor paths, A and B, share one OTA. While one path samples the input, the other amplifies its residue, so the OTA works in every half period of the 20 MHz path clock. A shared bottom-plate switch (Ss), opened by a short pulse from the rising clock edge, sets the sampling instant of both paths, which keeps clock skew between the paths out of the samples.

Each path resolves 1.5 bits with two StrongARM comparators at +VR/4 and -VR/4 and delivers the residue

    Vres = 2 Vin - D VR,  VR = 0.4 V,  D in {-1, 0, +1}

to the next stage. The interstage gain of each path is trimmed to 2 within 0.2% by a 7-bit capacitor array on its feedback capacitor. The trim is picked at 1.2 V and 27 C from the back-end codes, as a tester reads them, and held over 1.14 V to 1.26 V and -20 C to 85 C.

The macro contains the drawn capacitor core (every array of both paths and the sampling switches), the bootstrapped input and flip switches, the folded-cascode class-AB OTA with switched-capacitor common-mode feedback, the bias generator, the comparators and their ladder, the non-overlap clock generator and the sub-DAC logic. A synthesisable logic block assembles the 10-bit word from the stage decision and the back-end code and holds the trim registers of both paths.

2. Operation
============

2.1 Conversion
--------------

The input is differential with a full scale of 0.8 Vpp about a 0.6 V common mode. At each rising edge of the 40 MHz clock one path stops sampling, its comparators decide D within 1.3 ns, and its sub-DAC switches the CS halves to the references. The path then amplifies until the next edge, where the next stage samples the residue. The other path samples during the same period. Path A samples at even edges after reset release and path B at odd ones.

The 10-bit output word combines the stage decision with the 9-bit code B of the back end,

    code = B + 256 (D + 1)

so that the one-bit redundancy of the stage absorbs comparator errors up to VR/4 (100 mV at the input).

2.2 Trim
--------

The trim code of each path sets its feedback capacitance. Code 64 gives the design's gain of 2, and each code step lowers the gain by about 0.031% (trim step at most 0.05%, range at least 1.5% each way). The codes are loaded through the logic's trim write port and reach the stage only at the clock edge that starts their own path's sampling phase, so a code never moves while its path amplifies.

The trim procedure converts a set of known DC levels on both paths while the source ramps through one back-end LSB at each level. For each path it fits the back-end codes against the input with one intercept per decision and the previous conversion's code as a memory term. The slope gives the path's gain, and the differences of the intercepts across the two comparator transitions give the residue jumps, which must lie within 256 +- 64 back-end LSB. The code nearest to gain 2 is picked. The procedure is ``thurs/trim.py``, and the stage bench picks its codes with it from the transistor residues quantised by an ideal 9-bit back end.

2.3 Reset
---------

rst_n is asynchronous and active low. It clears the clock divider, the comparator and decision latches (D = 0) and the logic. The logic releases its registers through a two-stage synchroniser. The stage converts correctly from the third clock edge after rst_n rises, and the first valid word appears at code_valid.

After power-up, rst_n must be released no earlier than 1 us after the supplies reach 98% of their level, so that vcmi has settled. vcmi, the OTA input common mode, charges its decoupling from the buffer's 45 uA, overshoots, and comes within 1 mV of its final level 0.63 us after the supply at ss_cold, the slowest of the four corners (start-up bench with a 10 ns supply ramp, run by ``signoff sim`` on commit 1a89e50 on 2026-12-22). The bias current start-up time of section 5 does not include vcmi.

3. Pins
=======

The analog macro has the pins below. Supplies and references are external. The reference and input sources of the benches have 5 ohm and 50 ohm of source impedance per side.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 60

   * - Pin
     - Direction
     - Width
     - Description
   * - avdd, avss
     - supply
     - 1
     - Analog supply, 1.14 V to 1.26 V
   * - dvdd, dvss
     - supply
     - 1
     - Supply of the clock generator and sub-DAC gates
   * - vinp, vinn
     - input
     - 1
     - Differential input, 0.8 Vpp full scale about 0.6 V
   * - voutp, voutn
     - output
     - 1
     - Differential residue to the next stage, 0.5 pF sampling load per side
   * - vrefp, vrefn, vcm
     - input
     - 1
     - References at 0.8 V, 0.4 V and 0.6 V
   * - clk
     - input
     - 1
     - 40 MHz conversion clock
   * - rst_n
     - input
     - 1
     - Asynchronous reset, active low
   * - trima, trimb
     - input
     - 7
     - Trim codes of paths A and B, driven by the logic's trim_a and trim_b
   * - dh, dl
     - output
     - 1
     - Decision of the sample taken at the last edge (dh for D = +1, dl for D = -1)
   * - pha
     - output
     - 1
     - High while path A amplifies

The logic block has the ports below. Its inputs are taken at the rising edge of clk.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 60

   * - Port
     - Direction
     - Width
     - Description
   * - clk
     - input
     - 1
     - 40 MHz conversion clock, the stage's clk
   * - rst_n
     - input
     - 1
     - Asynchronous reset, active low, released through a two-flop synchroniser
   * - sample_path
     - input
     - 1
     - Path sampled at the last edge, now amplifying (0 for A, 1 for B), the stage's pha inverted
   * - decision
     - input
     - 2
     - {dh, dl} of that sample
   * - backend
     - input
     - 9
     - Back-end code of the previous sample
   * - code
     - output
     - 10
     - Output word B + 256 (D + 1)
   * - code_valid
     - output
     - 1
     - Word valid
   * - code_path
     - output
     - 1
     - Path of the word (0 for A, 1 for B)
   * - trim_write
     - input
     - 1
     - Write strobe of the trim port
   * - trim_select
     - input
     - 1
     - Path written and read back (0 for A, 1 for B)
   * - trim_data
     - input
     - 7
     - Trim code to write
   * - trim_readback
     - output
     - 7
     - Pending code of the path that trim_select chose at the previous edge
   * - trim_a, trim_b
     - output
     - 7
     - Trim codes to the stage

4. Registers
============

The trim port writes a pending register for each path. The pending code is copied to the stage at the next clock edge that starts that path's sampling phase, one or two clocks after the write.

.. list-table::
   :header-rows: 1
   :widths: 20 10 10 60

   * - Register
     - Width
     - Reset
     - Description
   * - pending A, pending B
     - 7
     - 64
     - Written by trim_write with trim_select 0 or 1, read back on trim_readback one clock later
   * - trim_a
     - 7
     - 64
     - Path A's code at the stage, loaded from pending A at edges where A starts sampling
   * - trim_b
     - 7
     - 64
     - Path B's code at the stage, loaded from pending B at edges where B starts sampling

A word appears two clock edges after its sample. The first word after reset is the second sample, because the synchroniser holds the logic over the first edge.

5. Performance
==============

The figures below come from the CI sign-off run of 2026-12-21 (``bash .ci/run`` in a fresh clone of commit 7a192be), which printed every row at every corner. The stage-level benches (stage, settling, decision, agreement and the model's own stage run) simulate the extracted core with the other blocks as schematic netlists, and the trim bench the extracted core alone. The rows of the model come from the real-number model with its parameters from those block runs. Mismatch is simulated only where a row names seeds, at tt.

.. list-table::
   :header-rows: 1
   :widths: 30 22 12 9 9 9 9

   * - Row
     - Bench and netlist
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Gain error after trim (%)
     - stage, extracted core
     - at most 0.2
     - 0.023
     - 0.020
     - 0.014
     - 0.007
   * - Gain mismatch after trim, 8 seeds (%)
     - stage, extracted core
     - at most 0.1
     - 0.070 (seed 3)
     - 
     - 
     - 
   * - Offset difference, untrimmed, 8 seeds (mV)
     - stage, extracted core
     - at most 0.5
     - 0.729 (seed 3)
     - 
     - 
     - 
   * - Residue error, both paths (LSB)
     - stage, extracted core
     - 0.5 at tt, 1.0
     - 0.305
     - 0.344
     - 0.362
     - 0.433
   * - Power at 40 MS/s (mW)
     - stage, extracted core
     - at most 4
     - 1.438
     - 
     - 
     - 
   * - Settling error, 0.8 V step, 40 MS/s (mV)
     - settling, extracted core
     - at most 0.4
     - 0.028
     - 0.036
     - 0.012
     - 0.038
   * - Settling error at 50 MS/s, stretch (mV)
     - settling, extracted core
     - at most 0.4
     - 0.027
     - 0.234
     - 0.349
     - 0.075
   * - Comparator threshold error, 20 seeds (mV)
     - comparator, schematic
     - at most 40
     - 22.9
     - 20.6
     - 24.5
     - 22.9
   * - Threshold shift inside the stage (mV)
     - decision, extracted core
     - at most 13
     - 7
     - 6
     - 
     - 6
   * - SNDR, 8.975 MHz at -0.5 dBFS (dB)
     - model
     - at least 56
     - 58.66
     - 58.98
     - 58.50
     - 57.98
   * - SFDR, stretch (dBc)
     - model
     - at least 70
     - 71.44
     - 73.26
     - 73.47
     - 69.93
   * - Model against transistors, 16 levels (mV)
     - agreement, model and extracted core
     - at most 0.5
     - 0.135
     - 0.161
     - 0.172
     - 0.195
   * - Trim range about code 64 (%)
     - trim, extracted core
     - at least 1.5
     - 1.861
     - 1.862
     - 1.862
     - 1.859
   * - Largest trim step (%)
     - trim, extracted core
     - at most 0.05
     - 0.0355
     - 0.0353
     - 0.0353
     - 0.0358
   * - Loop phase margin (deg)
     - stability, schematic
     - at least 60
     - 66.8
     - 76.1
     - 69.2
     - 62.5
   * - Common-mode loop phase margin (deg)
     - stability, schematic
     - at least 45
     - 48.8
     - 52.8
     - 52.6
     - 47.1
   * - Bias current start-up (us)
     - startup, schematic
     - at most 2
     - 0.098
     - 0.119
     - 0.116
     - 0.078
   * - Input noise, estimate from .noise (uV rms)
     - noise, schematic
     - none
     - 181.8
     - 168.2
     - 193.6
     - 208.3
   * - Smallest bootstrap margin (mV)
     - stress, schematic
     - at least 0
     - 39.2
     - 32.7
     - 28.5
     - 38.9

The offset difference misses its limit on seed 3 (0.729 mV untrimmed), and the other seven seeds lie between 0.037 mV and 0.477 mV. Three design attempts on the bottom-plate and summing switches are recorded in the core notes, and the row stays open in ``signoff/pending``. The SFDR stretch row misses by 0.07 dB at ff_hot (section 6).

The bootstrap margins are taken against avss - 0.1 V, avdd + 0.1 V and 1.05 times the supply, and are also held at ff, 1.26 V and -20 C (40 mV). The crossings of the ranges that the corners do not pair hold the OTA's smallest headroom at 52.7 mV (ss devices, bcs resistors, 1.14 V, 85 C) and the gap between the amplify phases at 0.317 ns to 0.355 ns. The drawn core passes DRC and LVS in its own sign-off, with a largest coupling of 0.040 fF from a trim bit net to a summing-side plate.

ngspice has no periodic noise analysis and its devices are silent in transient, so the input noise is an estimate from .noise of the amplifying configuration plus the sampled kT/C. The model applies it as a Gaussian draw for each sample.

6. Real-number model
====================

The model (``model/``) is SystemVerilog with real arithmetic and runs in Icarus. It holds both paths of the stage, each with its own gain, DAC step, offsets, memory of the previous residue and decision, and trim factor, and it feeds an ideal 9-bit back end. The sampled input lags the input by the tracking delay of the input switch, whose resistance depends on the level. The comparators decide at their measured thresholds. After the decision the OTA output moves from the previous residue at its slew rate and then settles as a two-pole closed loop with the measured natural frequency and damping. The input-referred noise is an estimate from .noise of the amplifying configuration plus the sampled kT/C, applied as one seeded Gaussian draw for each sample.

The model bench (``benches/model.py``) takes every parameter from block simulations at the corner, in the same run:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Parameter
     - Block simulation
   * - Gain, DAC step, offsets, memory of each path
     - The stage at code 64, 8 levels a path at full speed on the extracted core, fitted as the stage bench does
   * - Trim step of each path
     - Trim deck on the extracted core, gain at codes 0, 64 and 127
   * - Natural frequency and damping
     - Stability deck, two-pole loop with its crossover and phase margin
   * - Slew rate
     - The stability deck's configuration with its CS plates stepped by 0.8 V, fastest slope between 20% and 80%
   * - Input switch resistance and tracking
     - Switch deck, resistance at five levels and tracking delay
   * - Comparator thresholds
     - Comparator deck without mismatch
   * - Input noise
     - Noise deck, .noise plus sampled kT/C

The model then picks each path's code with the trim procedure from its own back-end codes, converts a coherent tone of 8.975 MHz (bin 919 of 4096) at -0.5 dBFS and reports SNDR and SFDR. No mismatch is added at a nominal corner, so the spectrum holds the systematic differences of the two paths at that corner.

The parameters below are those of the CI sign-off run of commit 7a192be at each corner. The DAC step and the memory are the ones at code 64 and the offsets are referred to the residue.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 16

   * - Parameter
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Gain of A and B at code 64
     - 1.99980, 1.99866
     - 1.99983, 1.99891
     - 1.99933, 1.99848
     - 1.99912, 1.99771
   * - DAC step of A and B (V)
     - 0.40037, 0.39980
     - 0.40033, 0.39986
     - 0.40025, 0.39978
     - 0.40028, 0.39962
   * - Residue offset of A and B (mV)
     - -0.219, -0.508
     - -0.071, -0.300
     - -0.155, -0.376
     - -0.429, -0.769
   * - Memory of A and B (%)
     - 0.080, 0.059
     - 0.081, 0.056
     - 0.087, 0.063
     - 0.093, 0.075
   * - Decision memory of A and B (mV)
     - -0.231, -0.100
     - -0.236, -0.077
     - -0.223, -0.084
     - -0.221, -0.107
   * - Trim step of A and B (%)
     - 0.0306, 0.0309
     - 0.0306, 0.0309
     - 0.0306, 0.0309
     - 0.0305, 0.0309
   * - Natural frequency (GHz) and damping
     - 0.183, 0.733
     - 0.210, 0.992
     - 0.156, 0.784
     - 0.197, 0.652
   * - Slew rate (V/ns)
     - 0.191
     - 0.133
     - 0.161
     - 0.244
   * - Input switch resistance (ohm) and tracking capacitance (pF)
     - 48.3, 0.295
     - 59.7, 0.329
     - 60.7, 0.334
     - 45.8, 0.262
   * - Comparator thresholds (mV)
     - 102.4, -100.1
     - 101.3, -99.9
     - 101.9, -99.5
     - 102.8, -100.1
   * - Input noise estimate (uV rms)
     - 181.8
     - 168.2
     - 193.6
     - 208.3

The codes picked by the trim procedure from the model's back-end codes, and the spectrum of the 4096-point tone record, are given below for the same run. Every tone level is relative to the signal.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 16

   * - Parameter
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Trim codes of A and B
     - 62, 62
     - 62, 63
     - 61, 62
     - 62, 60
   * - Noise (dBc)
     - -59.1
     - -59.3
     - -58.8
     - -58.6
   * - fs/2 tone (dBc)
     - -71.4
     - -73.3
     - -73.5
     - -70.5
   * - fs/2 - fin spur (dBc)
     - -73.5
     - -77.9
     - -76.1
     - -69.9
   * - Harmonics 2 and 3 (dBc)
     - -90.2, -76.8
     - -86.1, -75.9
     - -85.5, -75.8
     - -89.8, -76.0
   * - Harmonics 4 and 5 (dBc)
     - -95.1, -83.7
     - -87.3, -86.3
     - -85.6, -84.7
     - -89.8, -82.8
   * - SNDR (dB)
     - 58.66
     - 58.98
     - 58.50
     - 57.98
   * - SFDR (dBc)
     - 71.44
     - 73.26
     - 73.47
     - 69.93

The noise is the largest term at every corner and sets the SNDR. The fs/2 - fin spur, which sets the SFDR at tt and ff_hot, comes from the difference of the two paths' DAC steps (0.14% at tt, 0.17% at ff_hot), which the gain trim cannot remove because a code scales a path's gain and DAC step together. With path B's DAC step set equal to path A's in the ff_hot parameters of an earlier model run, the spur fell to -76.9 dBc. The fs/2 tone follows the offset difference of the paths.

The model bench over the eight mismatch seeds at tt (``make model-seeds``, run on commit 7a192be) gives the figures below. Each seed takes its parameters from its own block runs with mismatch, and its tone record and spectrum stay in its run folder.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Seed
     - Codes A, B
     - Noise (dBc)
     - fs/2 (dBc)
     - fs/2 - fin (dBc)
     - SNDR (dB)
     - SFDR (dBc)
   * - 1
     - 63, 62
     - -59.1
     - -63.5
     - -73.4
     - 57.55
     - 63.49
   * - 2
     - 64, 61
     - -58.9
     - -67.5
     - -68.1
     - 57.77
     - 67.49
   * - 3
     - 63, 63
     - -59.0
     - -59.0
     - -74.5
     - 55.87
     - 58.97
   * - 4
     - 63, 62
     - -59.2
     - -81.5
     - -74.4
     - 58.87
     - 74.36
   * - 5
     - 64, 61
     - -59.2
     - -64.3
     - -68.7
     - 57.59
     - 64.34
   * - 6
     - 61, 62
     - -59.2
     - -96.1
     - -80.6
     - 58.99
     - 74.13
   * - 7
     - 63, 60
     - -59.2
     - -69.0
     - -67.4
     - 58.14
     - 67.42
   * - 8
     - 62, 61
     - -59.1
     - -77.2
     - -71.0
     - 58.66
     - 70.95

With mismatch the fs/2 tone from the paths' offset difference becomes the largest spur on most seeds. On seed 3, whose untrimmed offset difference of 0.729 mV misses its row on the transistors, it reaches -59.0 dBc and the SNDR falls to 55.87 dB, below the 56 dB that the specification asks at the corners. The other seven seeds keep 57.55 dB or more.

The agreement bench converts 16 levels (8 a path, in an order in which path A always takes a full 0.8 V output step) on the transistors and in the model, both at code 64, with the model's parameters from its own block runs at the corner and no model noise. The largest residue difference is 0.135 mV at tt, 0.161 mV at ss_cold, 0.173 mV at ss_hot and 0.195 mV at ff_hot, against 0.5 mV.

7. Logic and flow
=================

The logic (``rtl/``) is synthesisable SystemVerilog of 53 flip-flops and 105 cells (3455 um2 after synthesis), clocked by the 40 MHz conversion clock. It was placed and routed by the stock OpenROAD flow scripts for ihp-sg13g2 (``benches/flow.py``, settings in ``flow/``) with a 25 ns clock and a 5% derate, each Liberty corner timed on its own. The figures below come from the same CI sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Limit
     - Value
   * - Failed checks of the testbench around the model
     - 0
     - 0
   * - Outputs unknown after reset (Icarus)
     - 0
     - 0
   * - Worst slack, slow corner, 1.08 V and 125 C (ns)
     - at least 0
     - 0.209
   * - Worst slack, fast corner, 1.32 V and -40 C (ns)
     - at least 0
     - 0.134
   * - Routing and antenna violations
     - 0
     - 0

The worst slack at both corners is on hold. The setup slack is 4.64 ns at the slow corner. The testbench drives the logic from the real-number model with a coherent sine and DC levels on both paths, checks every word against the model's own word for the same sample, and counts as a failure any trim output that changes at an edge other than the one that starts its path's sampling. The reset test drives every input unknown and then random, and counts each output bit that is unknown after reset. The flow's own LVS step does not run as installed, so the routed block is judged on the flow's DRC and antenna reports.

8. Curves
=========

The curves below are drawn by ``make plots`` from bench runs made for them. Each picture names its bench, corner and commit in a footnote.

.. figure:: residue_transfer.png

   Residue transfer of both paths at tt, from the model with the tt parameters, and the transistor residues of the agreement bench on the extracted core.

.. figure:: spectrum_tt.png

   Model output spectrum at tt.

.. figure:: spectrum_worst.png

   Model output spectrum at ff_hot, the corner with the lowest SNDR.

.. figure:: settling.png

   Residue of the stretched amplification phase at tt on the extracted core, with the reads at 20 ns and 25 ns.

.. figure:: trim_gain.png

   Gain of each path against its trim code at tt, from the trim deck on the extracted core.

.. figure:: thurs_core_layout.png

   The drawn core, thurs_core, with the capacitor arrays of both paths and the sampling switches.

9. Open items
=============

Every row that is not met and every finding still open is listed in ``signoff/pending``, which CI prints. The items that bear on a user of the macro are:

- The offset difference between the paths misses the 0.5 mV limit on one of eight mismatch seeds (0.729 mV), which would give a fs/2 tone of about -57 dBc on that sample.
- The SFDR stretch target of 70 dBc is missed by 0.07 dB at ff_hot, set by the difference of the two paths' DAC steps.
- Each residue keeps 0.06% to 0.10% of the previous residue of the other path, against the 0.02% of the plan, through the coupling of the two paths' trim arrays in the drawn core.
- In the running stage a trim code step near code 64 can move the gain by up to 0.05% more or less than the trim deck's 0.031%, and by the wrong sign from 64 to 65 on path A at tt. The trim procedure's pick from one run at code 64 therefore leaves the gain up to about one step off the best code. Gain error and gain mismatch stay within their limits at every corner and seed.
- A change of one path's trim code kicks the other path's residue if it happens while that path amplifies. The logic changes a code only at the edge that starts its own path's sampling, which is also the edge that starts the other path's amplification.
- The CI run takes longer than the 30 minutes that it aims at (design review record, section 2.7).
