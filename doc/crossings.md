# Crossings and trim drift

The three locked corners pair slow transistors with cold, the lowest rail and slow (wcs) rppd and MIM, and
fast transistors with hot, the highest rail and fast (bcs) passives. The specification's ranges also allow the
other pairings, so we run each block's shortest bench once at four of them, outside CI, and keep the figures
here. The second half checks that a trim code found at one end of the temperature range still holds at the
other.

## Running

`make crossings` and `make drift` each call `make cal` first. tools/crossings.py runs at most two
simulations at once (`CROSSINGS_JOBS`), leaves each run in build/crossings/CORNER/BENCH or build/drift/STEP,
and rewrites its own part of this document between the generated markers. The text outside the markers is
written by hand and kept. `python3 tools/crossings.py crossings --report-only` (or `drift`) rewrites a part
from the last runs without simulating. A row left without a figure makes the target fail, while a missed row
is recorded and does not. Together the two targets took 18.1 minutes of wall time on two cores at da91e66
with the core extracted, on a machine that ran the whole sign-off at the same time. At ea1ad24, with five
crossings and nine loop points, `make crossings` alone took 90.8 minutes of wall time with three at once,
beside a whole sign-off run (make drift was not rerun). Of that, loop takes the most (the slow corners'
points reach their operating point through the transient fallback).

The corners live in mk/crossings.toml, which includes signoff/zamreg.toml and adds the four corners, the two
drift benches and the drift rows. Nothing of this is in signoff/, so the sign-off run in CI never sees it.

The two transistor crossings keep the passives of their locked corner. The two passive crossings take their
temperature and rail from the locked corner whose transistors they share, the nearer of the two extremes:
ss_cold_bcs runs at -40 C and 1.5 V, ff_hot_wcs at 105 C and 1.8 V. The logic supply follows the same corner
(1.08 V with ss, 1.32 V with ff).

## Benches

Each block runs its shortest bench from signoff/zamreg.toml. The bias runs two: bias_loop is its shortest,
and biasup (about 15 s) is added because it carries the bias start-up and the analog-ready thresholds, which
set rppd against the transistors. startup and trim_edges run one of their points each, to keep both targets
under 15 minutes on two cores. With `--corner`, signoff judges every row of a bench at the corner it is given,
including rows that the configuration keeps to tt (regulate_tt): read regulate_tt there as a second copy of
regulate_all. trim_rails_beyond_range is printed at the -15.5 mV point of trim_edges, which lies inside the
trim range and is not one of its own points, so it is not counted.

trim_edges and the drift benches plant their offset by holding the input pair's reference-side gate at VREF
less the planted value, on the net xea_inb that the extracted core keeps, so they run extracted like every
other bench: where a block has a layout, its extracted netlist is simulated, and the command list after each
crossing names the extracted blocks. signoff's status reads "on the schematic" for a run in which any block is
still a schematic (here bias, pass, trimdac, cmp and the level shifters, which are not drawn).

Not run at the crossings: trim and offset (their rows are over mismatch samples, and `signoff sim` takes no
fewer than two), psr, zout, iq, vddl_off, aok_low and rampup. The model and logic rows have no bench yet.

<!-- begin generated: crossings -->
This part was written by tools/crossings.py from the runs of `make crossings` at commit ea1ad24; a re-run rewrites it.

| Crossing | Process | Temperature | Rail | rppd, MIM | Logic supply | Crosses |
|---|---|---|---|---|---|---|
| ss_cold_1v8 | ss | -40 C | 1.8 V | wcs, wcs | 1.08 V | slow MOS when cold at the highest rail |
| ff_hot_1v5 | ff | 105 C | 1.5 V | bcs, bcs | 1.32 V | fast MOS when hot at the lowest rail |
| ff_cold_1v8 | ff | -40 C | 1.8 V | bcs, bcs | 1.32 V | fast MOS when cold at the highest rail, with fast (bcs) rppd and MIM |
| ss_cold_bcs | ss | -40 C | 1.5 V | bcs, bcs | 1.08 V | slow MOS against fast (bcs) rppd and MIM, at the rail and temperature of ss_cold |
| ff_hot_wcs | ff | 105 C | 1.8 V | wcs, wcs | 1.32 V | fast MOS against slow (wcs) rppd and MIM, at the rail and temperature of ff_hot |

| Block | Bench | Points |
|---|---|---|
| loop | loop | its nine load points |
| amplifier and regulation | regulate | 10 mA |
| start-up | startup | 50 uA only, the slower of its two loads |
| trim | trim_edges | -15.5 mV planted only, the widest offset inside the range |
| load step | lstep | one run |
| bias | biasup | one run |
| comparator | cmp_decide | one run |
| bias | bias_loop | one run |
| level shifter | ls_switch | one run |

