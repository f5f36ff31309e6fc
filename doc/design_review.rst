.. ---------------------------------------------------------------
.. design_review.rst   faults found in the plan and their cover
.. ---------------------------------------------------------------

=============================
THURS design review findings
=============================

1. Findings
===========

The plan of the stage was reviewed before design work against the requirements alone. Each finding below is a concrete case that breaks the plan as first written. The table gives the case, its severity, the fix that the design carries and the bench or run that covers it in this project. A later review of the plan added the cases marked R2, the review of the revised plan DR-15 to DR-19, and the review of the first cut on transistors the cases marked R3.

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
     - Switch bench (on-resistance against level and tracking delay spread, four corners). A 9.375 MHz sine through the stage on the extracted core at ss_cold by ``make sine-run``, section 2.8.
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
     - Sequence bench (decisions and input disturbance in the decision window, samples alternating between +-0.37 V and 30 mV beside a threshold) at ss_cold and ff_hot by ``make review``, section 2.3. The decision bench row decision_threshold_shift.
   * - DR-5
     - Amplification waited for the DAC code, about 2 ns, with the OTA open loop. 2 mV of injected offset times 70 dB of gain drives the output toward a rail.
     - Costs settling margin.
     - The CF flip and summing-node switches close one gap after the other path releases the OTA, and CS floats until its DAC switch closes.
     - Sequence bench (interval without feedback, output excursion in it) at ss_cold and ff_hot by ``make review``, section 2.3.
   * - DR-6
     - The model at nominal corners added the specification's mismatch while the transistor run had none, so 0.5 mV of offset alone moved the residue by 1 mV against the 0.5 mV agreement row.
     - Blocks model agreement.
     - No added mismatch. The agreement run uses the same trim code in the model and the transistors.
     - Agreement bench at every corner (row model_agreement). The model and the transistors convert the same 16 levels at code 64, with no added mismatch and no model noise. Known-answer tests of the agreement measure: a 1 mV residue offset reads 1.0 mV and fails the 0.5 mV row, 0.1 mV reads 0.1 mV. Section 2.9.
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
     - The logic loads a path's code only at the clock edge that starts that path's sampling, and its bench counts a trim output that changes at any other edge as a failure. Its planted fault, which loads the codes at the edge that starts amplification, gives 475 failures. Trim change bench at tt by ``make review``, section 2.3.
   * - DR-11
     - Settling was budgeted as one pole. At 60 deg the loop needs 10.5 time constants, and at a beta fu of 61 MHz the error at 20 ns is 3.5 mV.
     - Blocks settling.
     - Loop phase margin about 70 deg and beta fu at least 85 MHz at ss_hot.
     - Stability bench (phase margin, beta fu) at four corners. Settling deck on the schematic. The extracted core is not built yet.
   * - DR-12
     - The SNDR budget left out the fs/2 tone from offset difference and clipped the back end at full scale, leaving 0.2 dB of margin.
     - Costs SNDR margin.
     - Test tone at -0.5 dBFS, design targets of 0.15 mV offset difference and 0.05% gain mismatch, each path's measured parameters in the model.
     - The model bench at every corner prints SNDR and SFDR with the noise, the fs/2 tone, the fs/2 - fin spur and harmonics 2 to 5, and every parameter of each path that it measured at that corner. Spectrum known-answer tests: a 0.25 mV rms tone at fs/2 reads 250 uV, and tones at fs/2 - fin and one bin from DC keep their levels. ``make model-seeds`` runs the eight seeds. Section 2.9.
   * - DR-13
     - 0.2 fF of coupling from the MSB net to a summing node adds one LSB to the 63 to 64 step.
     - Blocks trim step once drawn.
     - Dummies tied to vcm around the trim units and plates, shielded bit nets, coupling under 0.05 fF.
     - The coupling bench of the core's sign-off lists every bit net against every summing node from the extracted netlist. Largest 0.0397 fF (trima6 to sap), section 2.6.
   * - DR-14
     - A model with slew and one time constant predicts 0.01 mV to 0.09 mV of settling error where the transistors leave 0.33 mV at ss_hot.
     - Costs model agreement margin.
     - Two-pole closed-loop settling plus slew in the model.
     - The model settles with the two-pole closed loop of the stability deck (natural frequency and damping from its crossover and phase margin) after slewing at the rate of a stepped amplifying configuration. The agreement bench at ss_hot converts a level order in which path A takes full 0.8 V steps. Section 2.9.
   * - R2-1
     - The gain and settling rows are judged on the schematic. 20 fF of routing across one path's CF lowers its gain by about 2%, beyond the trim range, while trim_step still passes and the schematic benches never see it.
     - Blocks gain error and settling once drawn.
     - When the core is drawn, the stage and settling benches run with the extracted thurs_mdac at every corner, fail when that netlist is missing, and label their figures as extracted.
     - thurs_core is drawn and every stage-level bench of the sign-off simulates its extracted netlist at every corner. The stage figures in the README are labelled extracted.
   * - DR-15
     - A listed thurs_mdac that wraps the drawn core hides its layout, so stage benches would simulate the schematic while their figures say extracted, and a trim bench on a schematic copy never sees the bit-net coupling.
     - Blocks gain error, settling and trim step once drawn.
     - thurs_core (drawn) and thurs_switches (schematic) are leaves, with no parent listed. The trim bench runs on the drawn cell alone.
     - The core's sign-off (DRC, LVS, trim step on the extracted cell) and the stage log, which names the extracted netlist at every corner, section 2.6.
   * - DR-16
     - With the model bench, the agreement runs and the extracted core the CI would have needed 220 to 330 CPU minutes.
     - Blocks the CI time.
     - Seed runs on short level sets, a ceiling of 200 CPU minutes.
     - CPU time of each bench from build/signoff, section 2.7. The stage run misses its 8-minute target and is listed as open.
   * - DR-17
     - At ss_cold the latch moves to 1.3 ns after Ss. Closing the flip switch while the input switch is still turning off joins vin and vout and moves the input before the latch.
     - Costs settling margin, can flip decisions.
     - The flip and summing switches of the new path close only once its input switches are off. A phase budget of 3 ns before settling.
     - Clock generator bench (order of the edges), sequence bench at ss_cold and ff_hot, settling at ss_hot, section 2.3.
   * - DR-18
     - Discharging a bootstrapped gate before the bottom plate leaves the top plate at about 2 V across its switch, and an exemption for boost plates let a bottom plate below ground pass.
     - Costs reliability margin.
     - The input is disconnected from the boost capacitor first. Only boosted gates and top plates may rise above avdd, every other node stays within 0.1 V of the rails.
     - Stress bench rows at the four corners and at ff, 1.26 V and -20 C, section 2.4.
   * - DR-19
     - The OTA input node is never reset, so the previous residue leaves about 0.019% of its level against the 0.02% bound.
     - Costs conversion margin.
     - The OTA inputs are shorted to each other in the gap between the amplify phases.
     - Stage bench with predecessors of both signs, printing each path's memory coefficient. The short is built. The memory comes from the core's trim arrays (R3-3) and is listed as open.
   * - R3-1
     - smpa_b released the boost capacitor's bottom plate about 50 ps before the boost started. At ff_hot the bottom plate reached -0.445 V and enable devices saw 1.69 V.
     - Costs reliability margin, every cycle.
     - Each bootstrap is a latch floating on its boost capacitor. The bottom plate is released a dlygate4sd2 before the enable rises, and a device holds it at the input while the gate draws on the boost. Lowest node now -0.021 V.
     - Stress bench rows, section 2.4.
   * - R3-2
     - At turn-off the bottom plate was grounded while the gate was still boosted, so the input switch tied vinp to ground through the source. The input common mode fell by 55 mV to 66 mV while the comparators latched, and their thresholds moved out to +-0.130 V to +-0.145 V.
     - Blocks conversion at the thresholds.
     - The bootstrap latch pulls the gate to the bottom plate before the plate is grounded, and the latch clock rises only once the input switches are off.
     - Decision bench row decision_threshold_shift at tt, ss_cold and ff_hot (42 mV, 26 mV and 40 mV before the fix) and the sequence bench, sections 2.3 and 2.5.
   * - R3-3
     - About 0.1% to 0.15% of the previous sample's level appeared in the residue, and in a fixed level order it read as gain error on path B.
     - Blocks conversion at ff_hot.
     - The stage bench gives each path predecessors of both signs in a varied order and fits the previous residue and decision as terms of their own. The DR-19 short is built.
     - Stage bench at every corner, section 2.5. The two paths' trim arrays in the drawn core couple their bridge nodes by up to 48 fF, and the other path's bridge reset kicks the amplifying path's floating bridge node. The pick at tt on a copy of the extracted netlist without the capacitors between the paths' nets gave -0.006% and -0.016% in place of 0.080% and 0.058%. Three layout attempts that split the arrays lowered the memory to 0.025% at best but moved the nominal offset difference by 0.4 mV to 1.1 mV, and were taken back (core notes). Listed as open.
   * - R3-4
     - The pick and the hold of seed 1 at the same 1.2 V and 27 C disagreed by 0.225%.
     - Blocks gain mismatch.
     - Varied level order, a fit with per-decision offsets and memory terms, and the hold's first levels equal to the pick's.
     - The stage bench prints pick_hold_difference_pct at every corner and seed, section 2.5. Where one path's code moves and the other's stays, the other path's gain moves too, through the trim arrays' cross-path coupling (R3-3); at tt this leaves 0.033% against one step, listed as open.
   * - R3-5
     - The vcmi error amplifier's tail was in triode at every corner, vcmi sat 15 mV to 18 mV low, and 25 uA of load dropped it by 172 mV at ss_cold.
     - Blocks settling on the extracted core.
     - An NMOS-input error amplifier and a 45 uA follower.
     - OTA operating-point bench (vcmi at every corner and crossing), settling on the extracted core at every corner, section 2.2.
   * - R3-6
     - With ss devices and bcs resistors at 1.14 V and 85 C the OTA's PMOS cascodes had -10.6 mV of headroom, and at ff, 1.26 V and -20 C the gap between the amplify phases was 0.266 ns.
     - Blocks OTA gain at a crossing, costs settling.
     - Wider PMOS cascodes and moved cascode biases. The swap window is timed by an rppd and MIM line, which spreads less than gate delays.
     - Crossings bench rows crossing_headroom, crossing_gap_min and crossing_gap_max, and ``make crossings``, section 2.2.
   * - R3-7
     - ``tran 20p`` held ngspice's internal step at 20 ps.
     - Blocks the CI time.
     - TMAX of 1 ns, a save list, trap integration with a charge tolerance of 30 aC, and the pick's run continued as the hold where codes and conditions allow.
     - Before and after runs in the stage bench notes (fourteen attempts). Holds of 8 levels a path at every corner, and the save list, which ``delete all`` had dropped, set again before each run. The corner runs now take less than 8 minutes. The seed runs take more than their 4 minutes and are listed as open, section 2.7.
   * - R3-8
     - The clock generator bench paired B's bottom-plate edge with the next Ss edge and loaded ss with 60 fF, and the sub-DAC comment gave its glitch as under 1%.
     - A false figure.
     - Every interval is measured from one clock edge, the bench drives the stage's own loads, and the comment gives the measured 2.2%.
     - Clock generator bench at every corner and crossing, section 2.2.
   * - R3-9
     - After reset the residue carried -0.37% to -0.81% of the previous sample for 0.4 us to 0.9 us.
     - Blocks conversion after every reset.
     - The slow node was vcmi behind its saturated buffer (R3-5). The start file sets every capacitor that holds a level for longer than a phase.
     - Stage bench. The stage converts from the third clock edge after rst_n rises (57 ns), at tt and ss_cold.
   * - R3-10
     - The datasheet let rst_n go 0.1 us after power-up, before vcmi settles, and residues were then off by up to 1.5 mV.
     - Misleads users.
     - A 1 us wait before rst_n, datasheet section 2.3.
     - Start-up bench vcmi trace, ss_cold.


