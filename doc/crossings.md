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
is recorded and does not. Together the two targets took 13.9 minutes on two cores with the core's
schematic, and 19.2 minutes once the core ran extracted, on a machine shared with other simulations. Of that,
startup takes about 3.5 minutes and is the first to drop if the time matters more.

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

trim_edges and the drift benches plant their offset by altering a device of the input pair by its schematic
name, which an extracted netlist renumbers, so they run with `--schematic`. Every other bench follows the
configuration: where a block has a layout, its extracted netlist is simulated, and the command list after each
crossing names the extracted blocks. signoff's status reads "on the schematic" for a run in which any block is
still a schematic.

Not run at the crossings: trim and offset (their rows are over mismatch samples, and `signoff sim` takes no
fewer than two), psr, zout, iq, vddl_off, aok_low and rampup. The model and logic rows have no bench yet.

<!-- begin generated: crossings -->
This part was written by tools/crossings.py from the runs of `make crossings` at commit 782af83 with these files changed or new: mk/crossings.toml, signoff/zamreg.toml, tools/crossings.py; a re-run rewrites it.

| Crossing | Process | Temperature | Rail | rppd, MIM | Logic supply | Crosses |
|---|---|---|---|---|---|---|
| ss_cold_1v8 | ss | -40 C | 1.8 V | wcs, wcs | 1.08 V | slow MOS when cold at the highest rail |
| ff_hot_1v5 | ff | 105 C | 1.5 V | bcs, bcs | 1.32 V | fast MOS when hot at the lowest rail |
| ss_cold_bcs | ss | -40 C | 1.5 V | bcs, bcs | 1.08 V | slow MOS against fast (bcs) rppd and MIM, at the rail and temperature of ss_cold |
| ff_hot_wcs | ff | 105 C | 1.8 V | wcs, wcs | 1.32 V | fast MOS against slow (wcs) rppd and MIM, at the rail and temperature of ff_hot |

| Block | Bench | Points |
|---|---|---|
| loop | loop | its six load points |
| amplifier and regulation | regulate | 10 mA |
| start-up | startup | 50 uA only, the slower of its two loads |
| trim | trim_edges | -15.5 mV planted only, the widest offset inside the range; schematics only |
| load step | lstep | one run |
| bias | biasup | one run |
| comparator | cmp_decide | one run |
| bias | bias_loop | one run |
| level shifter | ls_switch | one run |

### ss_cold_1v8

| Row | Kept in | Limit | Figure | Status |
|---|---|---|---|---|
| phase_margin | locked | at least 45 | 14.36 to 87.01 deg (12 values; worst at ss_cold_1v8 cload=1e-10 iload=0.001) | missed on the schematic |
| pass_gate_floor | signoff/zamreg.toml | at least 10 | -36.65 to 31.66 deg (6 values; worst at ss_cold_1v8 cload=1e-10 iload=5e-05) | missed on the schematic |
| regulate_tt | locked | at least 1.182, at most 1.218 | 1.197 V | met on the schematic |
| regulate_all | locked | at least 1.182, at most 1.218 | 1.197 V | met on the schematic |
| startup | locked | at most 20 | 8.068 us | met on the schematic |
| vout_during_calibration | signoff/zamreg.toml | at least -0.1 | -5.773e-05 V | met on the schematic |
| trim_residue_at_edges | signoff/zamreg.toml | at most 2 | 0.0711 mV | met on the schematic |
| trim_rails_beyond_range | signoff/zamreg.toml | at most 0 | 1 | missed on the schematic; run at planted=-0.0155, which is not one of the row's own points, so it is not counted |
| load_step | locked | at most 80 | 17.88 mV | met on the schematic |
| small_step_ringing | signoff/zamreg.toml | at most 25 | 16.94 % | met on the schematic |
| bias_startup | locked | at most 3 | 0.724 to 0.7332 us (2 values; worst at ss_cold_1v8) | met on the schematic |
| analog_ready_rising | signoff/zamreg.toml | at least 1.3, at most 1.47 | 1.407 V | met on the schematic |
| analog_ready_falling | signoff/zamreg.toml | at least 1.3, at most 1.47 | 1.373 V | met on the schematic |
| comparator_decides | signoff/zamreg.toml | at most 100 | 3.487 ns | met on the schematic |
| bias_follower_margin | signoff/zamreg.toml | at least 45 | 57.09 deg | met |
| bias_follower_step | signoff/zamreg.toml | at most 25 | 14.13 % | met |
| bias_core_loop_margin | signoff/zamreg.toml | at least 6 | 9.093 dB | met |
| level_shifter_delay | signoff/zamreg.toml | at most 20 | 4.73 ns | met on the schematic |
| level_shifter_forced_off | signoff/zamreg.toml | at least 1 | 1 | met on the schematic |