### ss_cold_1v8

| Row | Kept in | Limit | Figure | Status |
|---|---|---|---|---|
| phase_margin | locked | at least 45 |  | not measured |
| phase_margin_mid_cap | signoff/zamreg.toml | at least 45 |  | not measured |
| pass_gate_floor | signoff/zamreg.toml | at least 10 |  | not measured |
| regulate_tt | locked | at least 1.182, at most 1.218 | 1.198 V | met on the schematic |
| regulate_all | locked | at least 1.182, at most 1.218 | 1.198 V | met on the schematic |
| startup | locked | at most 20 | 8.393 us | met on the schematic |
| startup_light_unloaded | signoff/zamreg.toml | at most 20 | 8.033 us | met on the schematic |
| vout_during_calibration | signoff/zamreg.toml | at least -0.1 | -0.002255 V | met on the schematic |
| trim_residue_at_edges | signoff/zamreg.toml | at most 2 | 0.1349 mV | met on the schematic |
| trim_rails_beyond_range | signoff/zamreg.toml | at most 0 | 1 | missed on the schematic; run at planted=-0.0155, which is not one of the row's own points, so it is not counted |
| load_step | locked | at most 80 | 52.57 mV | met on the schematic |
| small_step_ringing | signoff/zamreg.toml | at most 25 | 0.4581 % | met on the schematic |
| bias_startup | locked | at most 3 | 0.7266 to 0.7351 us (2 values; worst at ss_cold_1v8) | met on the schematic |
| analog_ready_rising | signoff/zamreg.toml | at least 1.3, at most 1.47 | 1.448 V | met on the schematic |
| analog_ready_falling | signoff/zamreg.toml | at least 1.3, at most 1.47 | 1.399 V | met on the schematic |
| comparator_decides | signoff/zamreg.toml | at most 100 | 3.483 ns | met on the schematic |
| bias_follower_margin | signoff/zamreg.toml | at least 45 | 57.06 deg | met |
| bias_follower_step | signoff/zamreg.toml | at most 25 | 14.14 % | met |
| bias_core_loop_margin | signoff/zamreg.toml | at least 6 | 9.093 dB | met |
| level_shifter_delay | signoff/zamreg.toml | at most 20 | 4.73 ns | met on the schematic |
| level_shifter_forced_off | signoff/zamreg.toml | at least 1 | 1 | met on the schematic |

Figures of the rows with more than one:

- bias_startup (us): ss_cold_1v8: 0.7266 and 0.7351

Commands:

- `signoff sim mk/crossings.toml loop --corner ss_cold_1v8 -j 1 --out build/crossings/ss_cold_1v8/loop` (exit 1, 3264 s, core extracted)
- `signoff sim mk/crossings.toml regulate --corner ss_cold_1v8 -j 1 --out build/crossings/ss_cold_1v8/regulate` (exit 0, 350 s, core extracted)
- `signoff sim mk/crossings.toml startup --corner ss_cold_1v8 -j 1 --out build/crossings/ss_cold_1v8/startup --at iload=5e-05` (exit 0, 664 s, core extracted)
- `signoff sim mk/crossings.toml trim_edges --corner ss_cold_1v8 -j 1 --out build/crossings/ss_cold_1v8/trim_edges --at planted=-0.0155` (exit 1, 210 s, core extracted)
- `signoff sim mk/crossings.toml lstep --corner ss_cold_1v8 -j 1 --out build/crossings/ss_cold_1v8/lstep` (exit 0, 183 s, core extracted)
- `signoff sim mk/crossings.toml biasup --corner ss_cold_1v8 -j 1 --out build/crossings/ss_cold_1v8/biasup` (exit 0, 22 s, schematics)
- `signoff sim mk/crossings.toml cmp_decide --corner ss_cold_1v8 -j 1 --out build/crossings/ss_cold_1v8/cmp_decide` (exit 0, 12 s, schematics)
- `signoff sim mk/crossings.toml bias_loop --corner ss_cold_1v8 -j 1 --out build/crossings/ss_cold_1v8/bias_loop` (exit 0, 9 s, configured netlists)
- `signoff sim mk/crossings.toml ls_switch --corner ss_cold_1v8 -j 1 --out build/crossings/ss_cold_1v8/ls_switch` (exit 0, 3 s, schematics)

### ff_hot_1v5