2. Recorded runs
================

The runs below were made with ``signoff sim`` on 2026-12-21 on main after the timing and decision work had landed (commits 8ca84e4 to the present), one corner at a time. The review benches are repeated by ``make review``, ``make crossings`` and ``make sine-run`` and are not rows of the sign-off. A block bench simulates the schematic of its blocks, the core's schematic included. The stage-level benches of the sign-off (stage, decision, settling) and the sine run simulate the extracted core with the other blocks as schematics.

2.1 Block benches at the corners
--------------------------------

The switch bench gives the following on-resistance and tracking figures of path A, p side. A's flip bootstrap is pulsed off first, because its latch has no defined state at the operating point and at ff_hot settles on.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Input switch, worst on-resistance over 0.4 V to 0.8 V (ohm)
     - 49.3
     - 60.7
     - 61.7
     - 46.4
   * - CF flip switch, worst on-resistance (ohm)
     - 52.8
     - 64.5
     - 68.0
     - 49.8
   * - Summing-node switch, eight 2 um fingers (ohm)
     - 125
     - 264
     - 219
     - 86
   * - DAC switch, worst on-resistance (ohm)
     - 148.5
     - 227.4
     - 192.2
     - 114.6
   * - Input tracking delay spread over the swing (ps)
     - 1.87
     - 3.36
     - 2.85
     - 1.13