Figures of the rows with more than one:

- phase_margin (deg): cload=0 iload=5e-05: 86.69 and 16.97; cload=0 iload=0.001: 87.01 and 35.29; cload=0 iload=0.02: 86.78 and 52.7; cload=1e-10 iload=5e-05: 77.46 and 32.86; cload=1e-10 iload=0.001: 86.21 and 14.36; cload=1e-10 iload=0.02: 86.65 and 18.34
- pass_gate_floor (deg): cload=0 iload=5e-05: 18.08; cload=0 iload=0.001: 26.69; cload=0 iload=0.02: 31.66; cload=1e-10 iload=5e-05: -36.65; cload=1e-10 iload=0.001: 5.452; cload=1e-10 iload=0.02: 20.25
- bias_startup (us): ss_cold_1v8: 0.7332 and 0.724

Commands:

- `signoff sim mk/crossings.toml loop --corner ss_cold_1v8 -j 1 --out build/crossings/ss_cold_1v8/loop` (exit 1, 137 s, core extracted)
- `signoff sim mk/crossings.toml regulate --corner ss_cold_1v8 -j 1 --out build/crossings/ss_cold_1v8/regulate` (exit 0, 106 s, core extracted)
- `signoff sim mk/crossings.toml startup --corner ss_cold_1v8 -j 1 --out build/crossings/ss_cold_1v8/startup --at iload=5e-05` (exit 0, 129 s, core extracted)
- `signoff sim mk/crossings.toml trim_edges --corner ss_cold_1v8 -j 1 --out build/crossings/ss_cold_1v8/trim_edges --schematic --at planted=-0.0155` (exit 1, 75 s, schematics)
- `signoff sim mk/crossings.toml lstep --corner ss_cold_1v8 -j 1 --out build/crossings/ss_cold_1v8/lstep` (exit 0, 76 s, core extracted)
- `signoff sim mk/crossings.toml biasup --corner ss_cold_1v8 -j 1 --out build/crossings/ss_cold_1v8/biasup` (exit 0, 21 s, schematics)
- `signoff sim mk/crossings.toml cmp_decide --corner ss_cold_1v8 -j 1 --out build/crossings/ss_cold_1v8/cmp_decide` (exit 0, 13 s, schematics)
- `signoff sim mk/crossings.toml bias_loop --corner ss_cold_1v8 -j 1 --out build/crossings/ss_cold_1v8/bias_loop` (exit 0, 6 s, configured netlists)
- `signoff sim mk/crossings.toml ls_switch --corner ss_cold_1v8 -j 1 --out build/crossings/ss_cold_1v8/ls_switch` (exit 0, 3 s, schematics)

### ff_hot_1v5

