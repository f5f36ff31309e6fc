.. ---------------------------------------------------------------
.. design_review.rst   faults found in the plan and their cover
.. ---------------------------------------------------------------

=============================
THURS design review findings
=============================

1. Findings
===========

The plan of the stage was reviewed before design work against the requirements alone. Each finding below is a concrete case that breaks the plan as first written. The table gives the case, its severity, the fix that the design carries and the bench or run that covers it in this project. A later review of the plan added the cases marked R2.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 24 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - At ss, -20 C and 1.14 V an LV NMOS passing 0.6 V needs a 1.15 V gate and a PMOS a 0.01 V gate, so a mid-rail transmission gate is nearly off. Input tracking delay then varies by hundreds of ps over the swing, and a DAC switch to vcm stalls settling.
     - Blocks SNDR, conversion and settling.
     - Bootstrapped NMOS input and CF flip switches. DAC switches pass only vrefp (PMOS) or vrefn (NMOS), with CS in halves so that D = 0 needs no mid-rail level.
     - Switch bench (on-resistance against level and tracking delay spread, four corners). The 9 MHz transistor run at ss_cold is not built yet and is listed as open.
   * - DR-2
     - A DC-coupled class-AB output needs Vgs of the NMOS plus Vsg of the PMOS, 1.12 V to 1.38 V at ss_cold, from 1.14 V. At ff_hot the same bias gives a quiescent current several times the typical one.
     - Blocks OTA gain and bandwidth at ss_cold.
     - The PMOS output gate is driven through a MIM level shift, refreshed by switched capacitors in both phases like the CMFB.
     - OTA operating-point bench at four corners (smallest Vds - Vdsat, output quiescent current). Stability bench at ss_cold and ff_hot.
   * - DR-3
     - With CF equal to CS and units that only add, gain 2 sits at code 0. A seed with CS/CF of 0.999 cannot be trimmed and keeps -0.13% of gain error.
     - Blocks gain error and gain mismatch.
     - The fixed CF is CS minus the middle value of the array, so code 64 gives gain 2.
     - Trim bench (absolute gain at codes 0, 64 and 127). The stage bench prints the picked code of each path.
   * - DR-4
     - A full-scale sample on one path followed by a sample near +VR/4 on the other: when the new path's input switches close, its capacitors pull the input through 50 ohm while the comparators latch, so D = 0 is taken up to 0.22 V and the residue overranges.
     - Blocks conversion and SNDR at 9 MHz.
     - The new path's bottom-plate and input switches close only after the decision is captured (dck).
     - Sequence bench (decisions and input disturbance in the decision window, samples alternating between +-0.37 V and 30 mV beside a threshold), run at ss_cold and ff_hot as a make target.
   * - DR-5
     - Amplification waited for the DAC code, about 2 ns, with the OTA open loop. 2 mV of injected offset times 70 dB of gain drives the output toward a rail.
     - Costs settling margin.
     - The CF flip and summing-node switches close one gap after the other path releases the OTA, and CS floats until its DAC switch closes.
     - Sequence bench (interval with neither amplify phase high, output excursion in it), run at ss_cold as a make target.
   * - DR-6
     - The model at nominal corners added the specification's mismatch while the transistor run had none, so 0.5 mV of offset alone moved the residue by 1 mV against the 0.5 mV agreement row.
     - Blocks model agreement.
     - No added mismatch. The agreement run uses the same trim code in the model and the transistors.
     - Not built yet. The model and the agreement bench are listed as open.
   * - DR-7
     - Start-up timed from the start of a 10 us ramp fails a healthy bias. Timed against its own final value, a bias stuck at zero current passes at once.
     - Blocks bias start-up either way.
     - Time runs from the supply at 98%. A final current under 70% of the design current reports the run length. Ramps of 10 ns and 100 us.
     - Startup bench at four corners. The planted fault that removes the start-up devices must fail bias_startup.
   * - DR-8
     - At 8 minutes a run, the trim pick and hold, the faults and 80 comparator ramps exceed 300 CPU minutes, and CI runs past two hours.
     - Blocks the CI limit.
     - One ngspice process picks and holds the trim. A shorter pick run, comparator bisection, faults on short benches only.
     - CPU time of each bench from build/signoff, recorded in the README. The stage run exceeds the 8-minute target and is listed as open.
   * - DR-9
     - With rst_n clearing only the divider, the comparator latch starts at its metastable DC point and resolves wrongly on the first clock, and a crossing measure reports 260 mV of threshold error.
     - Minor, a false figure.
     - rst_n clears the divider, the comparator latches and the decision latches. Measures start two clocks after reset release.
     - Comparator bench without initial conditions. The two clocks before each judged decision are driven 20 mV the other way, so a latch that keeps its old state is read as a miss.
   * - DR-10
     - A trim MSB change during path A's amplification dumps about 81 fC on the bridge node and moves the residue by about 15 mV.
     - Minor, a glitch in use.
     - Trim register outputs change only while their path samples.
     - Trim change bench (MSB change during amplification and during sampling against runs without), a make target. The register logic is not built yet and is listed as open.
   * - DR-11
     - Settling was budgeted as one pole. At 60 deg the loop needs 10.5 time constants, and at a beta fu of 61 MHz the error at 20 ns is 3.5 mV.
     - Blocks settling.
     - Loop phase margin about 70 deg and beta fu at least 85 MHz at ss_hot.
     - Stability bench (phase margin, beta fu) at four corners. Settling deck on the schematic. The extracted core is not built yet.
   * - DR-12
     - The SNDR budget left out the fs/2 tone from offset difference and clipped the back end at full scale, leaving 0.2 dB of margin.
     - Costs SNDR margin.
     - Test tone at -0.5 dBFS, design targets of 0.15 mV offset difference and 0.05% gain mismatch, each path's measured parameters in the model.
     - Not built yet. The model, its spectrum code and tests are listed as open.
   * - DR-13
     - 0.2 fF of coupling from the MSB net to a summing node adds one LSB to the 63 to 64 step.
     - Blocks trim step once drawn.
     - Dummies tied to vcm around the trim units and plates, shielded bit nets, coupling under 0.05 fF.
     - Not built yet. The core layout is listed as open.
   * - DR-14
     - A model with slew and one time constant predicts 0.01 mV to 0.09 mV of settling error where the transistors leave 0.33 mV at ss_hot.
     - Costs model agreement margin.
     - Two-pole closed-loop settling plus slew in the model.
     - Not built yet. The model and agreement bench are listed as open.
   * - R2-1
     - The gain and settling rows are judged on the schematic. 20 fF of routing across one path's CF lowers its gain by about 2%, beyond the trim range, while trim_step still passes and the schematic benches never see it.
     - Blocks gain error and settling once drawn.
     - When the core is drawn, the stage and settling benches run with the extracted thurs_mdac at every corner, fail when that netlist is missing, and label their figures as extracted.
     - Not built yet. The core layout and its extracted runs are listed as open.