The OTA operating-point bench gives the following headroom and currents.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Smallest Vds - Vdsat of the OTA (mV)
     - 62.0
     - 54.2
     - 63.2
     - 69.5
   * - OTA and CMFB current (uA)
     - 896
     - 703
     - 902
     - 1188
   * - Output stage quiescent current (uA)
     - 275
     - 211
     - 275
     - 368
   * - vcmi, average (V)
     - 0.322
     - 0.299
     - 0.301
     - 0.346

The output quiescent current at ff_hot is 1.34 times the typical one, inside the factor of 2 that DR-2 allows. The OTA current at ff_hot is above the 1.1 mA first-cut target and is listed as open.

The clock generator bench loads every phase with the stage's own switches, core, sub-DAC and comparators and measures each interval from one clock edge. The sub-DAC bench drives the real switches and core.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Gap between the amplify phases (ns)
     - 0.379
     - 0.488
     - 0.458
     - 0.316
   * - Bottom-plate switch after Ss (ns)
     - 0.156
     - 0.211
     - 0.216
     - 0.121
   * - Latch clock after the input switches are off (ns)
     - 0.269
     - 0.390
     - 0.479
     - 0.186
   * - Flip and summing switches close after the input switches are off (ns)
     - 0.413
     - 0.530
     - 0.586
     - 0.338
   * - Sub-DAC decision to DAC switch (ns)
     - 0.411
     - 0.566
     - 0.572
     - 0.315
   * - Sub-DAC glitch on a gate that stays off (% of the supply)
     - 2.2
     - 3.1
     - 12.1
     - 2.3