| Row | Kept in | Limit | Figure | Status |
|---|---|---|---|---|
| phase_margin | locked | at least 45 | 20.05 to 84.02 deg (12 values; worst at ff_hot_1v5 cload=1e-10 iload=0.001) | missed on the schematic |
| pass_gate_floor | signoff/zamreg.toml | at least 10 | -34.54 to 40.02 deg (6 values; worst at ff_hot_1v5 cload=1e-10 iload=5e-05) | missed on the schematic |
| regulate_tt | locked | at least 1.182, at most 1.218 | 1.197 V | met on the schematic |
| regulate_all | locked | at least 1.182, at most 1.218 | 1.197 V | met on the schematic |
| startup | locked | at most 20 | 7.616 us | met on the schematic |
| vout_during_calibration | signoff/zamreg.toml | at least -0.1 | 0.0006028 V | met on the schematic |
| trim_residue_at_edges | signoff/zamreg.toml | at most 2 | 0.1917 mV | met on the schematic |
| trim_rails_beyond_range | signoff/zamreg.toml | at most 0 | 0 | met on the schematic; run at planted=-0.0155, which is not one of the row's own points, so it is not counted |
| load_step | locked | at most 80 | 19.96 mV | met on the schematic |
| small_step_ringing | signoff/zamreg.toml | at most 25 | 46.31 % | missed on the schematic |
| bias_startup | locked | at most 3 | 0 to 0.5306 us (2 values; worst at ff_hot_1v5) | met on the schematic |
| analog_ready_rising | signoff/zamreg.toml | at least 1.3, at most 1.47 | 1.407 V | met on the schematic |
| analog_ready_falling | signoff/zamreg.toml | at least 1.3, at most 1.47 | 1.368 V | met on the schematic |
| comparator_decides | signoff/zamreg.toml | at most 100 | 2.871 ns | met on the schematic |
| bias_follower_margin | signoff/zamreg.toml | at least 45 | 72.4 deg | met |
| bias_follower_step | signoff/zamreg.toml | at most 25 | 3.333 % | met |
| bias_core_loop_margin | signoff/zamreg.toml | at least 6 | 9.123 dB | met |
| level_shifter_delay | signoff/zamreg.toml | at most 20 | 5.583 ns | met on the schematic |
| level_shifter_forced_off | signoff/zamreg.toml | at least 1 | 1 | met on the schematic |

Figures of the rows with more than one:

- phase_margin (deg): cload=0 iload=5e-05: 83.38 and 20.25; cload=0 iload=0.001: 84.02 and 41.35; cload=0 iload=0.02: 80.65 and 83.55; cload=1e-10 iload=5e-05: 56.26 and 29.05; cload=1e-10 iload=0.001: 82.46 and 20.05; cload=1e-10 iload=0.02: 80.42 and 62.45
- pass_gate_floor (deg): cload=0 iload=5e-05: 16.86; cload=0 iload=0.001: 31.31; cload=0 iload=0.02: 40.02; cload=1e-10 iload=5e-05: -34.54; cload=1e-10 iload=0.001: 4.775; cload=1e-10 iload=0.02: 39.52
- bias_startup (us): ff_hot_1v5: 0.5306 and 0

Commands:

- `signoff sim mk/crossings.toml loop --corner ff_hot_1v5 -j 1 --out build/crossings/ff_hot_1v5/loop` (exit 1, 56 s, core extracted)
- `signoff sim mk/crossings.toml regulate --corner ff_hot_1v5 -j 1 --out build/crossings/ff_hot_1v5/regulate` (exit 0, 66 s, core extracted)
- `signoff sim mk/crossings.toml startup --corner ff_hot_1v5 -j 1 --out build/crossings/ff_hot_1v5/startup --at iload=5e-05` (exit 0, 92 s, core extracted)
- `signoff sim mk/crossings.toml trim_edges --corner ff_hot_1v5 -j 1 --out build/crossings/ff_hot_1v5/trim_edges --schematic --at planted=-0.0155` (exit 0, 48 s, schematics)
- `signoff sim mk/crossings.toml lstep --corner ff_hot_1v5 -j 1 --out build/crossings/ff_hot_1v5/lstep` (exit 1, 49 s, core extracted)
- `signoff sim mk/crossings.toml biasup --corner ff_hot_1v5 -j 1 --out build/crossings/ff_hot_1v5/biasup` (exit 0, 17 s, schematics)
- `signoff sim mk/crossings.toml cmp_decide --corner ff_hot_1v5 -j 1 --out build/crossings/ff_hot_1v5/cmp_decide` (exit 0, 11 s, schematics)
- `signoff sim mk/crossings.toml bias_loop --corner ff_hot_1v5 -j 1 --out build/crossings/ff_hot_1v5/bias_loop` (exit 0, 5 s, configured netlists)
- `signoff sim mk/crossings.toml ls_switch --corner ff_hot_1v5 -j 1 --out build/crossings/ff_hot_1v5/ls_switch` (exit 0, 3 s, schematics)

