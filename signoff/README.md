# Sign-off

`signoff run signoff/zamreg.toml` judges every row of the locked limits (signoff/zamreg.limits.toml, an
unchanged copy) and the project's own rows in signoff/zamreg.toml. signoff/pending lists what is not met or
not built yet; CI prints it before the run.

## Runs and time

From the whole run of `.ci/run` on a clean clone, `signoff run signoff/zamreg.toml -j 8` on 8 cores: 19 min 8 s
of wall time, 140 CPU-minutes, verdict SIGNOFF OPEN. Other simulations ran on the same machine during that
run, so the times are high by perhaps a third. The time of each run is the difference between the modification
times of its deck (run.sp) and its log (run.log) under build/signoff/zamreg/spec, read after the run. The
rampup rows gained scenario 6 after this run: three more runs of about 2.5 min each.

| bench | runs | mean s | longest s | CPU-min |
|---|---|---|---|---|
| trim | 24 | 89 | 122 | 35.7 |
| rampup | 15 | 142 | 272 | 35.5 |
| offset | 16 | 89 | 97 | 23.6 |
| trim_edges | 16 | 61 | 85 | 16.2 |
| startup | 6 | 76 | 93 | 7.6 |
| loop | 18 | 20 | 60 | 6.0 |
| regulate | 3 | 85 | 107 | 4.2 |
| aok_low | 3 | 56 | 86 | 2.8 |
| lstep | 3 | 53 | 69 | 2.7 |
| zout | 18 | 7 | 21 | 2.2 |
| biasup | 3 | 17 | 19 | 0.8 |
| vddl_off | 3 | 14 | 18 | 0.7 |
| psr | 6 | 6 | 16 | 0.6 |
| cmp_decide | 2 | 11 | 11 | 0.4 |
| bias_loop | 3 | 6 | 7 | 0.3 |
| iq | 1 | 15 | 15 | 0.3 |
| ls_switch | 3 | 2 | 2 | 0.1 |

The planted fault (pair_polarity) reruns regulate_tt once. Every bench that calibrates runs the logic itself
through d_cosim. The loop bench now runs four AC analyses a point (voltage and current injection at FB and at
the pass gate), and zout is new.