| Row | Kept in | Limit | Figure | Status |
|---|---|---|---|---|
| phase_margin | locked | at least 45 | 47.12 to 92.13 deg (12 values; worst at ff_hot_1v5 cload=1e-10 iload=5e-05) | met on the schematic |
| phase_margin_mid_cap | signoff/zamreg.toml | at least 45 | 49.5 to 78.04 deg (6 values; worst at ff_hot_1v5 cload=1e-11 iload=5e-05) | met on the schematic |
| pass_gate_floor | signoff/zamreg.toml | at least 10 | 15.91 to 92.4 deg (6 values; worst at ff_hot_1v5 cload=1e-10 iload=5e-05) | met on the schematic |
| regulate_tt | locked | at least 1.182, at most 1.218 | 1.198 V | met on the schematic |
| regulate_all | locked | at least 1.182, at most 1.218 | 1.198 V | met on the schematic |
| startup | locked | at most 20 | 8.388 us | met on the schematic |
| startup_light_unloaded | signoff/zamreg.toml | at most 20 | 7.744 us | met on the schematic |
| vout_during_calibration | signoff/zamreg.toml | at least -0.1 | -0.002857 V | met on the schematic |
| trim_residue_at_edges | signoff/zamreg.toml | at most 2 | 0.2043 mV | met on the schematic |
| trim_rails_beyond_range | signoff/zamreg.toml | at most 0 | 0 | met on the schematic; run at planted=-0.0155, which is not one of the row's own points, so it is not counted |
| load_step | locked | at most 80 | 55.77 mV | met on the schematic |
| small_step_ringing | signoff/zamreg.toml | at most 25 | 5.012 % | met on the schematic |
| bias_startup | locked | at most 3 | 0 to 0.5363 us (2 values; worst at ff_hot_1v5) | met on the schematic |
| analog_ready_rising | signoff/zamreg.toml | at least 1.3, at most 1.47 | 1.442 V | met on the schematic |
| analog_ready_falling | signoff/zamreg.toml | at least 1.3, at most 1.47 | 1.401 V | met on the schematic |
| comparator_decides | signoff/zamreg.toml | at most 100 | 2.871 ns | met on the schematic |
| bias_follower_margin | signoff/zamreg.toml | at least 45 | 72.36 deg | met |
| bias_follower_step | signoff/zamreg.toml | at most 25 | 3.334 % | met |
| bias_core_loop_margin | signoff/zamreg.toml | at least 6 | 9.123 dB | met |
| level_shifter_delay | signoff/zamreg.toml | at most 20 | 5.583 ns | met on the schematic |
| level_shifter_forced_off | signoff/zamreg.toml | at least 1 | 1 | met on the schematic |

Figures of the rows with more than one:

- phase_margin (deg): cload=0 iload=5e-05: 79.15 and 53.3; cload=0 iload=0.001: 81.06 and 78.34; cload=0 iload=0.02: 81.19 and 92.13; cload=1e-10 iload=5e-05: 59.34 and 47.12; cload=1e-10 iload=0.001: 79.18 and 56.29; cload=1e-10 iload=0.02: 80.92 and 87.24
- phase_margin_mid_cap (deg): cload=5e-12 iload=5e-05: 78.04 and 50.13; cload=1e-11 iload=5e-05: 76.94 and 49.5; cload=2e-11 iload=5e-05: 74.75 and 49.7
- pass_gate_floor (deg): cload=0 iload=5e-05: 21.51; cload=0 iload=0.001: 44.35; cload=0 iload=0.02: 92.4; cload=1e-10 iload=5e-05: 15.91; cload=1e-10 iload=0.001: 36.53; cload=1e-10 iload=0.02: 87.79
- bias_startup (us): ff_hot_1v5: 0.5363 and 0

Commands:

- `signoff sim mk/crossings.toml loop --corner ff_hot_1v5 -j 1 --out build/crossings/ff_hot_1v5/loop` (exit 0, 706 s, core extracted)
- `signoff sim mk/crossings.toml regulate --corner ff_hot_1v5 -j 1 --out build/crossings/ff_hot_1v5/regulate` (exit 0, 319 s, core extracted)
- `signoff sim mk/crossings.toml startup --corner ff_hot_1v5 -j 1 --out build/crossings/ff_hot_1v5/startup --at iload=5e-05` (exit 0, 585 s, core extracted)
- `signoff sim mk/crossings.toml trim_edges --corner ff_hot_1v5 -j 1 --out build/crossings/ff_hot_1v5/trim_edges --at planted=-0.0155` (exit 0, 234 s, core extracted)
- `signoff sim mk/crossings.toml lstep --corner ff_hot_1v5 -j 1 --out build/crossings/ff_hot_1v5/lstep` (exit 0, 212 s, core extracted)
- `signoff sim mk/crossings.toml biasup --corner ff_hot_1v5 -j 1 --out build/crossings/ff_hot_1v5/biasup` (exit 0, 17 s, schematics)
- `signoff sim mk/crossings.toml cmp_decide --corner ff_hot_1v5 -j 1 --out build/crossings/ff_hot_1v5/cmp_decide` (exit 0, 14 s, schematics)
- `signoff sim mk/crossings.toml bias_loop --corner ff_hot_1v5 -j 1 --out build/crossings/ff_hot_1v5/bias_loop` (exit 0, 5 s, configured netlists)
- `signoff sim mk/crossings.toml ls_switch --corner ff_hot_1v5 -j 1 --out build/crossings/ff_hot_1v5/ls_switch` (exit 0, 3 s, schematics)