### ss_cold_bcs

| Row | Kept in | Limit | Figure | Status |
|---|---|---|---|---|
| phase_margin | locked | at least 45 | 15.8 to 84.97 deg (12 values; worst at ss_cold_bcs cload=1e-10 iload=0.001) | missed on the schematic |
| pass_gate_floor | signoff/zamreg.toml | at least 10 | -37.5 to 36.58 deg (6 values; worst at ss_cold_bcs cload=1e-10 iload=5e-05) | missed on the schematic |
| regulate_tt | locked | at least 1.182, at most 1.218 | 1.197 V | met on the schematic |
| regulate_all | locked | at least 1.182, at most 1.218 | 1.197 V | met on the schematic |
| startup | locked | at most 20 | 8.564 us | met on the schematic |
| vout_during_calibration | signoff/zamreg.toml | at least -0.1 | -6.413e-05 V | met on the schematic |
| trim_residue_at_edges | signoff/zamreg.toml | at most 2 | 0.5572 mV | met on the schematic |
| trim_rails_beyond_range | signoff/zamreg.toml | at most 0 | 1 | missed on the schematic; run at planted=-0.0155, which is not one of the row's own points, so it is not counted |
| load_step | locked | at most 80 | 16.74 mV | met on the schematic |
| small_step_ringing | signoff/zamreg.toml | at most 25 | 36.98 % | missed on the schematic |
| bias_startup | locked | at most 3 | 0.235 to 0.7935 us (2 values; worst at ss_cold_bcs) | met on the schematic |
| analog_ready_rising | signoff/zamreg.toml | at least 1.3, at most 1.47 | 1.434 V | met on the schematic |
| analog_ready_falling | signoff/zamreg.toml | at least 1.3, at most 1.47 | 1.402 V | met on the schematic |
| comparator_decides | signoff/zamreg.toml | at most 100 | 5.887 ns | met on the schematic |
| bias_follower_margin | signoff/zamreg.toml | at least 45 | 56.24 deg | met |
| bias_follower_step | signoff/zamreg.toml | at most 25 | 15.79 % | met |
| bias_core_loop_margin | signoff/zamreg.toml | at least 6 | 8.771 dB | met |
| level_shifter_delay | signoff/zamreg.toml | at most 20 | 6.499 ns | met on the schematic |
| level_shifter_forced_off | signoff/zamreg.toml | at least 1 | 1 | met on the schematic |

Figures of the rows with more than one:

- phase_margin (deg): cload=0 iload=5e-05: 84.64 and 19.22; cload=0 iload=0.001: 84.97 and 38.65; cload=0 iload=0.02: 82.53 and 77.37; cload=1e-10 iload=5e-05: 70.85 and 28.65; cload=1e-10 iload=0.001: 83.85 and 15.8; cload=1e-10 iload=0.02: 82.34 and 51.85
- pass_gate_floor (deg): cload=0 iload=5e-05: 19.15; cload=0 iload=0.001: 26.67; cload=0 iload=0.02: 36.58; cload=1e-10 iload=5e-05: -37.5; cload=1e-10 iload=0.001: 4.475; cload=1e-10 iload=0.02: 36
- bias_startup (us): ss_cold_bcs: 0.7935 and 0.235

Commands:

