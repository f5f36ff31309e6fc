# thurs_stage notes

## Operating point of the whole stage

The first stage runs stopped before the transient began: every Newton method of ngspice (gmin stepping, source stepping, the pseudo-transient start) failed and the node voltages went to NaN. Each block had converged alone with nodesets. In the stage, reset left path B with every switch open, so its summing-side plates, trim bridge nodes and CS plates had no DC path, and the switched-capacitor CMFB and the level shift of the OTA float by design. Adding either the path B trim arrays or the CMFB to an otherwise converging netlist was enough to fail.

Two changes fixed it. The clock generator now holds both paths sampling while rst_n is low, so every plate of the core has a defined level during reset. The remaining floating nodes are charge states, not DC solutions, so the stage benches start the transient with `uic` from the initial conditions in `benches/stage_start.spice` (vcmi and its decoupling, the CMFB control node, the summing nodes and the outputs) and let reset and two warm-up samples settle the rest. The first residue of the stage run then follows 2 Vin - D VR on both paths.

## Relaxed tolerance

A run with `reltol=1e-3` to save time stopped at 87.5 ns with "timestep too small" on the dvdd source. The stage benches keep `method=gear reltol=1e-4`.