The sub-DAC decodes without error at every corner. Its 12% glitch at ss_hot is 0.14 V on a gate that stays off, far below the threshold of any DAC switch. At ss_cold the latch clock rises 1.35 ns after Ss, above the 1.3 ns of the phase budget, while the DAC switches still move inside the budget's 2.9 ns. This is listed as open.

2.2 Crossings of the ranges
---------------------------

Each block's shortest bench was run once at the crossings of the ranges by ``make crossings`` (``signoff sim benches/review.toml BENCH --corner CROSSING``), with the core's schematic. The comparator, OTA, stability, start-up and trim benches ran on main at commit 4c366dc, whose blocks they simulate are unchanged since. The crossings are slow and cold (ss_cold), fast and hot at low supply (ff_hot_low, ff_wcs_hot), fast and cold at high supply (ff_cold_high, ff with bcs passives at 1.26 V and -20 C), and passives against transistors both ways (ss_bcs_hot and ss_bcs_cold with bcs passives on ss transistors at 1.14 V, ff_wcs_hot with wcs passives on ff transistors). The comparator figure is the worst of its 20 mismatch seeds. Every row of the specification that these benches print is met at every crossing.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - ss_bcs_hot
     - ss_bcs_cold
     - ff_wcs_hot
     - ff_hot_low
     - ff_cold_high
   * - Comparator threshold error, 20 seeds (mV)
     - 20.6
     - 24.3
     - 20.4
     - 26.3
     - 26.1
     - 21.8
   * - Smallest Vds - Vdsat of the OTA (mV)
     - 54.2
     - 52.7
     - 58.0
     - 53.8
     - 66.3
     - 61.5
   * - OTA and CMFB current (uA)
     - 703
     - 1129
     - 897
     - 878
     - 1104
     - 925
   * - Loop phase margin (deg)
     - 76.1
     - 65.0
     - 72.1
     - 67.3
     - 62.8
     - 65.3
   * - CM loop phase margin (deg)
     - 52.8
     - 47.4
     - 47.1
     - 52.4
     - 47.2
     - 45.0
   * - Bias current start-up (us)
     - 0.119
     - 0.092
     - 0.099
     - 0.099
     - 0.078
     - 0.083
   * - Trim range about code 64 (%)
     - 1.903
     - 1.907
     - 1.907
     - 1.903
     - 1.907
     - 1.907
   * - Largest trim step (%)
     - 0.0341
     - 0.0341
     - 0.0341
     - 0.0341
     - 0.0341
     - 0.0341

