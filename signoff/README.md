# Sign-off

`signoff run signoff/zamreg.toml` judges every row of the locked limits (signoff/zamreg.limits.toml, an
unchanged copy) and the project's own rows in signoff/zamreg.toml. Every row simulates the core's extracted
netlist (its layout key), with the other blocks as schematics. `signoff run signoff/core.toml` judges the drawn
core alone: DRC, LVS, extraction, the row core_gain on benches/core_gain.spice, and the planted layout fault.
signoff/pending lists what is not met or not built yet; CI prints it before the run.

## Runs and time

The last whole run of `.ci/run` on a clean clone, at commit 35c1f42 on 8 cores with an empty HOME and
../shared beside it and nothing else running, took 92 min 47 s: `signoff run signoff/core.toml` 28 s and
`signoff run signoff/zamreg.toml -j 8` 5475 s (its faults 475 s); verdicts SIGNOFF PASS for core and SIGNOFF
OPEN for zamreg, the lock compared (2 of 2). The run before it, at 5cc2a2b (the same cells), took 99 min 29 s
with `make crossings` beside it for its first 40 minutes; README.md and doc/datasheet.md are taken from that
run, and the two runs' tables agree in every row's worst figure. The landing check's run at 0af948d took 4675 s
in all, and the clean-clone run at 0af948d here 4820 s. That is over the 30 minutes CI aims at (the limit is
120).

The simulations took about 591 CPU-minutes in 565 runs by the measure below, against 505 in the clean-clone
run at 0af948d: 1.17 times. The benches that hold the pass-gate clamp grew by 1.12 to 1.22 times (trim 1.22,
offset 1.19, rampup 1.15, release 1.17, loop 1.12), and aok_threshold, the bias alone without the clamp, by
1.18 times (32.2 against 27.3 CPU-minutes), so the growth is the machine's between the two runs rather than
the clamp's. Of the 565 runs, aok_threshold's 402 runs of the bias alone take 32 CPU-minutes. In the
clean-clone runs at 0af948d and 95b3608 the regulator decks ran about 1.3 times as long a run (regulate 188 s
against 146 s, iq 54 s against 34 s); the 19 rppd units of the rail monitor are the likely cost, not measured
one at a time. Most of the time is in the transient benches that calibrate (rampup, trim, offset, trim_edges,
startup, regulate). The time of each run is the difference between the modification times of its deck
(run.sp) and its log (run.log), or of a command bench's command.log.cmd and command.log, under
build/signoff/zamreg/spec of the clean clone, read after the run.

| bench | runs | mean s | longest s | CPU-min |
|---|---|---|---|---|
| rampup | 22 | 402 | 685 | 147.3 |
| trim | 24 | 257 | 273 | 102.6 |
| offset | 16 | 281 | 291 | 74.9 |
| trim_edges | 16 | 182 | 190 | 48.4 |
| release | 6 | 399 | 412 | 39.9 |
| loop | 18 | 130 | 294 | 39.1 |
| aok_threshold | 402 | 5 | 6 | 32.2 |
| startup | 7 | 244 | 255 | 28.5 |
| zout | 18 | 53 | 117 | 16.0 |
| line_window | 1 | 660 | 660 | 11.0 |
| model_line | 1 | 634 | 634 | 10.6 |
| regulate | 3 | 208 | 213 | 10.4 |
| model | 1 | 605 | 605 | 10.1 |
| lstep | 3 | 179 | 184 | 9.0 |
| psr | 6 | 26 | 54 | 2.6 |
| vddl_off | 3 | 49 | 52 | 2.5 |
| aok_low | 3 | 43 | 45 | 2.1 |
| flow | 1 | 77 | 77 | 1.3 |
| iq | 1 | 59 | 59 | 1.0 |
| biasup | 3 | 18 | 19 | 0.9 |
| cmp_decide | 2 | 12 | 12 | 0.4 |
| bias_loop | 3 | 5 | 5 | 0.3 |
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
