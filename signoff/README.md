# Sign-off

`signoff run signoff/zamreg.toml` judges every row of the locked limits (signoff/zamreg.limits.toml, an
unchanged copy) and the project's own rows in signoff/zamreg.toml. Every row simulates the core's extracted
netlist (its layout key), with the other blocks as schematics. `signoff run signoff/core.toml` judges the drawn
core alone: DRC, LVS, extraction, the row core_gain on benches/core_gain.spice, and the planted layout fault.
signoff/pending lists what is not met or not built yet; CI prints it before the run.

## Runs and time

The last whole run of `.ci/run` on a clean clone, at commit b336308 on 8 cores with an empty HOME and
../shared beside it, took 45 min 5 s: `signoff run signoff/core.toml` 13 s and `signoff run
signoff/zamreg.toml -j 8` 2636 s (its faults 296 s); verdicts SIGNOFF PASS for core and SIGNOFF OPEN for
zamreg, the lock compared (2 of 2). That is over the 30 minutes CI aims at (the limit is 120). README.md and
doc/datasheet.md are taken from `signoff run signoff/zamreg.toml -j 8` on the working tree of the same sources
(commit 098f62a, 2026-12-25 23:34 UTC), whose table equals the clean-clone run's in every row.

The simulations took about 275 CPU-minutes in 159 runs, as at d966137 (290 in 159): the limits in the damping stage
changed no bench's length. Most of the time is in the transient benches that calibrate (rampup, trim, offset,
trim_edges, startup, regulate), whose first operating point, the regulator off with the logic in reset, comes
through ngspice's transient fallback of 60 us (signoff's spice init, now with the supplies ramped over 20 us:
doc/design-notes.md, operating points). The time of each run is the difference between the modification times
of its deck (run.sp) and its log (run.log), or of a command bench's command.log.cmd and command.log, under
build/signoff/zamreg/spec of the clean clone, read after the run.

| bench | runs | mean s | longest s | CPU-min |
|---|---|---|---|---|
| rampup | 18 | 229 | 384 | 68.6 |
| trim | 24 | 128 | 137 | 51.0 |
| offset | 16 | 144 | 155 | 38.3 |
| trim_edges | 16 | 87 | 92 | 23.1 |
| release | 6 | 207 | 219 | 20.7 |
| loop | 18 | 50 | 112 | 15.1 |
| startup | 7 | 119 | 121 | 13.9 |
| zout | 18 | 41 | 167 | 12.2 |
| line_window | 1 | 389 | 389 | 6.5 |
| model_line | 1 | 325 | 325 | 5.4 |
| regulate | 3 | 104 | 109 | 5.2 |
| model | 1 | 286 | 286 | 4.8 |
| lstep | 3 | 84 | 87 | 4.2 |
| aok_low | 3 | 28 | 29 | 1.4 |
| vddl_off | 3 | 23 | 25 | 1.2 |
| psr | 6 | 10 | 23 | 1.0 |
| flow | 1 | 54 | 54 | 0.9 |
| biasup | 3 | 13 | 14 | 0.7 |
| iq | 1 | 27 | 27 | 0.5 |
| cmp_decide | 2 | 9 | 9 | 0.3 |
| bias_loop | 3 | 5 | 7 | 0.3 |
| ls_switch | 3 | 1 | 1 | 0.1 |
| cal_bench | 1 | 0 | 0 | 0.0 |
| cal_reset | 1 | 0 | 0 | 0.0 |

The planted fault pair_polarity rebuilds the copy's layout and reruns regulate_tt once; divider_unit_length
reruns the model bench at tt; cal_read_in_strobe reruns the logic's bench; the three took 296 s together. core's
fault rebuilds its layout and runs LVS (2 s). Every bench that calibrates runs the logic itself through
d_cosim. The loop bench runs four AC analyses a point (voltage and current injection at FB and at the pass
gate). The model bench runs the transistors on the load step once and four block decks, fits, and runs the
model; model_line does the same fit and then 1 ms of the model.

`make crossings` and `make drift` run outside CI: 18.1 minutes of wall time on two cores together
(doc/crossings.md).