### ff_cold_1v8

| Row | Kept in | Limit | Figure | Status |
|---|---|---|---|---|
| phase_margin | locked | at least 45 | 49.08 to 81.91 deg (12 values; worst at ff_cold_1v8 cload=1e-10 iload=5e-05) | met on the schematic |
| phase_margin_mid_cap | signoff/zamreg.toml | at least 45 | 46.9 to 80.33 deg (6 values; worst at ff_cold_1v8 cload=2e-11 iload=5e-05) | met on the schematic |
| pass_gate_floor | signoff/zamreg.toml | at least 10 | 14.25 to 47.58 deg (6 values; worst at ff_cold_1v8 cload=1e-10 iload=5e-05) | met on the schematic |
| regulate_tt | locked | at least 1.182, at most 1.218 | 1.198 V | met on the schematic |
| regulate_all | locked | at least 1.182, at most 1.218 | 1.198 V | met on the schematic |
| startup | locked | at most 20 | 7.954 us | met on the schematic |
| startup_light_unloaded | signoff/zamreg.toml | at most 20 | 7.683 us | met on the schematic |
| vout_during_calibration | signoff/zamreg.toml | at least -0.1 | -0.001853 V | met on the schematic |
| trim_residue_at_edges | signoff/zamreg.toml | at most 2 | 0.5223 mV | met on the schematic |
| trim_rails_beyond_range | signoff/zamreg.toml | at most 0 | 0 | met on the schematic; run at planted=-0.0155, which is not one of the row's own points, so it is not counted |
| load_step | locked | at most 80 | 34.88 mV | met on the schematic |
| small_step_ringing | signoff/zamreg.toml | at most 25 | 0.06325 % | met on the schematic |
| bias_startup | locked | at most 3 | 0.4356 to 0.575 us (2 values; worst at ff_cold_1v8) | met on the schematic |
| analog_ready_rising | signoff/zamreg.toml | at least 1.3, at most 1.47 | 1.446 V | met on the schematic |
| analog_ready_falling | signoff/zamreg.toml | at least 1.3, at most 1.47 | 1.402 V | met on the schematic |
| comparator_decides | signoff/zamreg.toml | at most 100 | 1.774 ns | met on the schematic |
| bias_follower_margin | signoff/zamreg.toml | at least 45 | 56.07 deg | met |
| bias_follower_step | signoff/zamreg.toml | at most 25 | 14.77 % | met |
| bias_core_loop_margin | signoff/zamreg.toml | at least 6 | 9.071 dB | met |
| level_shifter_delay | signoff/zamreg.toml | at most 20 | 3.036 ns | met on the schematic |
| level_shifter_forced_off | signoff/zamreg.toml | at least 1 | 1 | met on the schematic |

Figures of the rows with more than one:

- phase_margin (deg): cload=0 iload=5e-05: 80.94 and 54.51; cload=0 iload=0.001: 81.89 and 76.67; cload=0 iload=0.02: 81.59 and 81.91; cload=1e-10 iload=5e-05: 68.98 and 49.08; cload=1e-10 iload=0.001: 80.62 and 53.05; cload=1e-10 iload=0.02: 81.36 and 73.46
- phase_margin_mid_cap (deg): cload=5e-12 iload=5e-05: 80.33 and 49.34; cload=1e-11 iload=5e-05: 79.72 and 47.57; cload=2e-11 iload=5e-05: 78.49 and 46.9
- pass_gate_floor (deg): cload=0 iload=5e-05: 17.98; cload=0 iload=0.001: 32.77; cload=0 iload=0.02: 47.58; cload=1e-10 iload=5e-05: 14.25; cload=1e-10 iload=0.001: 28.08; cload=1e-10 iload=0.02: 46.11
- bias_startup (us): ff_cold_1v8: 0.4356 and 0.575

Commands:

