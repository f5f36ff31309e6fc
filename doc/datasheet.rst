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

RESULTS_PLACEHOLDER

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

MODEL_PLACEHOLDER

7. Logic and flow
=================

LOGIC_PLACEHOLDER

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

OPEN_PLACEHOLDER
