# THURS

THURS is the first stage of a 10-bit, 40 MS/s pipelined ADC for image-sensor readout, delivered as a hard macro on IHP SG13G2. It is a double-sampled 1.5-bit stage: two capacitor paths, A and B, share one OTA, and while one path samples the input the other amplifies its residue for the next stage. A shared bottom-plate switch, opened by a short pulse from the rising clock edge, sets the sampling instant of both paths, so clock skew between the paths never reaches the samples. Each feedback capacitor has a 7-bit trim array, and the trim codes are pins.

The stage runs from 1.14 V to 1.26 V at -20 C to 85 C with a 0.8 Vpp differential full scale. Its residue is Vres = 2 Vin - D VR, with VR = 0.4 V and D in {-1, 0, +1} from two comparators at +-VR/4.

## 1. Block diagram

```
            vrefp vrefn vcm                      trima[6:0] trimb[6:0]
               |    |    |                            |          |
 vinp ----+----+----+----+------------------------+---+----------+--+
 vinn --+ |   thurs_core (drawn): CS, CF and trim  |                 |
        | |     arrays of both paths, input and    |-- thurs_ota ---+--- voutp
        | |     bottom-plate switches, Ss          |   thurs_cmfb   |--- voutn
        | |   thurs_switches: bootstraps, flip,    |   thurs_bias   |
        | |     summing-node and DAC switches      |                |
        | +-> thurs_comparator +VR/4   | thurs_subdac               |
        +---> thurs_comparator -VR/4 --+                            |
                   ^ thurs_ladder              ^                    |
 clk, rst_n --> thurs_clockgen (sg13g2 cells) -+--> phases, Ss pulse, latch clock
                                                        dh, dl, pha -->
```

Each block is one SPICE subcircuit in `circuit/`. The top, `circuit/thurs_stage.spice`, instantiates the blocks and holds the estimated wire loads of the nets between the schematic blocks. The core thurs_core is drawn by the Magic script `layout/thurs_core.tcl`, and every stage-level bench simulates its extracted netlist.

## 2. Results

The datasheet, `doc/datasheet.rst`, gives every row of the specification at each corner with the bench and netlist that made it, the model's parameters and spectra, the logic and the curves. Its figures come from the CI sign-off run of 2026-12-21 (`bash .ci/run` in a fresh clone of commit 7a192be). The binding rows of that run are summarised below, worst over the corners. The stage-level benches simulate the extracted core with the other blocks as schematic netlists, the model takes its parameters from block runs on the same netlists at each corner, and mismatch is simulated only where the row says so.

| Row | Bench | Limit | Worst | Where |
|---|---|---|---|---|
| Gain error after trim (%) | stage, extracted core | at most 0.2 | 0.023 | tt |
| Gain mismatch after trim, 8 seeds (%) | stage, extracted core | at most 0.1 | 0.070 | tt, seed 3 |
| Offset difference, untrimmed, 8 seeds (mV) | stage, extracted core | at most 0.5 | 0.729 (missed) | tt, seed 3 |
| Comparator threshold error, 20 seeds (mV) | comparator, schematic | within 40 | 24.5 | ss_hot |
| Settling error, 40 MS/s (mV) | settling, extracted core | at most 0.4 | 0.038 | ff_hot |
| Power (mW) | stage, extracted core | at most 4 | 1.438 | tt |
| SNDR at 8.975 MHz, -0.5 dBFS (dB) | model | at least 56 | 57.98 | ff_hot |
| Residue error (LSB) | stage, extracted core | 0.5 at tt, 1.0 | 0.305, 0.433 | tt, ff_hot |
| Model against transistors (mV) | agreement | at most 0.5 | 0.195 | ff_hot |
| Trim range, largest step (%) | trim, extracted core | 1.5, 0.05 | 1.859, 0.0358 | ff_hot |
| Loop and CM loop phase margin (deg) | stability, schematic | 60, 45 | 62.5, 47.1 | ff_hot |
| Bias current start-up (us) | startup, schematic | at most 2 | 0.119 | ss_cold |
| Logic bench failures, unknowns after reset | logic, Icarus | 0, 0 | 0, 0 | |
| Flow slack slow, fast (ns), violations | flow | 0, 0, 0 | 0.209, 0.134, 0 | |
| SFDR, stretch (dBc) | model | at least 70 | 69.93 (missed) | ff_hot |
| Settling at 50 MS/s, stretch (mV) | settling, extracted core | at most 0.4 | 0.349 | ss_hot |

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise of the model is an estimate from .noise of the amplifying configuration plus the sampled kT/C. Every row that is not met, every plan figure that is missed and every finding still open is listed in `signoff/pending`, which CI prints.

The stage bench runs one ngspice process per corner and seed. It converts 8 levels on each path at 40 MS/s with trim code 64 at 1.2 V and 27 C, and picks each path's code with the trim procedure from the residues quantised by an ideal 9-bit back end, as a tester reads them. It then converts the same 8 levels on each path at the corner's supply and temperature with the picked codes. Each path's predecessors take both signs in a varied order, and both the procedure and the stage's own fit carry the previous residue and decision as terms of their own. The residue error is taken against 2 Vin - D VR with the decision that the stage itself made, after the path's offsets are removed, and is given in 10-bit LSB at the input (0.78 mV). A mismatch seed is judged on its gain mismatch after trim and on its untrimmed offset difference, from the run at codes 64.

The CI's wall and CPU time, on 8 and on 2 cores, and the run time of each bench (`python3 -m thurs.runtimes`, printed after the sign-off) are given in section 2.7 of the design review findings. The 30 minutes that CI aims at are not held on every run and are listed as open.

## 3. Use

The sign-off tool `signoff` is needed to build and check the design; it runs every bench at every corner and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

Run the stage at typical and print its figures:

```
make stage
```

Run the tests and the whole sign-off, as CI does:

```
make test
```

The drawn core, thurs_core, is built by `make layout` from its Magic script `layout/thurs_core.tcl` into `build/gds/` (`make test` builds it first), and `signoff/thurs_core.toml` signs it off alone: DRC, LVS, the trim bench on its extracted netlist and the bit-net coupling of DR-13. `make png` draws `doc/thurs_core_layout.png`. Every bench of `signoff/thurs.toml` simulates the core's extracted netlist.

The real-number model of both paths is in `model/` and the logic in `rtl/`. `make model` runs the model on a typical parameter file, `make model-seeds` runs the model bench over the eight mismatch seeds at tt, `make logic` runs the logic bench and reset test in Icarus, and `make flow` runs the logic through the OpenROAD flow. `make plots` makes the bench runs behind the datasheet's curves and draws them into `doc/`. The datasheet is `doc/datasheet.rst`.

One bench at one corner is `make bench BENCH=stability CORNER=ss_hot`. `make review` runs the design-review benches (sequence, trim change and the block benches at the four corners) `make crossings` each block's shortest bench at the crossings of the ranges, and `make sine-run` a 9 MHz sine through the stage at ss_cold, all recorded in `doc/design_review.rst`. The tools needed are ngspice, Magic, Netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts under `FLOW_HOME`, signoff, GNU make, Python 3 with the packages in `requirements.txt`, and the IHP SG13G2 kit under `PDK_ROOT`.