- `signoff sim mk/crossings.toml loop --corner ff_cold_1v8 -j 1 --out build/crossings/ff_cold_1v8/loop` (exit 0, 908 s, core extracted)
- `signoff sim mk/crossings.toml regulate --corner ff_cold_1v8 -j 1 --out build/crossings/ff_cold_1v8/regulate` (exit 0, 346 s, core extracted)
- `signoff sim mk/crossings.toml startup --corner ff_cold_1v8 -j 1 --out build/crossings/ff_cold_1v8/startup --at iload=5e-05` (exit 0, 590 s, core extracted)
- `signoff sim mk/crossings.toml trim_edges --corner ff_cold_1v8 -j 1 --out build/crossings/ff_cold_1v8/trim_edges --at planted=-0.0155` (exit 0, 249 s, core extracted)
- `signoff sim mk/crossings.toml lstep --corner ff_cold_1v8 -j 1 --out build/crossings/ff_cold_1v8/lstep` (exit 0, 207 s, core extracted)
- `signoff sim mk/crossings.toml biasup --corner ff_cold_1v8 -j 1 --out build/crossings/ff_cold_1v8/biasup` (exit 0, 23 s, schematics)
- `signoff sim mk/crossings.toml cmp_decide --corner ff_cold_1v8 -j 1 --out build/crossings/ff_cold_1v8/cmp_decide` (exit 0, 13 s, schematics)
- `signoff sim mk/crossings.toml bias_loop --corner ff_cold_1v8 -j 1 --out build/crossings/ff_cold_1v8/bias_loop` (exit 0, 6 s, configured netlists)
- `signoff sim mk/crossings.toml ls_switch --corner ff_cold_1v8 -j 1 --out build/crossings/ff_cold_1v8/ls_switch` (exit 0, 2 s, schematics)

### ss_cold_bcs

| Row | Kept in | Limit | Figure | Status |
|---|---|---|---|---|
| phase_margin | locked | at least 45 | 49.23 to 88.28 deg (12 values; worst at ss_cold_bcs cload=1e-10 iload=5e-05) | met on the schematic |
| phase_margin_mid_cap | signoff/zamreg.toml | at least 45 | 50.67 to 79.93 deg (6 values; worst at ss_cold_bcs cload=2e-11 iload=5e-05) | met on the schematic |
| pass_gate_floor | signoff/zamreg.toml | at least 10 | 15.06 to 88.46 deg (6 values; worst at ss_cold_bcs cload=1e-10 iload=5e-05) | met on the schematic |
| regulate_tt | locked | at least 1.182, at most 1.218 | 1.198 V | met on the schematic |
| regulate_all | locked | at least 1.182, at most 1.218 | 1.198 V | met on the schematic |
| startup | locked | at most 20 | 9.535 us | met on the schematic |
| startup_light_unloaded | signoff/zamreg.toml | at most 20 | 8.383 us | met on the schematic |
| vout_during_calibration | signoff/zamreg.toml | at least -0.1 | -0.00284 V | met on the schematic |
| trim_residue_at_edges | signoff/zamreg.toml | at most 2 | 0.6864 mV | met on the schematic |
| trim_rails_beyond_range | signoff/zamreg.toml | at most 0 | 1 | missed on the schematic; run at planted=-0.0155, which is not one of the row's own points, so it is not counted |
| load_step | locked | at most 80 | 54.62 mV | met on the schematic |
| small_step_ringing | signoff/zamreg.toml | at most 25 | 0.05568 % | met on the schematic |
| bias_startup | locked | at most 3 | 0.2516 to 0.7818 us (2 values; worst at ss_cold_bcs) | met on the schematic |
| analog_ready_rising | signoff/zamreg.toml | at least 1.3, at most 1.47 | 1.446 V | met on the schematic |
| analog_ready_falling | signoff/zamreg.toml | at least 1.3, at most 1.47 | 1.4 V | met on the schematic |
| comparator_decides | signoff/zamreg.toml | at most 100 | 5.883 ns | met on the schematic |
| bias_follower_margin | signoff/zamreg.toml | at least 45 | 56.21 deg | met |
| bias_follower_step | signoff/zamreg.toml | at most 25 | 15.8 % | met |
| bias_core_loop_margin | signoff/zamreg.toml | at least 6 | 8.771 dB | met |
| level_shifter_delay | signoff/zamreg.toml | at most 20 | 6.499 ns | met on the schematic |
| level_shifter_forced_off | signoff/zamreg.toml | at least 1 | 1 | met on the schematic |

Figures of the rows with more than one:

