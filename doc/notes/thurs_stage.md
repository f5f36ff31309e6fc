# thurs_stage notes

## Operating point of the whole stage

The first stage runs stopped before the transient began: every Newton method of ngspice (gmin stepping, source stepping, the pseudo-transient start) failed and the node voltages went to NaN. Each block had converged alone with nodesets. In the stage, reset left path B with every switch open, so its summing-side plates, trim bridge nodes and CS plates had no DC path, and the switched-capacitor CMFB and the level shift of the OTA float by design. Adding either the path B trim arrays or the CMFB to an otherwise converging netlist was enough to fail.

Two changes fixed it. The clock generator now holds both paths sampling while rst_n is low, so every plate of the core has a defined level during reset. The remaining floating nodes are charge states, not DC solutions, so the stage benches start the transient with `uic` from the initial conditions in `benches/stage_start.spice` (vcmi and its decoupling, the CMFB control node, the summing nodes and the outputs) and let reset and two warm-up samples settle the rest. The first residue of the stage run then follows 2 Vin - D VR on both paths.

## Relaxed tolerance

A run with `reltol=1e-3` to save time stopped at 87.5 ns with "timestep too small" on the dvdd source. The stage benches keep `method=gear reltol=1e-4`.

## Residue memory read as gain

The stage bench converted its levels in one fixed order, in which each path B sample followed a path A sample of about -0.9 times its level. A memory of the previous sample then read as a gain error of -0.14% on path B, the pick set code 60 against 64 on path A, and the residue error came to 0.5 LSB at tt. The bench now gives each path predecessors of both signs in an order that leaves the previous residue and decision nearly independent of the sample's own level and decision, and the fit carries both as terms of their own (thurs/residue.py).

## Memory from the previous decision

With those terms in the fit the misfit at tt fell from 120 uV rms to 9 uV rms. The residue moves by +0.2 mV per step of the previous sample's decision (D of the other path), and by about 0.03% of the previous residue. The decision term is carried by the OTA inputs while both summing-node switches are open. When the amplifying path's summing-node switch (xmsum* in thurs_switches) turns off, its channel charge divides between the OTA input and the path's own network, and that network's impedance depends on which DAC switches hold its CS halves (PMOS to vrefp, NMOS to vrefn). At tt a differential charge of about -0.7 mV times D then stays on the floating OTA inputs until the next path's summing-node switch closes, and it adds to that path's residue. For D = 0 both sides see one PMOS and one NMOS, and the charge is close to zero. At ss_cold the gate edge is slower and the charge stays under 0.1 mV. Moving the input step ahead of the new path's tracking left the term unchanged, so it does not come through the input. A short across the OTA inputs that is closed while the summing-node switches turn off removes it.

## Slow recovery from the start of a run

The stage benches start from initial conditions because the switched-capacitor nodes have no operating point. With only vcmi, the CMFB node and the outputs set, the first 0.5 us of every run settled the vcmi buffer (the follower gate slewed from 0 V and vcmi recharged 38 pF with 25 uA), the OTA level shifts and the CMFB. The benches read that as memory and gain error. The start file now sets every capacitor that holds a level for longer than a phase, with the bias nodes set to their tt operating point.

## Recovery after reset

With those initial conditions every residue of the stage bench, from the first judged sample (the third edge after rst_n rises, 57 ns later), lies within 20 uV of its path's fit at tt and at ss_cold, and no trend with time shows. A run at tt that asserted rst_n for 52 ns after 12 samples converted the second sample after the release (32 ns after it) within 15 uV of the fit, and the first within 0.1 mV, because its predecessor is the residue left in reset. The same run at ss_cold matched the residues after the start within 33 uV from the second sample and within 5 uV after 0.2 us. vcmi moves by about 1.4 mV when reset is released and recovers in about 0.1 us, and in steady state it varies by less than 0.05 mV from one sampling instant to the next.

Those runs used the schematic core. On the extracted core the first judged sample lies 19 uV off a fit of the other samples at tt and 98 uV off at ss_cold, inside the scatter of the next five samples (up to 116 uV), while the second warm-up sample is still 3.9 mV off at ss_cold (stage bench notes, section 6). The stage therefore converts from the third clock edge after rst_n rises, 57 ns later, at both corners.

From a supply ramp with every capacitor empty, vcmi itself takes 0.49 us at tt and 0.64 us at ss_cold to come within 1 mV, because the follower's 45 uA recharges 38 pF. A chip sees that once at power-up, and the benches skip it through their initial conditions.

## Step control

Device evaluation is 89% of a stage run, and of about 400 accepted time points in a 25 ns phase 260 fall in the 2.2 ns after the rising clock edge, where the clock generator, comparators, sub-DAC and bootstraps switch one after the other, 100 after the falling edge and 40 in the rest. About a quarter of the attempted points are rejected. With `method=trap` the run took 26% fewer Newton iterations than with gear and moved no residue by more than 5.4 uV over 16 samples, against the 20 uV allowed. reltol stays at 1e-4.

A stage run at tt took 10.7, 13.8 and 12.0 CPU minutes in three runs (the spread follows the load of the machine), against 17.5 before. It simulates 52 phases at about 13 s each: a pick of 8 levels a path and a hold of 16 levels a path, each behind two warm-up phases. The hold alone takes about 7 minutes, so 8 minutes cannot be met with a pick on top of it at this cost per phase. A mismatch seed holds the 8-level set too and took 7.8 to 9.4 CPU minutes. Where the codes stay at 64 and the corner is the pick's own, the hold now continues the pick's run, and a run at tt takes 8.4 to 8.8 CPU minutes (the stage bench cost notes, section 2).
