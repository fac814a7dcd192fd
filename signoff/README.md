# Sign-off

`signoff run signoff/zamreg.toml` judges every row of the locked limits (signoff/zamreg.limits.toml, an
unchanged copy) and the project's own rows in signoff/zamreg.toml. Every row simulates the core's extracted
netlist (its layout key), with the other blocks as schematics. `signoff run signoff/core.toml` judges the drawn
core alone: DRC, LVS, extraction, the row core_gain on benches/core_gain.spice, and the planted layout fault.
signoff/pending lists what is not met or not built yet; CI prints it before the run.

## Runs and time

The last whole run of `.ci/run` on a clean clone, at commit fccef75 on 8 cores, took 28 min 19 s (zamreg 1618 s,
core 15 s) with the same figures as the run at 6a7ec16, from which README.md and doc/datasheet.md are taken.
That run took 27 min 12 s, of which
`signoff run signoff/zamreg.toml -j 8` took 1557 s (spec 1463 s, faults 94 s) and core 13 s, with the same
figures as the run at 3b13597. That run took 30 min 22 s, of which
`signoff run signoff/zamreg.toml -j 8` took 1748 s (spec 1638 s, faults 108 s) and core 10 s, with the same
runs and the same figures as the run at 7dff7cf below (but for the model's 9.31 % against 9.33 %, after its
pass-device fit took the model's own form); every bench took about 1.4 times as long (211 CPU-minutes against
150); nothing else of the project ran beside it, and the cause of the slower pace was not looked into. The table is from
the run at 7dff7cf.

From the whole run of `.ci/run` on a clean clone at commit 7dff7cf, on 8 cores: 21 min 20 s of wall time for
all of it (the tests, `make cal`, `make layout` and both sign-off runs), of which `signoff run
signoff/zamreg.toml -j 8` took 1217 s (its spec check 1159 s, its three planted faults 57 s) and `signoff run
signoff/core.toml` 11 s. Verdicts: SIGNOFF PASS for core and SIGNOFF OPEN for zamreg. The machine ran nothing
else heavy during that run. The time of each run is the difference between the modification times of its deck
(run.sp) and its log (run.log), or of a command bench's command.log.cmd and command.log, under
build/signoff/zamreg/spec, read after the run: 151 runs, 150 CPU-minutes. The flow's three threads run beside
the eight simulations, which is why trim and offset took about a third longer than at 1370c08 (1035 s in all,
124 CPU-minutes, before the model, the logic's benches and the flow were added).

| bench | runs | mean s | longest s | CPU-min |
|---|---|---|---|---|
| rampup | 18 | 128 | 203 | 38.4 |
| trim | 24 | 92 | 111 | 36.7 |
| offset | 16 | 89 | 95 | 23.6 |
| trim_edges | 16 | 53 | 59 | 14.2 |
| loop | 18 | 37 | 58 | 11.1 |
| startup | 6 | 73 | 77 | 7.3 |
| zout | 18 | 14 | 24 | 4.3 |
| regulate | 3 | 84 | 91 | 4.2 |
| lstep | 3 | 51 | 52 | 2.6 |
| aok_low | 3 | 36 | 39 | 1.8 |
| model_line | 1 | 66 | 66 | 1.1 |
| flow | 1 | 61 | 61 | 1.0 (three threads) |
| biasup | 3 | 16 | 18 | 0.8 |
| psr | 6 | 8 | 11 | 0.8 |
| vddl_off | 3 | 14 | 14 | 0.7 |
| model | 1 | 41 | 41 | 0.7 |
| cmp_decide | 2 | 11 | 11 | 0.4 |
| iq | 1 | 17 | 17 | 0.3 |
| bias_loop | 3 | 4 | 5 | 0.2 |
| ls_switch | 3 | 2 | 2 | 0.1 |
| cal_bench | 1 | under 1 | under 1 | 0.0 |
| cal_reset | 1 | under 1 | under 1 | 0.0 |

The planted fault pair_polarity rebuilds the copy's layout and reruns regulate_tt once; divider_unit_length
reruns the model bench at tt; cal_read_in_strobe reruns the logic's bench; the three took 57 s together. core's
fault rebuilds its layout and runs LVS (3 s). Every bench that calibrates runs the logic itself through
d_cosim. The loop bench runs four AC analyses a point (voltage and current injection at FB and at the pass
gate). The model bench runs the transistors on the load step once and three block decks, fits, and runs the
model; model_line does the same fit and then 1 ms of the model.

`make crossings` and `make drift` run outside CI: 18.1 minutes of wall time on two cores together
(doc/crossings.md).