The switch, clock generator and sub-DAC benches at the same crossings give the following.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_bcs_hot
     - ss_bcs_cold
     - ff_wcs_hot
     - ff_hot_low
     - ff_cold_high
   * - Input switch, worst on-resistance (ohm)
     - 72.0
     - 79.4
     - 50.7
     - 57.6
     - 43.3
   * - Summing-node switch (ohm)
     - 220
     - 269
     - 126
     - 126
     - 82
   * - Input tracking delay spread (ps)
     - 3.01
     - 3.83
     - 1.71
     - 1.78
     - 1.33
   * - Gap between the amplify phases (ns)
     - 0.326 to 0.354
     - 0.346 to 0.359
     - 0.453
     - 0.322
     - 0.317
   * - Sub-DAC decision to DAC switch (ns)
     - 0.571
     - 0.566
     - 0.377
     - 0.377
     - 0.302

The CM loop keeps 45.0 deg at ff_cold_high, just at its limit, and the OTA draws 1129 uA at ss_bcs_hot, where the constant-gm current rises as the resistor falls. The sign-off's crossings bench holds the OTA headroom at ss with bcs passives, 1.14 V and 85 C (52.7 mV against 50 mV) and the gap at ff, 1.26 V, -20 C and at the ss and bcs crossing (0.317 ns to 0.355 ns) as rows.

2.3 Sequence and trim change
----------------------------

The sequence bench runs the whole stage with samples alternating between +-0.37 V and 30 mV beside a threshold (DR-4, DR-5, DR-17). The tt column is from the same bench on the timing work before the OTA input short was moved (commit ab06a98).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Decision errors of 12
     - 0
     - 0
     - 0
   * - Differential input disturbance in the evaluation window (mV)
     - 10.6
     - 8.5
     - 11.6
   * - Common-mode input disturbance in the evaluation window (mV)
     - 9.5
     - 6.8
     - 12.3
   * - Gap between the amplify phases (ns)
     - 0.381
     - 0.493
     - 0.310
   * - Longest interval without feedback (ns)
     - 0.381
     - 0.493
     - 0.310
   * - Output excursion in it (mV)
     - 98
     - 86
     - 101

The differential disturbance is -2.7% of the input and peaks as the latch clock rises, whatever the previous residue, which points to the comparators' kickback. The output excursion while the loop is open is larger than before, because the new path's flip switch now closes onto its floating CF first, and the charge on the summing-side plates is kept.

The trim change bench (DR-10) at tt, on the schematic core, steps path A's code from 64 to 0 in the middle of A's amplification and in the middle of its sampling, and compares the residue with runs without the change. The change during amplification moves that residue by 0.046 mV, the change during sampling moves the next residue by 0.001 mV, and the code change itself moves the residue by 4.259 mV at 0.3 V. The 15 mV of the plan is not seen on the schematic core. On the extracted core, a change of path B's code during its sampling, while A amplifies, kicked A's residue by 6.4 mV and left every later residue of A 0.35 mV to 0.38 mV lower (stage bench notes, section 3), which is listed as open.

2.4 Bootstrap stress
--------------------

