# Sign-off

`signoff run signoff/zamreg.toml` judges every row of the locked limits (signoff/zamreg.limits.toml, an
unchanged copy) and the project's own rows in signoff/zamreg.toml. Every row simulates the core's extracted
netlist (its layout key), with the other blocks as schematics. `signoff run signoff/core.toml` judges the drawn
core alone: DRC, LVS, extraction, the row core_gain on benches/core_gain.spice, and the planted layout fault.
signoff/pending lists what is not met or not built yet; CI prints it before the run.

## Runs and time

From the whole run of `.ci/run` on a clean clone at commit 1370c08, on 8 cores: 17 min 59 s of wall time for
all of it (the tests, `make cal`, `make layout` and both sign-off runs), of which `signoff run
signoff/zamreg.toml -j 8` took 1035 s and `signoff run signoff/core.toml` 8 s; 126 CPU-minutes in all. Verdicts:
SIGNOFF PASS for core and SIGNOFF OPEN for zamreg. The machine ran nothing else heavy during that run. The time
of each run is the difference between the modification times of its deck (run.sp) and its log (run.log)
under build/signoff/zamreg/spec, read after the run: 146 runs, 124 CPU-minutes. The whole of .ci/run at
6d74c99 took 16 min 57 s (zamreg 975 s) with the same figures.

| bench | runs | mean s | longest s | CPU-min |
|---|---|---|---|---|
| rampup | 18 | 121 | 196 | 36.3 |
| trim | 24 | 64 | 67 | 25.5 |
| offset | 16 | 76 | 81 | 20.3 |
| trim_edges | 16 | 48 | 53 | 12.7 |
| loop | 18 | 32 | 51 | 9.6 |
| startup | 6 | 61 | 63 | 6.1 |
| zout | 18 | 14 | 24 | 4.3 |
| regulate | 3 | 55 | 59 | 2.8 |
| lstep | 3 | 43 | 43 | 2.1 |
| aok_low | 3 | 30 | 31 | 1.5 |
| biasup | 3 | 14 | 16 | 0.7 |
| psr | 6 | 7 | 10 | 0.7 |
| vddl_off | 3 | 11 | 12 | 0.6 |
| cmp_decide | 2 | 10 | 10 | 0.3 |
| iq | 1 | 15 | 15 | 0.2 |
| bias_loop | 3 | 4 | 4 | 0.2 |
| ls_switch | 3 | 1 | 1 | 0.1 |

The planted fault pair_polarity rebuilds the copy's layout and reruns regulate_tt once (59 s); core's fault
rebuilds its layout and runs LVS (2 s). Every bench that calibrates runs the logic itself through d_cosim. The
loop bench runs four AC analyses a point (voltage and current injection at FB and at the pass gate).

`make crossings` and `make drift` run outside CI: 18.1 minutes of wall time on two cores together
(doc/crossings.md).