- phase_margin (deg): cload=0 iload=5e-05: 80.58 and 60.96; cload=0 iload=0.001: 81.6 and 78.96; cload=0 iload=0.02: 81.21 and 88.28; cload=1e-10 iload=5e-05: 67.86 and 49.23; cload=1e-10 iload=0.001: 80.13 and 57.92; cload=1e-10 iload=0.02: 80.96 and 83.67
- phase_margin_mid_cap (deg): cload=5e-12 iload=5e-05: 79.93 and 55.33; cload=1e-11 iload=5e-05: 79.27 and 52.71; cload=2e-11 iload=5e-05: 77.96 and 50.67
- pass_gate_floor (deg): cload=0 iload=5e-05: 22.19; cload=0 iload=0.001: 37.73; cload=0 iload=0.02: 88.46; cload=1e-10 iload=5e-05: 15.06; cload=1e-10 iload=0.001: 32.37; cload=1e-10 iload=0.02: 83.74
- bias_startup (us): ss_cold_bcs: 0.7818 and 0.2516

Commands:

- `signoff sim mk/crossings.toml loop --corner ss_cold_bcs -j 1 --out build/crossings/ss_cold_bcs/loop` (exit 0, 3526 s, core extracted)
- `signoff sim mk/crossings.toml regulate --corner ss_cold_bcs -j 1 --out build/crossings/ss_cold_bcs/regulate` (exit 0, 335 s, core extracted)
- `signoff sim mk/crossings.toml startup --corner ss_cold_bcs -j 1 --out build/crossings/ss_cold_bcs/startup --at iload=5e-05` (exit 0, 628 s, core extracted)
- `signoff sim mk/crossings.toml trim_edges --corner ss_cold_bcs -j 1 --out build/crossings/ss_cold_bcs/trim_edges --at planted=-0.0155` (exit 1, 224 s, core extracted)
- `signoff sim mk/crossings.toml lstep --corner ss_cold_bcs -j 1 --out build/crossings/ss_cold_bcs/lstep` (exit 0, 216 s, core extracted)
- `signoff sim mk/crossings.toml biasup --corner ss_cold_bcs -j 1 --out build/crossings/ss_cold_bcs/biasup` (exit 0, 26 s, schematics)
- `signoff sim mk/crossings.toml cmp_decide --corner ss_cold_bcs -j 1 --out build/crossings/ss_cold_bcs/cmp_decide` (exit 0, 19 s, schematics)
- `signoff sim mk/crossings.toml bias_loop --corner ss_cold_bcs -j 1 --out build/crossings/ss_cold_bcs/bias_loop` (exit 0, 7 s, configured netlists)
- `signoff sim mk/crossings.toml ls_switch --corner ss_cold_bcs -j 1 --out build/crossings/ss_cold_bcs/ls_switch` (exit 0, 3 s, schematics)

### ff_hot_wcs

| Row | Kept in | Limit | Figure | Status |
|---|---|---|---|---|
| phase_margin | locked | at least 45 | 50.88 to 83.48 deg (12 values; worst at ff_hot_wcs cload=1e-10 iload=5e-05) | met on the schematic |
| phase_margin_mid_cap | signoff/zamreg.toml | at least 45 | 49.46 to 80.23 deg (6 values; worst at ff_hot_wcs cload=1e-11 iload=5e-05) | met on the schematic |
| pass_gate_floor | signoff/zamreg.toml | at least 10 | 12.44 to 59.16 deg (6 values; worst at ff_hot_wcs cload=0 iload=5e-05) | met on the schematic |
| regulate_tt | locked | at least 1.182, at most 1.218 | 1.198 V | met on the schematic |
| regulate_all | locked | at least 1.182, at most 1.218 | 1.198 V | met on the schematic |
| startup | locked | at most 20 | 8.259 us | met on the schematic |
| startup_light_unloaded | signoff/zamreg.toml | at most 20 | 7.819 us | met on the schematic |
| vout_during_calibration | signoff/zamreg.toml | at least -0.1 | -0.002363 V | met on the schematic |
| trim_residue_at_edges | signoff/zamreg.toml | at most 2 | 0.7628 mV | met on the schematic |
| trim_rails_beyond_range | signoff/zamreg.toml | at most 0 | 0 | met on the schematic; run at planted=-0.0155, which is not one of the row's own points, so it is not counted |
| load_step | locked | at most 80 | 58.83 mV | met on the schematic |
| small_step_ringing | signoff/zamreg.toml | at most 25 | 0.4245 % | met on the schematic |
| bias_startup | locked | at most 3 | 0 to 0.6702 us (2 values; worst at ff_hot_wcs) | met on the schematic |
| analog_ready_rising | signoff/zamreg.toml | at least 1.3, at most 1.47 | 1.446 V | met on the schematic |
| analog_ready_falling | signoff/zamreg.toml | at least 1.3, at most 1.47 | 1.402 V | met on the schematic |
| comparator_decides | signoff/zamreg.toml | at most 100 | 2.242 ns | met on the schematic |
| bias_follower_margin | signoff/zamreg.toml | at least 45 | 77.17 deg | met |
| bias_follower_step | signoff/zamreg.toml | at most 25 | 1.124 % | met |
| bias_core_loop_margin | signoff/zamreg.toml | at least 6 | 9.357 dB | met |
| level_shifter_delay | signoff/zamreg.toml | at most 20 | 4.286 ns | met on the schematic |
| level_shifter_forced_off | signoff/zamreg.toml | at least 1 | 1 | met on the schematic |