The stress bench loads the bootstraps as the stage does and prints the extremes of every bootstrap node and device against section 2 of the plan (avss - 0.1 V, avdd + 0.1 V and 1.05 times the supply). The four corners are from commit c299dc7, before the swap window moved, which changed no bootstrap drive. The ff_hot column at -20 C is from the sign-off configuration's stress rows on main.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ff_hot, -20 C
   * - Lowest node of any bootstrap (V)
     - -0.014
     - -0.021
     - -0.014
     - -0.011
     - -0.014
   * - Largest Vgs, Vgd or Vds, input bootstrap (V)
     - 1.216
     - 1.172
     - 1.167
     - 1.280
     - 1.282
   * - Largest Vgs, Vgd or Vds, flip bootstrap (V)
     - 1.221
     - 1.164
     - 1.165
     - 1.284
     - 1.283
   * - Highest unboosted node (V)
     - 1.224
     - 1.179
     - 1.165
     - 1.278
     - 1.282

Boosted gates and top plates reach 2.02 V (input) and 1.88 V (flip). Every figure is inside its bound, and the sign-off holds them as rows at the four corners and at ff, 1.26 V and -20 C.

2.5 The stage on the extracted core
-----------------------------------

The decision bench finds each comparator's threshold inside the running stage from probes near +-100 mV after full-scale predecessors of both signs, and prints its move against the same comparator's static threshold at that corner. The first column of each corner is main before the bootstrap and latch timing was mended, the second the present design.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt before
     - tt
     - ss_cold before
     - ss_cold
     - ff_hot before
     - ff_hot
   * - Largest threshold shift (mV)
     - 42
     - 7
     - 26
     - 6
     - 40
     - 6
   * - Common-mode input disturbance in the window (mV)
     - 61.8
     - 10.0
     - 45.5
     - 7.6
     - 71.2
     - 13.3
   * - Latch clock after the clock edge (ns)
     - 0.54
     - 1.19
     - 0.64
     - 1.63
     - 0.48
     - 0.91
   * - CPU time (s)
     - 442
     - 614
     - 662
     - 627
     - 638
     - 498

With the worst static threshold error of 26.3 mV (ff_wcs_hot, section 2.2), the comparators stay within the specification's 40 mV inside the stage. At ss_cold one probe within a few mV of a threshold resolved after dck, and the stage then kept the previous decision of that comparator, because its SR latch holds. The plan says that an undecided comparator reads as D = 0. Either result is an adjacent code, which redundancy tolerates, and the difference is listed as open.

The stage bench gives the following on the extracted core, in the CI sign-off run of commit 6cb63f5 named in the README. Each corner's hold repeats the pick's 8 levels a path.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Picked codes, A and B
     - 64, 62
     - 63, 62
     - 63, 62
     - 63, 61
   * - Gain error after trim (%)
     - 0.023
     - 0.020
     - 0.014
     - 0.007
   * - Residue error (LSB)
     - 0.305
     - 0.344
     - 0.362
     - 0.433
   * - Memory of the previous residue, A and B (%)
     - 0.062, 0.069
     - 0.081, 0.056
     - 0.087, 0.066
     - 0.087, 0.097
   * - Memory of the previous decision, A and B (mV)
     - -0.14, -0.13
     - -0.24, -0.08
     - -0.22, -0.09
     - -0.19, -0.17
   * - Pick against hold (%)
     - 0.033
     - 0.021
     - 0.021
     - 0.018

At tt the pick and the hold run at the same 1.2 V and 27 C, so their difference tests the fit. At the other corners it also holds the drift of the gain over supply and temperature. The memory of the previous residue is three to five times the plan's 0.02%. It comes from the drawn core's trim arrays, whose bridge nodes couple across the paths by up to 48 fF: the other path's bridge reset, inside the amplify phase, kicks the amplifying path's floating bridge node by an amount that follows the previous residue. The same coupling lets one path's trim code move the other path's gain and offset, so at tt, where A stays at code 64 and B moves to 62, the pick and the hold differ by 0.033%. The pick on a copy of the extracted netlist without the capacitors between the paths' nets gave a memory of -0.006% and -0.016%. Three layouts that split the arrays by path were drawn and taken back, because each moved the nominal offset difference by 0.4 mV to 1.1 mV (core notes). The memory and the pick-hold difference are listed as open.

The eight mismatch seeds at tt, each holding the 8-level set at its picked codes, give the following. The offset difference is the untrimmed one, at codes 64.

