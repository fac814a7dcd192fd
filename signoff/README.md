# Sign-off

`signoff run signoff/zamreg.toml` judges every row of the locked limits (signoff/zamreg.limits.toml, an
unchanged copy) and the project's own rows in signoff/zamreg.toml. Every row simulates the core's extracted
netlist (its layout key), with the other blocks as schematics. `signoff run signoff/core.toml` judges the drawn
core alone: DRC, LVS, extraction, the row core_gain on benches/core_gain.spice, and the planted layout fault.
signoff/pending lists what is not met or not built yet; CI prints it before the run.

## Runs and time

The last whole run of `.ci/run` on a clean clone, at commit d966137 on 8 cores with an empty HOME, took
46 min 5 s: `signoff run signoff/core.toml` 17 s and `signoff run signoff/zamreg.toml -j 8` 2690 s (its
faults 257 s); verdicts SIGNOFF PASS for core and SIGNOFF OPEN for zamreg. That is over the 30 minutes CI
aims at (the limit is 120). README.md and doc/datasheet.md are taken from that run; the commit after it
changed only documents and the datasheet generator's description. The same commit's working tree, run with
`signoff run signoff/zamreg.toml -j 8` while the design review's simulations shared the machine, gave the same
table in 3590 s.

Against the run at fccef75 (28 min 19 s, 150 CPU-minutes, 151 runs) the simulations took 290 CPU-minutes in
159 runs. Most of the rise is in the transient benches that calibrate (trim, offset, trim_edges, rampup,
startup, regulate): their first operating point, the regulator off with the logic in reset, comes through
ngspice's transient fallback, which now runs 60 us rather than 10 us (signoff's spice init, `optran 1 1 1
200n 60u 0`), because 10 us ended before the damping stage's gate had settled (doc/design-notes.md,
operating points). The new benches add 26 CPU-minutes: release (6 runs), line_window (one transistor run of
80 us of the rail record beside the model's, on two threads) and the light start-up point. The time of each
run is the difference between the modification times of its deck (run.sp) and its log (run.log), or of a
command bench's command.log.cmd and command.log, under build/signoff/zamreg/spec, read after the run.

| bench | runs | mean s | longest s | CPU-min |
|---|---|---|---|---|
| rampup | 18 | 237 | 392 | 71.1 |
| trim | 24 | 141 | 162 | 56.4 |
| offset | 16 | 147 | 159 | 39.2 |
| trim_edges | 16 | 106 | 137 | 28.3 |
| release | 6 | 194 | 198 | 19.4 |
| loop | 18 | 56 | 190 | 16.9 |
| startup | 7 | 130 | 158 | 15.2 |
| zout | 18 | 33 | 253 | 9.8 |
| line_window | 1 | 374 | 374 | 6.2 |
| regulate | 3 | 116 | 123 | 5.8 |
| model_line | 1 | 332 | 332 | 5.5 |
| model | 1 | 290 | 290 | 4.8 |
| lstep | 3 | 92 | 93 | 4.6 |
| aok_low | 3 | 33 | 35 | 1.7 |
| vddl_off | 3 | 24 | 25 | 1.2 |
| psr | 6 | 10 | 20 | 1.0 |
| flow | 1 | 56 | 56 | 0.9 (three threads) |
| biasup | 3 | 13 | 14 | 0.7 |
| iq | 1 | 31 | 31 | 0.5 |
| cmp_decide | 2 | 9 | 9 | 0.3 |
| bias_loop | 3 | 5 | 7 | 0.3 |
| ls_switch | 3 | 2 | 2 | 0.1 |
| cal_bench | 1 | under 1 | under 1 | 0.0 |
| cal_reset | 1 | under 1 | under 1 | 0.0 |

The planted fault pair_polarity rebuilds the copy's layout and reruns regulate_tt once; divider_unit_length
reruns the model bench at tt; cal_read_in_strobe reruns the logic's bench; the three took 257 s together. core's
fault rebuilds its layout and runs LVS (2 s). Every bench that calibrates runs the logic itself through
d_cosim. The loop bench runs four AC analyses a point (voltage and current injection at FB and at the pass
gate). The model bench runs the transistors on the load step once and three block decks, fits, and runs the
model; model_line does the same fit and then 1 ms of the model.

`make crossings` and `make drift` run outside CI: 18.1 minutes of wall time on two cores together
(doc/crossings.md).
