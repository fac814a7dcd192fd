# Sign-off

`signoff run signoff/zamreg.toml` judges every row of the locked limits (signoff/zamreg.limits.toml, an
unchanged copy) and the project's own rows in signoff/zamreg.toml. Every row simulates the core's extracted
netlist (its layout key), with the other blocks as schematics. `signoff run signoff/core.toml` judges the drawn
core alone: DRC, LVS, extraction, the row core_gain on benches/core_gain.spice, and the planted layout fault.
signoff/pending lists what is not met or not built yet; CI prints it before the run.

## Runs and time

The last whole run of `.ci/run` on a clean clone, at commit ea1ad24 on 8 cores with an empty HOME and
../shared beside it, took 118 min 8 s: `signoff run signoff/core.toml` 39 s and `signoff run
signoff/zamreg.toml -j 8` 6975 s (its faults 446 s); verdicts SIGNOFF PASS for core and SIGNOFF OPEN for
zamreg, the lock compared (2 of 2). `make crossings` (three runs at once) and two scratch ngspice runs ran
beside it for its first 91 minutes, so the time is not that of the run alone: the run before, at 35c1f42 with
nothing else running, took 92 min 47 s. README.md and doc/datasheet.md are taken from the run at ea1ad24. The
landing check's run of the previous submission (7919697) took 4737 s in all. Both are over the 30 minutes CI aims at (the limit is 120).

The simulations took about 800 CPU-minutes in 574 runs by the measure below, against 591 in 565 at 35c1f42.
The benches that ran beside make crossings grew by 1.4 to 1.6 times a run (trim 406 s against 257, offset 439
against 281, loop 180 against 130), while aok_threshold, which ran after make crossings had ended, took 0.89
times its earlier time (28.5 against 32.2 CPU-minutes); the loop bench has 27 points now, 18 before (the row
phase_margin_mid_cap). The rest of the growth is likely the contention's; the run was not repeated alone. Of the 574
runs, aok_threshold's 402 runs of the bias alone take 28 CPU-minutes. Most of the time is in the transient
benches that calibrate (rampup, trim, offset, trim_edges, startup, regulate). The time of each run is the
difference between the modification times of its deck
(run.sp) and its log (run.log), or of a command bench's command.log.cmd and command.log, under
build/signoff/zamreg/spec of the clean clone, read after the run.

| bench | runs | mean s | longest s | CPU-min |
|---|---|---|---|---|
| trim | 24 | 406 | 432 | 162.2 |
| rampup | 22 | 435 | 830 | 159.6 |
| offset | 16 | 439 | 471 | 117.0 |
| loop | 27 | 180 | 436 | 81.1 |
| trim_edges | 16 | 232 | 296 | 62.0 |
| release | 6 | 477 | 507 | 47.7 |
| startup | 7 | 358 | 372 | 41.7 |
| aok_threshold | 402 | 4 | 5 | 28.5 |
| zout | 18 | 66 | 156 | 19.9 |
| regulate | 3 | 335 | 348 | 16.8 |
| model_line | 1 | 819 | 819 | 13.7 |
| lstep | 3 | 260 | 283 | 13.0 |
| model | 1 | 755 | 755 | 12.6 |
| line_window | 1 | 609 | 609 | 10.1 |
| psr | 6 | 38 | 83 | 3.8 |
| vddl_off | 3 | 72 | 72 | 3.6 |
| aok_low | 3 | 37 | 39 | 1.9 |
| flow | 1 | 112 | 112 | 1.9 |
| iq | 1 | 94 | 94 | 1.6 |
| biasup | 3 | 24 | 27 | 1.2 |
| cmp_decide | 2 | 13 | 13 | 0.4 |
| bias_loop | 3 | 4 | 4 | 0.2 |
| ls_switch | 3 | 3 | 3 | 0.1 |
| cal_bench | 1 | 2 | 2 | 0.0 |
| cal_reset | 1 | 0 | 0 | 0.0 |

The planted fault pair_polarity rebuilds the copy's layout and reruns regulate_tt once; divider_unit_length
reruns the model bench at tt; cal_read_in_strobe reruns the logic's bench; the three took 446 s together in the run at ea1ad24. core's
fault rebuilds its layout and runs LVS (2 s). Every bench that calibrates runs the logic itself through
d_cosim. The loop bench runs four AC analyses a point (voltage and current injection at FB and at the pass
gate). The model bench runs the transistors on the load step once and four block decks, fits, and runs the
model; model_line does the same fit and then 1 ms of the model.

`make crossings` and `make drift` run outside CI: at ea1ad24 make crossings took 90.8 minutes of wall time with
three runs at once beside the sign-off run; make drift, 3.0 minutes with five at once, was last run earlier
(doc/crossings.md).
