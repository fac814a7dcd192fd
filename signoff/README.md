# Sign-off

`signoff run signoff/zamreg.toml` judges every row of the locked limits (signoff/zamreg.limits.toml, an
unchanged copy) and the project's own rows in signoff/zamreg.toml. Every row simulates the core's extracted
netlist (its layout key), with the other blocks as schematics. `signoff run signoff/core.toml` judges the drawn
core alone: DRC, LVS, extraction, the row core_gain on benches/core_gain.spice, and the planted layout fault.
signoff/pending lists what is not met or not built yet; CI prints it before the run.

## Runs and time

The last whole run of `.ci/run` on a clean clone, at commit 95b3608 on 8 cores with an empty HOME and
../shared beside it, took 58 min 30 s: `signoff run signoff/core.toml` 22 s and `signoff run
signoff/zamreg.toml -j 8` 3428 s (its faults 435 s); verdicts SIGNOFF PASS for core and SIGNOFF OPEN for
zamreg, the lock compared (2 of 2). That is over the 30 minutes CI aims at (the limit is 120). For about 6
minutes near its start one other simulation ran beside it. README.md and doc/datasheet.md are taken from that
run; `signoff run signoff/zamreg.toml -j 8` on the working tree of the same sources, before the model's sense
nodes were given their conductance, gave the same table in every row but the three model rows (its model
bench found no operating point; the model rows of `signoff sim signoff/zamreg.toml model model_line
line_window --corner tt` on the final sources equal the clean-clone run's).

The simulations took about 356 CPU-minutes in 159 runs, against 275 at b336308: the same runs, each about
1.3 times as long. The extracted core now holds the limits' strings, and the transient fallback steps at
50 ns (it was 100 ns); which of the two costs the time was not looked into. Most of the time is in the
transient benches that calibrate (rampup, trim, offset, trim_edges, startup, regulate). The time of each run
is the difference between the modification times of its deck (run.sp) and its log (run.log), or of a command
bench's command.log.cmd and command.log, under build/signoff/zamreg/spec of the clean clone, read after the run.

| bench | runs | mean s | longest s | CPU-min |
|---|---|---|---|---|
| rampup | 18 | 289 | 478 | 86.6 |
| trim | 24 | 163 | 178 | 65.1 |
| offset | 16 | 182 | 194 | 48.6 |
| trim_edges | 16 | 118 | 131 | 31.4 |
| release | 6 | 281 | 299 | 28.1 |
| loop | 18 | 77 | 171 | 23.1 |
| startup | 7 | 161 | 173 | 18.8 |
| zout | 18 | 37 | 78 | 11.1 |
| line_window | 1 | 465 | 465 | 7.8 |
| model_line | 1 | 456 | 456 | 7.6 |
| regulate | 3 | 146 | 147 | 7.3 |
| model | 1 | 430 | 430 | 7.2 |
| lstep | 3 | 112 | 114 | 5.6 |
| vddl_off | 3 | 36 | 40 | 1.8 |
| aok_low | 3 | 30 | 32 | 1.5 |
| flow | 1 | 66 | 66 | 1.1 |
| psr | 6 | 9 | 10 | 0.9 |
| biasup | 3 | 14 | 15 | 0.7 |
| iq | 1 | 34 | 34 | 0.6 |
| cmp_decide | 2 | 10 | 10 | 0.3 |
| bias_loop | 3 | 6 | 7 | 0.3 |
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