- `signoff sim mk/crossings.toml loop --corner ss_cold_bcs -j 1 --out build/crossings/ss_cold_bcs/loop` (exit 1, 354 s, core extracted)
- `signoff sim mk/crossings.toml regulate --corner ss_cold_bcs -j 1 --out build/crossings/ss_cold_bcs/regulate` (exit 0, 97 s, core extracted)
- `signoff sim mk/crossings.toml startup --corner ss_cold_bcs -j 1 --out build/crossings/ss_cold_bcs/startup --at iload=5e-05` (exit 0, 126 s, core extracted)
- `signoff sim mk/crossings.toml trim_edges --corner ss_cold_bcs -j 1 --out build/crossings/ss_cold_bcs/trim_edges --schematic --at planted=-0.0155` (exit 1, 78 s, schematics)
- `signoff sim mk/crossings.toml lstep --corner ss_cold_bcs -j 1 --out build/crossings/ss_cold_bcs/lstep` (exit 1, 81 s, core extracted)
- `signoff sim mk/crossings.toml biasup --corner ss_cold_bcs -j 1 --out build/crossings/ss_cold_bcs/biasup` (exit 0, 18 s, schematics)
- `signoff sim mk/crossings.toml cmp_decide --corner ss_cold_bcs -j 1 --out build/crossings/ss_cold_bcs/cmp_decide` (exit 0, 13 s, schematics)
- `signoff sim mk/crossings.toml bias_loop --corner ss_cold_bcs -j 1 --out build/crossings/ss_cold_bcs/bias_loop` (exit 0, 6 s, configured netlists)
- `signoff sim mk/crossings.toml ls_switch --corner ss_cold_bcs -j 1 --out build/crossings/ss_cold_bcs/ls_switch` (exit 0, 2 s, schematics)

### ff_hot_wcs

| Row | Kept in | Limit | Figure | Status |
|---|---|---|---|---|
| phase_margin | locked | at least 45 | 18.99 to 85.7 deg (12 values; worst at ff_hot_wcs cload=0 iload=5e-05) | missed on the schematic |
| pass_gate_floor | signoff/zamreg.toml | at least 10 | -35.32 to 35.61 deg (6 values; worst at ff_hot_wcs cload=1e-10 iload=5e-05) | missed on the schematic |
| regulate_tt | locked | at least 1.182, at most 1.218 | 1.197 V | met on the schematic |
| regulate_all | locked | at least 1.182, at most 1.218 | 1.197 V | met on the schematic |
| startup | locked | at most 20 | 7.513 us | met on the schematic |
| vout_during_calibration | signoff/zamreg.toml | at least -0.1 | 0.0006409 V | met on the schematic |
| trim_residue_at_edges | signoff/zamreg.toml | at most 2 | 0.7219 mV | met on the schematic |
| trim_rails_beyond_range | signoff/zamreg.toml | at most 0 | 0 | met on the schematic; run at planted=-0.0155, which is not one of the row's own points, so it is not counted |
| load_step | locked | at most 80 | 21.59 mV | met on the schematic |
| small_step_ringing | signoff/zamreg.toml | at most 25 | 24.83 % | met on the schematic |
| bias_startup | locked | at most 3 | 0 to 0.6651 us (2 values; worst at ff_hot_wcs) | met on the schematic |
| analog_ready_rising | signoff/zamreg.toml | at least 1.3, at most 1.47 | 1.369 V | met on the schematic |
| analog_ready_falling | signoff/zamreg.toml | at least 1.3, at most 1.47 | 1.33 V | met on the schematic |
| comparator_decides | signoff/zamreg.toml | at most 100 | 2.243 ns | met on the schematic |
| bias_follower_margin | signoff/zamreg.toml | at least 45 | 77.2 deg | met |
| bias_follower_step | signoff/zamreg.toml | at most 25 | 1.125 % | met |
| bias_core_loop_margin | signoff/zamreg.toml | at least 6 | 9.357 dB | met |
| level_shifter_delay | signoff/zamreg.toml | at most 20 | 4.286 ns | met on the schematic |
| level_shifter_forced_off | signoff/zamreg.toml | at least 1 | 1 | met on the schematic |

Figures of the rows with more than one:

- phase_margin (deg): cload=0 iload=5e-05: 85.12 and 18.99; cload=0 iload=0.001: 85.7 and 39.12; cload=0 iload=0.02: 85.4 and 59.51; cload=1e-10 iload=5e-05: 67.44 and 36.22; cload=1e-10 iload=0.001: 84.6 and 19.28; cload=1e-10 iload=0.02: 85.24 and 23.08
- pass_gate_floor (deg): cload=0 iload=5e-05: 11.42; cload=0 iload=0.001: 29.36; cload=0 iload=0.02: 35.61; cload=1e-10 iload=5e-05: -35.32; cload=1e-10 iload=0.001: 2.675; cload=1e-10 iload=0.02: 24.93
- bias_startup (us): ff_hot_wcs: 0.6651 and 0

