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

The figures below come from the CI sign-off run of 2026-12-21 (`bash .ci/run` in a fresh clone of commit 6cb63f5), which printed each row of the specification at each corner. Rows of the stage-level benches (stage, decision, settling) simulate the extracted core with the other blocks as schematic netlists, and the trim rows the extracted core alone; every other row simulates the schematic. Mismatch is simulated only where the row says so.

| Row | Bench | Netlist | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|---|
| Gain error after trim (%) | stage | extracted core | at most 0.2 | 0.023 | 0.020 | 0.014 | 0.007 |
| Residue error, both paths, 8 levels (LSB) | stage | extracted core | 0.5 at tt, 1.0 | 0.305 | 0.344 | 0.362 | 0.433 |
| Power, 40 MS/s (mW) | stage | extracted core | at most 4 | 1.438 | | | |
| Gain mismatch after trim, 8 seeds (%) | stage | extracted core | at most 0.1 | 0.070 worst | | | |
| Offset difference, untrimmed, 8 seeds (mV) | stage | extracted core | at most 0.5 | 0.729 worst (missed) | | | |
| Comparator threshold shift inside the stage (mV) | decision | extracted core | at most 13 | 7 | 6 | | 6 |
| Settling error, 0.8 V step, 40 MS/s (mV) | settling | extracted core | at most 0.4 | 0.028 | 0.036 | 0.012 | 0.038 |
| Settling error, 50 MS/s, stretch (mV) | settling | extracted core | at most 0.4 | 0.027 | 0.234 | 0.349 | 0.075 |
| Comparator threshold error, 20 seeds (mV) | comparator | schematic | at most 40 | 22.9 | 20.6 | 24.5 | 22.9 |
| Trim range about code 64 (%) | trim | extracted core | at least 1.5 | 1.861 | 1.862 | 1.862 | 1.859 |
| Largest trim step (%) | trim | extracted core | at most 0.05 | 0.0355 | 0.0353 | 0.0353 | 0.0358 |
| Loop phase margin (deg) | stability | schematic | at least 60 | 66.8 | 76.1 | 69.2 | 62.5 |
| CM loop phase margin (deg) | stability | schematic | at least 45 | 48.8 | 52.8 | 52.6 | 47.1 |
| Bias start-up (us) | startup | schematic | at most 2 | 0.098 | 0.119 | 0.116 | 0.078 |
| Smallest bootstrap stress margin (mV) | stress | schematic | at least 0 | 39 | 33 | 28 | 39 |
| Input noise, estimate from .noise and kT/C (uV rms) | noise | schematic | none | 181.8 | 168.2 | 193.6 | 208.3 |

The drawn core's own sign-off (`signoff/thurs_core.toml`, same run) passes DRC and LVS, with a largest trim step of 0.0353% to 0.0358% on the extracted core over the four corners and a largest coupling of 0.0397 fF from a trim bit net to a summing-side plate, against 0.05 fF. The crossings bench holds the OTA headroom at 52.7 mV (ss devices, bcs resistors, 1.14 V, 85 C) and the gap between the amplify phases at 0.317 ns to 0.355 ns (ff at 1.26 V and -20 C, ss with bcs passives at 1.14 V and 85 C). The bootstrap stress rows are also held at ff, 1.26 V and -20 C, with 40 mV of margin.

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise figure is an estimate from .noise of the amplifying configuration plus the sampled kT/C. SNDR, SFDR and the model's agreement with the transistors need the real-number model, which is not built yet. Every row that is not met, every plan figure that is missed and every part not built yet is listed in `signoff/pending`, which CI prints.

The stage bench runs one ngspice process per corner and seed. It converts 8 levels on each path at 40 MS/s with trim code 64 at 1.2 V and 27 C, picks each path's code from the fitted gain, and then converts the same 8 levels on each path at the corner's supply and temperature with the picked codes. Each path's predecessors take both signs in a varied order, and the fit carries the previous residue and decision as terms of their own, so each path's memory coefficient and DAC step are printed. The residue error is taken against 2 Vin - D VR with the decision that the stage itself made, after the path's offsets are removed, and is given in 10-bit LSB at the input (0.78 mV). A mismatch seed is judged on its gain mismatch after trim and on its untrimmed offset difference, from the run at codes 64.

The time of each bench in the CI run, from its run folders in `build/signoff` (`python3 -m thurs.runtimes`, printed after the sign-off), is given below. The runs are single-threaded, and their wall time stands for CPU time within the machine's load.

| Bench | Runs | Minutes |
|---|---|---|
| stage (4 corners and 8 seeds at tt) | 12 | 180.2 |
| decision | 3 | 32.6 |
| comparator (20 seeds at 4 corners) | 80 | 18.7 |
| stress | 5 | 16.5 |
| settling | 4 | 12.8 |
| crossings | 1 | 7.9 |
| trim | 4 | 4.0 |
| startup, stability, noise | 12 | 0.8 |
| core sign-off (trim, coupling) | 8 | 4.6 |

In all the run took 42.7 minutes on 8 cores and 263 CPU minutes by `time`, against a budget of 30 minutes and 200 CPU minutes, which is listed as open. With eight runs side by side each stage run takes about 1.7 times as long as alone, 15.6 minutes at tt for its pick and hold.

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
