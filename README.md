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

Each block is one SPICE subcircuit in `circuit/`. The top, `circuit/thurs_stage.spice`, instantiates the blocks and holds the estimated wire loads of the nets between them. The core thurs_core is drawn by the Magic script `layout/thurs_core.tcl`, and every stage-level bench simulates its extracted netlist.

## 2. Results

Every figure below is from the schematic: the blocks' SPICE netlists with the kit's devices, estimated wire loads and no extracted layout. Each was printed by `signoff sim` on 2026-12-20 with the bench named in the table, at the corner of its column, without mismatch unless the row says so. The two rows with 8 seeds come from the CI sign-off run of the same date, which repeated every other stage figure exactly.

The table lists the rows of the specification and the main function on transistors.

| Row | Bench | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| Gain error after trim (%) | stage | at most 0.2 | 0.022 | 0.053 | 0.086 | 0.039 |
| Residue error, both paths, 16 levels (LSB) | stage | 0.5 at tt, 1.0 | 0.499 | 0.237 | 0.310 | 1.059 (missed) |
| Power, 40 MS/s (mW) | stage | at most 4 | 1.37 | | | |
| Gain mismatch after trim, 8 seeds (%) | stage | at most 0.1 | 0.2436 worst of 8 seeds (missed) | | | |
| Offset difference, untrimmed, 8 seeds (mV) | stage | at most 0.5 | 1.04 worst of 8 seeds (missed) | | | |
| Settling error, 0.8 V step, 40 MS/s (mV) | settling | at most 0.4 | 0.0016 | 0.0026 | 0.0007 | 0.0081 |
| Settling error, 50 MS/s, stretch (mV) | settling | at most 0.4 | 0.0011 | 0.0225 | 0.0044 | 0.0218 |
| Comparator threshold error, 20 seeds (mV) | comparator | at most 40 | 22.9 | 20.6 | 24.5 | 22.9 |
| Trim range about code 64 (%) | trim | at least 1.5 | 1.905 | 1.903 | 1.903 | 1.907 |
| Largest trim step (%) | trim | at most 0.05 | 0.0341 | 0.0341 | 0.0341 | 0.0341 |
| Loop phase margin (deg) | stability | at least 60 | 67.5 | 76.7 | 69.9 | 63.1 |
| CM loop phase margin (deg) | stability | at least 45 | 56.6 | 60.0 | 60.0 | 55.4 |
| Loop beta fu (MHz) | stability | | 115.8 | 104.0 | 93.4 | 135.2 |
| Bias start-up (us) | startup | at most 2 | 0.093 | 0.114 | 0.107 | 0.073 |
| Input noise, estimate from .noise and kT/C (uV rms) | noise | none | 179.7 | 166.3 | 191.8 | 205.7 |

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise figure is an estimate from .noise of the amplifying configuration plus the sampled kT/C. SNDR, SFDR and the model's agreement with the transistors need the real-number model, which is not built yet. Every row that is not met and every part not built yet is listed in `signoff/pending`, which CI prints.

The stage bench runs one ngspice process per corner and seed. It converts 16 levels on each path at 40 MS/s with trim code 64 at 1.2 V and 27 C, picks each path's code from the fitted gain, and then converts again at the corner's supply and temperature with the picked codes. The residue error is taken against 2 Vin - D VR with the decision that the stage itself made, after the path's mean offset is removed, and is given in 10-bit LSB at the input (0.78 mV).

Measured CPU time of one run on one core: a 190 ns stretch of the stage took 200 s, so one stage run (about 1.4 us in all) takes about 25 CPU minutes, against a target of 8. The comparator bench takes about 9 s a seed, the trim bench about 2.7 minutes, and the other block benches under 2 minutes each.


## 3. Use

The sign-off tool `signoff` must be installed; it runs every bench at every corner and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

Run the stage at typical and print its figures:

```
make stage
```

Run the tests and the whole sign-off, as CI does:

```
make test
```

The drawn core, thurs_core, is built by `make layout` from its Magic script `layout/thurs_core.tcl` into `build/gds/` (`make test` builds it first), and `signoff/thurs_core.toml` signs it off alone: DRC, LVS, the trim bench on its extracted netlist and the bit-net coupling of DR-13. `make png` draws `doc/thurs_core_layout.png`. Every bench of `signoff/thurs.toml` simulates the core's extracted netlist.

One bench at one corner is `make bench BENCH=stability CORNER=ss_hot`. The tools needed are ngspice, signoff, GNU make, Python 3 with the packages in `requirements.txt`, and the IHP SG13G2 kit under `PDK_ROOT`.