2. Recorded runs
================

The review benches below were run by `signoff sim` on 2026-12-20 on the schematic, one corner at a time, and are repeated by ``make review``. Their figures are not rows of the sign-off.

The switch bench gives the following on-resistance and tracking figures of path A, p side.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Input switch, worst on-resistance over 0.4 V to 0.8 V (ohm)
     - 41.5
     - 49.7
     - 53.4
     - 39.4
   * - CF flip switch, worst on-resistance (ohm)
     - 49.1
     - 58.6
     - 63.4
     - 46.8
   * - DAC switch, worst on-resistance (ohm)
     - 148.5
     - 227.4
     - 192.2
     - 114.6
   * - Input tracking delay spread over the swing (ps)
     - 1.33
     - 2.32
     - 2.08
     - 0.78

The OTA operating-point bench gives the following headroom and currents.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Smallest Vds - Vdsat of the OTA (mV)
     - 66.0
     - 58.5
     - 51.7
     - 61.3
   * - OTA and CMFB current (uA)
     - 903
     - 729
     - 898
     - 1175
   * - Output stage quiescent current (uA)
     - 278
     - 221
     - 273
     - 363

The output quiescent current at ff_hot is 1.31 times the typical one, inside the factor of 2 that DR-2 allows. The OTA current at ff_hot is above the 1.1 mA first-cut target and is listed as open.

The clock generator bench gives gaps of 0.354 ns (tt), 0.402 ns to 0.419 ns (ss_cold), 0.487 ns (ss_hot) and 0.321 ns to 0.324 ns (ff_hot) between one path releasing the OTA and the other taking it, inside the 0.3 ns to 0.5 ns window at every corner. The sub-DAC bench gives no decode error at any corner and a decision-to-switch delay of 0.465 ns at tt and 0.646 ns at ss_hot, above the 0.6 ns first-cut target, which is listed as open.

The sequence bench was run at tt only (``signoff sim benches/review.toml sequence --corner tt``). It printed 4 decision errors of 12, an input disturbance of 15.5 mV in the decision window, a longest interval without feedback of 0.346 ns and an output excursion of 12.0 mV in it. Each of the four errors is a sample 30 mV beyond a threshold that follows a full-scale sample of the other sign and reads D = 0, so the DR-4 case still fails and is listed as open. The residue stays within range because of the stage's redundancy. The trim-change bench has not been run yet.
