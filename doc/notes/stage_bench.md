# Stage bench cost notes

## 1. Where the time goes

The stage bench simulates 891 PSP instances (extracted core 256, sub-DAC 206, clock generator 150, switches 96). At tt a 25 ns phase costs about 15 CPU seconds. ngspice takes about 190 accepted time points a phase, clustered after the rising and the falling clock edge, rejects about a quarter of the points it tries, and needs about 4.2 Newton iterations a point. Device evaluation takes 84% of the run, the matrix factor 9% and the solve 2%.

A run simulates a pick (reset, two warm-up phases, then 8 levels a path at code 64, at 1.2 V and 27 C) and a hold at the picked codes and the corner's supply and temperature. At every corner and seed the hold repeats the pick's plan from reset (18 phases); where the codes stay 64 and the corner is the pick's own 1.2 V and 27 C the pick is the hold (section 8).

## 2. Attempts

The target is 8 CPU minutes (480 s) for `signoff sim signoff/thurs.toml stage --corner tt --samples 0`. Each attempt was judged by that full run, or by a pick-length run (reset, two warm-up phases, 8 levels a path at code 64) against the pick of the reference run. CPU seconds are the user time of the command, or of ngspice for a pick-length run. A residue move is the largest change of a judged residue against the reference run, over samples whose levels and predecessors are the same in both runs. The CPU time of one run moves by about 10% with the load of the machine, so the pick-length runs also give Newton iterations.

The attempts are listed in the following table.

| No. | Change | Run | CPU s | Newton iterations | Largest residue move | Result |
|---|---|---|---|---|---|---|
| 0 | Reference (TMAX 0.5 ns, trap, chgtol 3e-14) | full | 831 | | | codes 64 and 64 |
| 1 | One run, trim bits stepped in each path's sampling phase after its last pick sample, hold straight after | full | 782 | | 118 uV in the pick, 6.4 mV in the hold | rejected, section 3 |
| 2 | Hold continues the pick's run where codes, supply and temperature equal the pick's | full | 515 | | 0 uV, every printed figure unchanged | kept |
| 3 | Reference for the pick-length runs | pick length | 298 | 21258 | | |
| 4 | TMAX 1 ns | pick length | 287 | 20316 | 1.2 uV | kept |
| 5 | TMAX 2.5 ns | pick length | 284 | 20106 | 1.2 uV | not taken, 1% over attempt 4 |
| 6 | TMAX 1 ns, abstol 0.1 nA, vntol 10 uV | pick length | 257 | 19790 | 1.2 uV, 0.1 uV against attempt 4 | kept |
| 7 | Attempts 2 and 6, run ending 0.1 ns after the last edge | full, two runs | 529 and 505 | | 6 uV | kept |
| 8 | Reference for attempts 9 to 12 on the extracted core, six runs side by side | pick length | 393 | 23720 | | |
| 9 | KLU in place of Sparse 1.3 | pick length | | | | rejected, ngspice stopped without output after 332 s |
| 10 | trtol 10 (default 7) | pick length | 381 | 21651 | 6.3 uV | not taken, 3% |
| 11 | reltol 2e-4 | pick length | 333 | 19950 | 12.4 uV | rejected, section 8 |
| 12 | reltol 3e-4 | pick length | 307 | 18140 | 32.2 uV | rejected |
| 13 | Holds of 8 levels a path at every corner | full, 9 runs | | | | kept, section 8 |
| 14 | A seed's hold of the pick's first 4 levels a path, its gain change fitted to the residue moves | full, 9 runs | | | | rejected, section 8 |

With attempt 7 the run at tt costs 8.4 to 8.8 CPU minutes against 13.9, and the target is not met. Its two runs printed the same figures. No printed figure moved by more than a 6 uV residue move explains. The zero offsets and decision memories moved by up to 1.7 uV, the gain errors by up to 0.0004%, and offset_difference_mv by 0.34 uV (0.057177 against 0.056838). A shorter hold would meet the target but moves the figures (section 5).

The ss_cold run of the same bench (two runs, TMAX 0.5 ns) took 820 CPU s, codes 64 and 63.

## 3. A trim change in the middle of a run

In attempt 1 the run paused after each path's last pick sample, the path's code was picked from its own samples, and its trim bits stepped (50 ps edge) 10 ns into its next sampling phase, while the other path amplified. The pick gave code 63 for path B, which toggles all seven bits. Path A's residue amplified during that change moved by 6.4 mV, and every later residue of path A stayed 0.35 mV to 0.38 mV lower than in a hold from reset, with no decay over 0.8 us. The change leaves charge on a node that no phase resets (not identified), so a hold that follows a code change in the same run does not measure the offset of a trimmed stage, even if no judged sample amplifies during the change. Holds at changed codes therefore start from reset.

The design review's rule that trim outputs change only while their path samples does not cover this, because the other path amplifies at that time and takes the kick, and because the offset stays.

## 4. Input step during amplification

Each residue also depends on the input step that the other path samples during its amplification (3 ns after the clock edge). At tt path A moves by -0.10 mV to -0.13 mV and path B by -0.22 mV to -0.29 mV per volt of that step, and at ss_cold by -0.10 mV and -0.18 mV. The fit has no term for it, so its misfit reaches 87 uV at tt, and the fitted gain depends on the level set. The same 8 samples of path B give a gain error of -0.013% alone, and -0.051% as part of the 16-level fit. With the step as a seventh term the misfit halves (44 uV on path B) and the two fits read -0.081% and -0.074%.