Commands:

- `signoff sim mk/crossings.toml loop --corner ff_hot_wcs -j 1 --out build/crossings/ff_hot_wcs/loop` (exit 1, 67 s, core extracted)
- `signoff sim mk/crossings.toml regulate --corner ff_hot_wcs -j 1 --out build/crossings/ff_hot_wcs/regulate` (exit 0, 66 s, core extracted)
- `signoff sim mk/crossings.toml startup --corner ff_hot_wcs -j 1 --out build/crossings/ff_hot_wcs/startup --at iload=5e-05` (exit 0, 86 s, core extracted)
- `signoff sim mk/crossings.toml trim_edges --corner ff_hot_wcs -j 1 --out build/crossings/ff_hot_wcs/trim_edges --schematic --at planted=-0.0155` (exit 0, 51 s, schematics)
- `signoff sim mk/crossings.toml lstep --corner ff_hot_wcs -j 1 --out build/crossings/ff_hot_wcs/lstep` (exit 0, 59 s, core extracted)
- `signoff sim mk/crossings.toml biasup --corner ff_hot_wcs -j 1 --out build/crossings/ff_hot_wcs/biasup` (exit 0, 19 s, schematics)
- `signoff sim mk/crossings.toml cmp_decide --corner ff_hot_wcs -j 1 --out build/crossings/ff_hot_wcs/cmp_decide` (exit 0, 12 s, schematics)
- `signoff sim mk/crossings.toml bias_loop --corner ff_hot_wcs -j 1 --out build/crossings/ff_hot_wcs/bias_loop` (exit 0, 6 s, configured netlists)
- `signoff sim mk/crossings.toml ls_switch --corner ff_hot_wcs -j 1 --out build/crossings/ff_hot_wcs/ls_switch` (exit 0, 3 s, schematics)

### Summary

36 runs, 34.3 minutes summed over the runs and 17.2 minutes of wall time with 2 at once.
Rows missed: ss_cold_1v8 phase_margin; ss_cold_1v8 pass_gate_floor; ff_hot_1v5 phase_margin; ff_hot_1v5 pass_gate_floor; ff_hot_1v5 small_step_ringing; ss_cold_bcs phase_margin; ss_cold_bcs pass_gate_floor; ss_cold_bcs small_step_ringing; ff_hot_wcs phase_margin; ff_hot_wcs pass_gate_floor.
Rows without a figure (the run failed or was not made): none.
<!-- end generated: crossings -->

## What the crossings show

These notes are from the runs at commit 782af83, with the core's layout key already in the working tree's
signoff/zamreg.toml, so the core ran extracted except in trim_edges.

Every block works at all four crossings. The bias starts within 0.8 us, the comparator decides within
5.9 ns, the level shifters switch within 6.5 ns, and the regulator calibrates and regulates at 1.197 V, in
regulation within 8.6 us of enable.

phase_margin and pass_gate_floor are missed at all four, as at the locked corners, where signoff/pending lists
both. The worst margin at the pass-gate break is 14.4 deg (ss_cold_1v8, 1 mA, 100 pF), against the 15.8 deg
that signoff/pending records at ss_cold, and the pass-gate loop still crosses -180 deg with gain left at
50 uA into 100 pF (-34.5 to -37.5 deg). The break at FB holds 56 deg or more at every point.