.. list-table::
   :header-rows: 1

   * - Seed
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
   * - Picked codes, A and B
     - 63, 62
     - 63, 61
     - 64, 63
     - 63, 63
     - 63, 61
     - 62, 62
     - 64, 61
     - 63, 61
   * - Gain mismatch after trim (%)
     - 0.001
     - 0.008
     - 0.070
     - 0.002
     - 0.007
     - 0.003
     - 0.043
     - 0.004
   * - Offset difference (mV)
     - 0.477
     - 0.374
     - 0.729
     - 0.037
     - 0.164
     - 0.097
     - 0.144
     - 0.049
   * - Pick against hold (%)
     - 0.006
     - 0.005
     - 0.067
     - 0.002
     - 0.004
     - 0.002
     - 0.043
     - 0.006

Seeds 3 and 7 are the two on which path A stays at code 64 while path B moves, and their pick-hold differences and gain mismatches follow the cross-path coupling above. Seed 3's offset difference of 0.729 mV misses the specification's 0.5 mV. The core's bottom-plate switches carry most of it, with the length and threshold parts about equal. Three design attempts are recorded (summing switches in eight 2 um fingers, which is built, and two sizings of the bottom-plate switches and Ss, taken back), and the row is listed as open.

2.6 The drawn core
------------------

``signoff run signoff/thurs_core.toml`` passes with zero DRC errors and an LVS match. The trim bench on the extracted core gives a largest step of 0.0353% to 0.0358% over the four corners, and the coupling bench gives 0.0397 fF as the largest coupling from a trim bit net to a summing-side plate (trima6 to sap), against 0.05 fF (DR-13). The planted fault that wires one trim unit to the wrong bit fails LVS. The stage log of every stage-level bench names the core's netlist as extracted by Magic (DR-15, R2-1).

2.7 CPU time
------------

The CI sign-off run of commit a33eb12 (``bash .ci/run`` in a fresh clone with an empty HOME) took 25.9 minutes on 8 cores and 156.5 CPU minutes, and 92.1 minutes and 168.1 CPU minutes under ``taskset -c 0,1``, within the 30 minutes and 200 CPU minutes of DR-16. The benches of the stage's configuration took 18.3 minutes of the 8-core run and the planted faults 6.9 minutes. A second 8-core run, of commit 5981065 with the same circuits and the same figures, took 33.1 minutes and 196.5 CPU minutes with every run about a quarter slower, so the 30 minutes are not held on every run, which is listed as open. The run time of each bench in the 8-core run, from its run folders in build/signoff, is given below.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Minutes
   * - stage (four corners, eight seeds at tt)
     - 12
     - 64.0
   * - agreement
     - 4
     - 24.6
   * - model
     - 4
     - 14.9
   * - decision
     - 3
     - 13.6
   * - comparator (20 seeds at four corners)
     - 80
     - 6.7
   * - stress
     - 5
     - 6.1
   * - settling
     - 4
     - 4.8
   * - crossings
     - 1
     - 3.2
   * - trim
     - 4
     - 1.7
   * - flow (two threads)
     - 1
     - 1.0
   * - startup, stability, noise, logic
     - 13
     - 0.5

The stage still dominates. A stage run takes 5.1 to 5.6 minutes in this run (up to 7.3 in the second), within the 8 minutes of a corner run but above the 4 minutes that the plan gives a seed run, because each seed repeats the whole pick and hold (listed as open). The model and agreement benches take 3.4 to 4.0 and 5.9 to 6.4 minutes a corner, most of it their own stage runs. The earlier run of commit 7a192be took 68.2 minutes and 373 CPU minutes, with other simulations running beside it, and each of its runs took about twice as long. The fourteen attempts on the stage are recorded in the stage bench notes.

2.8 Sine at 9 MHz through the stage
-----------------------------------