Attempt 1's pick sample of path B at edge 17 moved by 118 uV only because the next level differed (0.16 V instead of -0.31 V). A paused and resumed run moved no residue by more than 0.6 uV, paused either 50 ps before a clock edge or 5 ns after one.

## 5. Shorter hold level sets

The first k levels of each path in a hold are the same samples, with the same predecessors, as a hold of k levels, so shorter sets were judged on the reference run's hold samples without new runs. Every set from 8 levels a path keeps at least two samples of each decision, and the smallest singular value of its fit matrix stays above 0.14 V.

The figures of the shorter sets are listed in the following table.

| Levels a path | gain_error_pct | gain_mismatch_pct | offset_difference_mv | residue_error_lsb | memory_b_pct |
|---|---|---|---|---|---|
| 8 | 0.0130 | 0.0087 | 0.0514 | 0.351 | 0.0429 |
| 10 | 0.0463 | 0.0498 | 0.0715 | 0.335 | 0.0754 |
| 12 | 0.0479 | 0.0554 | 0.0642 | 0.336 | 0.0756 |
| 14 | 0.0524 | 0.0573 | 0.0625 | 0.352 | 0.0714 |
| 16 | 0.0513 | 0.0523 | 0.0569 | 0.342 | 0.0696 |

With attempt 7, 12 levels a path would cost about 27.5 phases, or about 400 CPU s. The figures of the shorter sets move by more than a 20 uV residue move explains, because of the unmodelled input step (section 4), so the hold keeps its 16 levels.

## 6. Warm-up phases

The first residue after reset has the reset state, not a measured residue, as its predecessor, so at least one warm-up phase is needed. Against the hold fit of its own run, path B's residue at the second edge after reset (the second warm-up phase) lies 114 uV off at tt and 3.9 mV off at ss_cold, where the first residue after reset (0.39 V for a -0.3 V input) is not yet a residue at all. Both warm-up phases stay. Leaving each early sample out of its own fit shows the first judged sample (third edge) 19 uV off at tt and 98 uV off at ss_cold, against up to 116 uV for the next five samples, so at ss_cold the fit's scatter cannot tell whether a third warm-up phase would help.

## 7. Mismatch seeds

A seed is judged on gain mismatch after trim and on the offset difference, and holds the pick's 8 levels a path. At codes 64 it needs the pick's run only. Otherwise the hold runs from reset at the trimmed codes, because a code change within the run shifts the offsets (section 3). A plan of fewer than 8 levels a path leaves the 6-term fit without a check of its misfit (the residue module asks for 2 samples more than terms), and the gain it reads depends on the levels (section 4), so the seed plan is unchanged.

`signoff sim signoff/thurs.toml stage --corner tt --samples 2 -j 1` took 1572 CPU s for the nominal run and two seeds. The two seeds picked codes 63 and 62, and 63 and 61, so each ran pick and hold from reset (39 phases), about 8.6 and 9.9 minutes each by the log times. They read gain mismatch 0.0117% and 0.0158% and offset difference 0.056 mV and 0.488 mV.

## 8. Eight levels a path at every corner

The hold at every corner and seed now repeats the pick's 8 levels a path in the pick's order, 18 phases in place of 34 at a corner. Every decision still appears at least twice a path, and each path's predecessors take both signs. The level sets differ in their figures only through the input step of section 4, which neither set fits.

Attempt 11 (reltol 2e-4) was tried on the whole bench: `signoff sim signoff/thurs.toml stage --corner tt --samples 8 -j 5` took 77.0 minutes for its nine runs by the run folders' times, with five runs sharing the machine, 12.4 minutes for the nominal run (codes 64 and 62, pick and hold) and about 8 minutes for each seed with a 10-phase hold. Against the same plan at reltol 1e-4 it moved the offset difference of seed 2 by 34 uV (0.340 mV against 0.374 mV) and the gain mismatch of seed 1 by 0.005%, so reltol stays at 1e-4.

Every stage run used to save every node. The save list was sent once at the start of the session, and the `delete all` that each run sends to clear old stop points also drops it. The list is now sent after `delete all`, and a run at tt printed the same figures to the last digit. In the CI sign-off run of commit 6cb63f5 the stage's 12 runs took 180.2 minutes of run time, the run at tt 15.6 minutes for its 36 phases, or 26 s a phase against about 15 s for one run alone (section 1), because eight runs shared the machine.

Attempt 14 gave a seed a hold of only the pick's first 4 levels a path, and took each path's gain after trim as the pick's gain plus the gain change fitted to the residue moves, sample by sample, with the DAC step moving in proportion. On seed 3, whose path B moved from code 64 to 63 while path A stayed at 64, the moves did not fit (0.13 mV and 0.15 mV of misfit), because path B's code also moves path A through the trim arrays' cross-path coupling (core notes). A full 8-level hold of the same seed gave gain changes of 0.066% and 0.046% where the short fit gave 0.021% and 0.031%, and a gain mismatch after trim of 0.075% against 0.045%. The seeds therefore hold the whole plan again.

