# Sign-off

`signoff run signoff/zamreg.toml` judges every row of the locked limits (signoff/zamreg.limits.toml, an
unchanged copy) and the project's own rows in signoff/zamreg.toml. Every row simulates the core's extracted
netlist (its layout key), with the other blocks as schematics. `signoff run signoff/core.toml` judges the drawn
core alone: DRC, LVS, extraction, the row core_gain on benches/core_gain.spice, and the planted layout fault.
signoff/pending lists what is not met or not built yet; CI prints it before the run.

## Runs and time

The last whole run of `.ci/run` on a clean clone, at commit 5cc2a2b on 8 cores with an empty HOME and
../shared beside it, took 99 min 29 s: `signoff run signoff/core.toml` 32 s and `signoff run
signoff/zamreg.toml -j 8` 5876 s (its faults 522 s); verdicts SIGNOFF PASS for core and SIGNOFF OPEN for
zamreg, the lock compared (2 of 2). For about its first 40 minutes `make crossings` (4 simulations at once)
and up to three scratch simulations ran beside it on the same 8 cores, so its times are high, and they are not
a measure of the cells' cost. The landing check's run at 0af948d took 4675 s in all, and the clean-clone run at
0af948d here 4820 s. README.md and doc/datasheet.md are taken from the 5cc2a2b run. That is over the 30 minutes CI
aims at (the limit is 120).

The simulations took about 636 CPU-minutes in 565 runs by the measure below, against 505 in the clean-clone run
at 0af948d and 356 at 95b3608. Of the 565, aok_threshold's 402 runs of the bias alone (200 samples
at two corners and the nominal runs) take 31 CPU-minutes. In the clean-clone runs at 0af948d and
95b3608 the regulator decks ran about 1.3 times as long a run (regulate 188 s against 146 s, iq 54 s against
34 s); the 19 rppd units of the rail monitor are the likely cost, not measured one at a time. Most of
the time is in the transient benches that calibrate (rampup, trim, offset, trim_edges, startup, regulate).
The time of each run is the difference between the modification times of its deck (run.sp) and its log
(run.log), or of a command bench's command.log.cmd and command.log, under build/signoff/zamreg/spec of the
clean clone, read after the run.

| bench | runs | mean s | longest s | CPU-min |
|---|---|---|---|---|
| rampup | 22 | 435 | 802 | 159.5 |
| trim | 24 | 338 | 398 | 135.4 |
| offset | 16 | 313 | 332 | 83.5 |
| trim_edges | 16 | 170 | 179 | 45.2 |
| loop | 18 | 140 | 317 | 42.0 |
| release | 6 | 363 | 387 | 36.3 |
| aok_threshold | 402 | 5 | 5 | 30.6 |
| startup | 7 | 231 | 239 | 27.0 |
| zout | 18 | 47 | 112 | 14.1 |
| regulate | 3 | 272 | 294 | 13.6 |
| line_window | 1 | 678 | 678 | 11.3 |
| model_line | 1 | 581 | 581 | 9.7 |
| model | 1 | 560 | 560 | 9.3 |
| lstep | 3 | 159 | 161 | 8.0 |
| vddl_off | 3 | 49 | 52 | 2.4 |
| psr | 6 | 24 | 48 | 2.4 |
| aok_low | 3 | 38 | 43 | 1.9 |
| flow | 1 | 75 | 75 | 1.3 |
| iq | 1 | 56 | 56 | 0.9 |
| biasup | 3 | 17 | 19 | 0.8 |
| cmp_decide | 2 | 11 | 11 | 0.4 |
| bias_loop | 3 | 4 | 4 | 0.2 |
| ls_switch | 3 | 2 | 2 | 0.1 |
| cal_bench | 1 | 0 | 0 | 0.0 |
| cal_reset | 1 | 0 | 0 | 0.0 |

The planted fault pair_polarity rebuilds the copy's layout and reruns regulate_tt once; divider_unit_length
reruns the model bench at tt; cal_read_in_strobe reruns the logic's bench; the three took 435 s together. core's
fault rebuilds its layout and runs LVS (2 s). Every bench that calibrates runs the logic itself through
d_cosim. The loop bench runs four AC analyses a point (voltage and current injection at FB and at the pass
gate). The model bench runs the transistors on the load step once and four block decks, fits, and runs the
model; model_line does the same fit and then 1 ms of the model.

`make crossings` and `make drift` run outside CI: 18.0 and 3.0 minutes of wall time with five runs at once
(doc/crossings.md).