small_step_ringing is missed at ff_hot_1v5 (46.3 %, close to the 45.5 % that signoff/pending records at
ff_hot) and at ss_cold_bcs (37.0 %), where ss_cold meets it (18.5 % with the same netlists, from
`signoff sim mk/crossings.toml lstep --corner ss_cold`). At ss_cold_bcs the 10 uA step at 50 uA dips VOUT by
2.68 mV at 53 ns, then overshoots by 0.99 mV at 150 ns and again by 0.33 mV at 330 ns, a ring of about
5 MHz that stays within 0.13 mV from 0.5 us after the step. At ss_cold_1v8 the same step overshoots by
0.47 mV (a run with the core's schematic). The loop bench at that point shows why: the FB break's unity-gain
frequency is 1.72 MHz against 1.22 MHz at ss_cold_1v8, the pass-gate loop crosses over at 4.97 MHz, which is the ring, and its phase floor
is -37.5 deg. Both fast passives push the same way, since the bcs MIM makes Cm1 smaller and the bcs rppd
raises the amplifier's bias current (4.23 uA against 3.59 uA, from biasup). This is the underdamped inner
loop already listed for the ringing and the phase margin, and the crossing adds a corner where it is missed.
ff_hot_wcs meets the row with 24.8 %.

Two figures come close to their limits. The DAC's reference is lowest at ff_hot_wcs (1.94 uA against 2.30 uA
at ff_hot_1v5), where -15.5 mV planted trims with the code at its end (31) and leaves 0.72 mV, the largest
residue of the four, so the trim range has the least margin there. The analog-ready flag rises at 1.434 V at
ss_cold_bcs (limit 1.47 V) and falls at 1.330 V at ff_hot_wcs (limit 1.30 V).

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
This part was written by tools/crossings.py from the runs of `make drift` at commit 782af83 with these files changed or new: mk/crossings.toml, signoff/zamreg.toml, tools/crossings.py; a re-run rewrites it.

Typical process at 1.65 V, 8 mV planted on the input pair's feedback-side device, 1 mA into 100 pF. FB - VREF is the input-referred offset in regulation.

| Calibrated at | Code | Run at | VOUT (V) | FB - VREF (mV) | FB - VREF at mid-scale (mV) | Output row | Offset row |
|---|---|---|---|---|---|---|---|
| -40 C | 7 | -40 C | 1.2 | -0.1653 |  | met on the schematic | met on the schematic |
| 105 C | 8 | 105 C | 1.198 | -0.7192 |  | met on the schematic | met on the schematic |
| -40 C | 7 | 105 C, code held | 1.201 | 0.2099 | -8.961 | met on the schematic | met on the schematic |
| 105 C | 8 | -40 C, code held | 1.197 | -0.8596 | -8.934 | met on the schematic | met on the schematic |

Commands, in the order they ran (the two calibrations together, then the two holds):

- `signoff sim mk/crossings.toml drift_trim --corner tt -j 1 --out build/drift/trim_cold --schematic --at temp=-40 --at planted=0.008` (exit 0, 76 s, schematics)
- `signoff sim mk/crossings.toml drift_trim --corner tt -j 1 --out build/drift/trim_hot --schematic --at temp=105 --at planted=0.008` (exit 0, 62 s, schematics)
- `signoff sim mk/crossings.toml drift_hold --corner tt -j 1 --out build/drift/hold_hot --schematic --at temp=105 --at planted=0.008 --at code=7` (exit 0, 26 s, schematics)
- `signoff sim mk/crossings.toml drift_hold --corner tt -j 1 --out build/drift/hold_cold --schematic --at temp=-40 --at planted=0.008 --at code=8` (exit 0, 42 s, schematics)

The four runs took 2.0 minutes of wall time with 2 at once.
Runs without a figure: none.
<!-- end generated: drift -->

## What the drift shows

These notes are from the runs at commit 782af83, on the schematics. A held code keeps both rows in both
directions. Calibrated cold and run hot, the offset moves from -0.17 to +0.21 mV and VOUT from 1.1995 to 1.2006 V. Calibrated hot
and run cold, it moves from -0.72 to -0.86 mV and VOUT from 1.1978 to 1.1974 V. The offset at mid-scale is
-8.93 mV at -40 C and -8.96 mV at 105 C, the planted 8 mV plus about 1 mV of the amplifier's own.

From these, the DAC's step from mid-scale averages 1.01 mV at -40 C (code 8) and 1.02 mV at 105 C (code 7),
so the flat reference holds the step within a few percent over the range. A PTAT reference would have moved
it by the 62 % that R8 estimated. The single step between codes 7 and 8 is 0.70 mV at -40 C and 0.93 mV at
105 C, a differential error at the carry into bit 3 that stays inside one step.

Only +8 mV at the typical process was run. The other sign, the slow and fast processes and mismatch samples
were not.