Figures of the rows with more than one:

- phase_margin (deg): cload=0 iload=5e-05: 81.01 and 53.56; cload=0 iload=0.001: 82.61 and 78.54; cload=0 iload=0.02: 82.45 and 83.48; cload=1e-10 iload=5e-05: 66.17 and 50.88; cload=1e-10 iload=0.001: 81.31 and 58.11; cload=1e-10 iload=0.02: 82.24 and 76.95
- phase_margin_mid_cap (deg): cload=5e-12 iload=5e-05: 80.23 and 50.27; cload=1e-11 iload=5e-05: 79.44 and 49.46; cload=2e-11 iload=5e-05: 77.88 and 49.71
- pass_gate_floor (deg): cload=0 iload=5e-05: 12.44; cload=0 iload=0.001: 35.93; cload=0 iload=0.02: 59.16; cload=1e-10 iload=5e-05: 13.83; cload=1e-10 iload=0.001: 30.92; cload=1e-10 iload=0.02: 57.6
- bias_startup (us): ff_hot_wcs: 0.6702 and 0

Commands:

- `signoff sim mk/crossings.toml loop --corner ff_hot_wcs -j 1 --out build/crossings/ff_hot_wcs/loop` (exit 0, 799 s, core extracted)
- `signoff sim mk/crossings.toml regulate --corner ff_hot_wcs -j 1 --out build/crossings/ff_hot_wcs/regulate` (exit 0, 311 s, core extracted)
- `signoff sim mk/crossings.toml startup --corner ff_hot_wcs -j 1 --out build/crossings/ff_hot_wcs/startup --at iload=5e-05` (exit 0, 581 s, core extracted)
- `signoff sim mk/crossings.toml trim_edges --corner ff_hot_wcs -j 1 --out build/crossings/ff_hot_wcs/trim_edges --at planted=-0.0155` (exit 0, 223 s, core extracted)
- `signoff sim mk/crossings.toml lstep --corner ff_hot_wcs -j 1 --out build/crossings/ff_hot_wcs/lstep` (exit 0, 200 s, core extracted)
- `signoff sim mk/crossings.toml biasup --corner ff_hot_wcs -j 1 --out build/crossings/ff_hot_wcs/biasup` (exit 0, 27 s, schematics)
- `signoff sim mk/crossings.toml cmp_decide --corner ff_hot_wcs -j 1 --out build/crossings/ff_hot_wcs/cmp_decide` (exit 0, 14 s, schematics)
- `signoff sim mk/crossings.toml bias_loop --corner ff_hot_wcs -j 1 --out build/crossings/ff_hot_wcs/bias_loop` (exit 0, 6 s, configured netlists)
- `signoff sim mk/crossings.toml ls_switch --corner ff_hot_wcs -j 1 --out build/crossings/ff_hot_wcs/ls_switch` (exit 0, 2 s, schematics)

### Summary

45 runs, 271.7 minutes summed over the runs and 90.8 minutes of wall time with 3 at once.
Rows missed: none.
Rows without a figure (the run failed or was not made): ss_cold_1v8 phase_margin: not measured; ss_cold_1v8 phase_margin_mid_cap: not measured; ss_cold_1v8 pass_gate_floor: not measured.
<!-- end generated: crossings -->

## What the crossings show

These notes are from the runs above (`CROSSINGS_JOBS=3 make crossings`, on the working tree of the commit
that matched the replica sink to M4, beside a clean-clone sign-off run), with the core extracted in every bench.

load_step and small_step_ringing are met at all five crossings (worst 58.8 mV at ff_hot_wcs), and
phase_margin, phase_margin_mid_cap and pass_gate_floor at four (worst 46.90 deg at ff_cold_1v8, 50 uA, 20 pF;
floor 12.44 deg at ff_hot_wcs, 50 uA, 0 pF). Before the replica sink was matched to M4 the pass-gate break
kept 38.43 deg at ff_cold_1v8, 50 uA, 10 pF (doc/design-notes.md, the pass-gate margin inside the
capacitance range). The trim residue at -15.5 mV planted is met at every crossing, and the analog-ready flag
compares the divided rail with VREF at each.