The sine bench converts a coherent tone of 9.375 MHz (15 cycles in 64 conversions at 40 MS/s) at -0.5 dBFS on the extracted core, with both paths at trim code 64, after the stage bench's two warm-up edges. Residues and decisions are read as in the stage bench. Each path's residues are fitted against 2 vin(t - tau) - D VR with the gain, an offset for each decision and the delay tau free. Here t is the start of the clock edge, so tau is the input's tracking delay less the lag of the sampling instant behind the edge. The 64 words through an ideal 9-bit back end give the spectrum. The devices are silent in a transient, so the SNDR holds quantisation and distortion only. The run was made by ``make sine-run`` (``signoff sim benches/review.toml sine --corner ss_cold``) on commit d2c2d3c and gave the following.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
   * - Delay tau, A and B (ps)
     - 30.01, 30.12
   * - Gain at code 64, A and B
     - 2.0006, 1.9986
   * - Worst misfit after the fit, A and B (mV)
     - 0.200, 0.222
   * - Residue error after the fit (LSB)
     - 0.142
   * - SNDR of the 10-bit words (dB)
     - 61.16
   * - SNDR of an ideal stage on the same edges (dB)
     - 61.07
   * - SFDR of the words (dBc)
     - 70.63
   * - Image at fs/2 - fin (dBc)
     - -91.40
   * - Tone at fs/2 (dBc)
     - -72.82
   * - SNDR before the back end (dB)
     - 68.92
   * - SFDR before the back end, at fs/2 (dBc)
     - 73.14
   * - Third harmonic before the back end (dBc)
     - -77.22
   * - CPU time in ngspice (min)
     - 23.9

The two paths sample 0.1 ps apart, and the image at fs/2 - fin stays at -91 dBc. The fit has no term that follows the level. A delay that moved by 5 ps over the swing would alone leave 0.22 mV at the steepest points of the sine, where the residue moves by 44.5 mV/ns, but the largest misfits sit near the ends of the swing, where the slope is small. The stage's own third harmonic is -77 dBc before the back end. Quantisation holds the SNDR of the words near 61 dB, and an ideal stage on the same edges gives no more. The tone at fs/2 comes from the differences between the two paths' offsets, since the ideal stage has none.

Four of the 64 decisions differ from those of ideal comparators at the edge. The comparators latch about 1.6 ns after the edge, when the input has moved by up to 34 mV at this frequency, and those four residues stay within 0.26 V, inside the redundancy of the stage.

2.9 Model, agreement and logic
------------------------------

The model bench takes each path's parameters from block runs at the corner (the stage at code 64 with 8 levels a path, the trim, stability, switch, comparator and noise decks, and the stability deck's configuration stepped by 0.8 V for the slew rate), picks the codes with the trim procedure from the model's own back-end codes and converts a coherent tone. The agreement bench takes the same parameters without those that DC levels at code 64 do not use, and compares the model with a transistor run at 16 other levels, in an order in which path A always takes a full 0.8 V step (DR-14). The figures below are from the CI sign-off run of commit 7a192be. The datasheet gives every parameter and the spectra.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - SNDR (dB)
     - 58.66
     - 58.98
     - 58.50
     - 57.98
   * - SFDR, stretch (dBc)
     - 71.44
     - 73.26
     - 73.47
     - 69.93
   * - Largest model less transistor residue (mV)
     - 0.135
     - 0.161
     - 0.173
     - 0.195
   * - Closed-loop natural frequency (GHz) and damping
     - 0.183, 0.733
     - 0.210, 0.992
     - 0.156, 0.784
     - 0.197, 0.652
   * - Slew rate (V/ns)
     - 0.191
     - 0.133
     - 0.161
     - 0.244

Over the agreement's 16 levels the model's settling leaves under 1 uV at every corner, and the differences come from the fit of the parameter run, whose 8 levels a path leave misfits of 0.01 mV to 0.12 mV in the stage bench's own fits of the same run, and from the part of the memory that the fit does not carry. The transistors' settling error at ss_hot is 0.012 mV (settling bench), well below the 0.33 mV of the plan's DR-14 case, because the loop now settles for 22 ns at a beta fu of 93 MHz.

The logic bench ran 1065 words against the model with 229 trim changes and found no failure, the reset test found no unknown output, and the flow closed with 0.209 ns and 0.134 ns of hold slack at the slow and fast corners and no violation. The planted logic fault, which loads the codes at the edge that starts amplification, was caught with 475 failures in its own run. The planted circuit fault, which loses one 2 um finger of path B's p-side summing switch, moves path B's residue offset by 6.6 mV and drops the model's SNDR to 43.9 dB at tt and 42.2 dB at ff_hot (model bench runs of the fault's own checks).