startup at ss_cold_bcs is met. Before the pass-gate clamp it was missed there, 28.75 us: at 50 uA into
100 pF the output ran a sustained 1.6 us cycle between 0.82 and 1.50 V from the calibration's release on,
because after each overshoot the push drove PG far past where the pass device turns off (doc/design-notes.md,
a cycle at a crossing and the pass-gate clamp).

loop at ss_cold_1v8 gives no figure at 4 of its 9 points (50 uA at 0, 5 and 20 pF, 1 mA at 0 pF): ngspice
finds no operating point, and signoff's transient fallback stops with 'timestep too small'; the 5 points that
ran keep 51.31 deg or more. Listed in signoff/pending (crossing-ss_cold_1v8-loop-op).

## Trim drift

Design review finding R8 is a trim done cold and then held while the die warms up. drift_trim calibrates
through the logic at the temperature of its run, against 8 mV planted as a threshold shift of the input pair's
feedback-side device (a 3 sigma pair, flat in temperature as a mismatch is), and prints the code found.
drift_hold forces a code on the DAC through 10 kOhm from sources at the logic level, with CAL, EQ and the
comparator clock low as after calibration, and prints VOUT and FB - VREF, then the same at mid-scale.
`make drift` calibrates at -40 C and at 105 C, then holds each code at the other end. It runs at the typical
process and rail with 1 mA into 100 pF. Its rows are the project's own, in mk/crossings.toml, with the
specification's limits of 1.5 % on the output and 2 mV on the offset.

<!-- begin generated: drift -->
This part was written by tools/crossings.py from the runs of `make drift` at commit dea4f30 with these files changed or new: benches/loop.spice, benches/lstep.spice, benches/trim_edges.spice, cells/dfc.spice, signoff/pending, signoff/zamreg.toml; a re-run rewrites it.

Typical process at 1.65 V, 8 mV planted on the input pair's feedback-side device, 1 mA into 100 pF. FB - VREF is the input-referred offset in regulation.

| Calibrated at | Code | Run at | VOUT (V) | FB - VREF (mV) | FB - VREF at mid-scale (mV) | Output row | Offset row |
|---|---|---|---|---|---|---|---|
| -40 C | 8 | -40 C | 1.198 | -0.5512 |  | met on the schematic | met on the schematic |
| 105 C | 8 | 105 C | 1.199 | -0.4065 |  | met on the schematic | met on the schematic |
| -40 C | 8 | 105 C, code held | 1.199 | -0.3784 | -8.62 | met on the schematic | met on the schematic |
| 105 C | 8 | -40 C, code held | 1.198 | -0.5587 | -8.633 | met on the schematic | met on the schematic |

Commands, in the order they ran (the two calibrations together, then the two holds):

- `signoff sim mk/crossings.toml drift_trim --corner tt -j 1 --out build/drift/trim_cold --at temp=-40 --at planted=0.008` (exit 0, 116 s, core extracted)
- `signoff sim mk/crossings.toml drift_trim --corner tt -j 1 --out build/drift/trim_hot --at temp=105 --at planted=0.008` (exit 0, 119 s, core extracted)
- `signoff sim mk/crossings.toml drift_hold --corner tt -j 1 --out build/drift/hold_hot --at temp=105 --at planted=0.008 --at code=8` (exit 0, 61 s, core extracted)
- `signoff sim mk/crossings.toml drift_hold --corner tt -j 1 --out build/drift/hold_cold --at temp=-40 --at planted=0.008 --at code=8` (exit 0, 64 s, core extracted)

The four runs took 3.0 minutes of wall time with 5 at once.
Runs without a figure: none.
<!-- end generated: drift -->

## What the drift shows

These notes are from the runs above (`CROSSINGS_JOBS=5 make drift`, same working tree), with the core
extracted. Both calibrations find code 8, so each held code is the code found at the other end, and both rows
hold in both directions: calibrated at -40 C the offset is -0.55 mV and VOUT 1.198 V, and held at 105 C it is
-0.38 mV; calibrated at 105 C it is -0.41 mV, and held at -40 C -0.56 mV. The offset at mid-scale is -8.62 mV
at 105 C and -8.63 mV at -40 C, the planted 8 mV plus the amplifier's own, so the DAC's step from mid-scale is
about 1 mV at both ends: the flat reference holds it over the range, where a PTAT reference would have moved
it by the 62 % that R8 estimated.

Only +8 mV at the typical process was run. The other sign, the slow and fast processes and mismatch samples
were not.
