# Review findings and the runs that show them

The plan was reviewed twice before any circuit existed: findings R1 to R11 in the first round, and two cases
in a second round (S1, S2). doc/design_review.rst keeps the cases with their severity and fix; this table
says which run shows each one and what it gave. Every figure is from `signoff run signoff/zamreg.toml` in
`.ci/run` on a clean clone at commit 1370c08, with the core extracted from its drawn layout and the other
blocks as schematics, unless a row says otherwise; the runs at 7dff7cf, 3b13597 and 6a7ec16 gave the same figures for these
rows, and the model, logic and flow rows below are from the run at 6a7ec16.

| finding | run or test | result |
|---|---|---|
| R1 phase margin at light load | loop bench, every corner, 50 uA to 20 mA, 0 and 100 pF; it prints the unity-gain frequency of each break beside pm_deg | at the FB break worst 51.1 deg at ff_hot, 50 uA, 100 pF; at the pass gate see R12 |
| R2 Cm1 cut switch at ss_cold | the switch is a transmission gate at the VOUT plate (cells/core.spice), inside every loop run; loop at ss_cold | 72.3 deg at the FB break at ss_cold, 50 uA, 100 pF. The switch's resistance is not printed by a bench of its own yet: not run |
| R3 VOUT driven negative during calibration | every calibrating bench loads VOUT with benches/load.spice; startup prints vout_min_cal_v (own row vout_during_calibration) | lowest -0.13 mV at ss_cold, 20 mA (limit -0.1 V) |
| R4 comparator input type | cmp_decide, PMOS-input StrongARM, +-5 mV in both orders from 1 MOhm sources, at ss_cold and ff_hot (own row comparator_decides) | correct in every strobe; slowest decision 6.24 ns at ss_cold. The comparator's own offset over mismatch is about 4.3 mV sigma (hand run, 8 samples), which the amplifier's gain divides |
| R5 search started before the analog side is up | rampup: 10 us and 100 us rail ramps with enable high, a 1 us dip to 1.0 V during the search and after it (own rows rail_ramp_output, rail_ramp_offset); the logic's test for late and falling aok (tests/test_cal_cosim.py) | output 1.1974 to 1.2007 V and offset at most 0.87 mV in all cases at every corner. The 100 us ramp first failed (code 31) because AOK_L reads high between 0.75 and 0.93 V of rail; the logic now restarts on any fall of aok, which fixed it. The false high itself remains in the bias |
| R6 level shifters with VDDL absent | vddl_off: rail at {vdd}, VDDL at 0, controls floating (own rows) | rail current at most 0.26 uA (ff_hot), VOUT at most 3 mV. The 10 GOhm node shunt of the sign-off's options adds about 0.11 uA of it: 0.15 uA before it was added |
| R7 settling memory in the search | trim_edges: planted pair offsets of -15.5 to +15.2 mV and +-25 mV at ss_cold and ff_hot (own rows trim_residue_at_edges, trim_rails_beyond_range) | residue at most 0.89 mV; beyond the range the code rails at 0 or 31. The offset is planted on the pair's reference-side gate, by net name, since the extracted core renumbers its devices |
| R8 trim drift with temperature | `make drift` (doc/crossings.md): trim at -40 C, hold the code at 105 C, and the reverse; typical process, 8 mV planted, 1 mA into 100 pF, at commit da91e66 | both calibrations find code 8; offset -0.74 mV at -40 C and -0.62 mV at 105 C with the code held, VOUT 1.198 V at both; the DAC's step from mid-scale is about 1 mV at both ends. Only +8 mV at the typical process was run |
| R9 output budget | regulate prints fb_minus_vref_mv; trim prints divider_error_mv per sample | output within 1.1961 to 1.2000 V over 24 samples and three corners; divider ratio error 0.30 mV sigma at VOUT (tt, 8 samples, `signoff sim signoff/zamreg.toml trim --corner tt` at da91e66) after the divider's units were made four times larger, inside the 2 mV 3-sigma budget (it was 0.95 mV) |
| R10 inner Miller loop | lstep: a 10 uA step at 50 uA into 100 pF, ring_pct (own row small_step_ringing) | with the redesigned drive: 24.5 % at tt and 14.5 % at ff_hot, 188.8 % at ss_cold, where the step follows the collapse of the 1 to 10 mA step in the same run; listed. Before: 51.2 % at ff_hot. An earlier window that began 1 us after the step missed the overshoot and read 1.7 % |
| R11 CI time | signoff/README.md | the whole of .ci/run on 8 cores: 46 min 5 s at d966137 (290 CPU-minutes; the operating-point fallback now runs 60 us), over the 30 minutes aimed at; 28 min 19 s at fccef75, 21 min 20 s at 7dff7cf, 17 min 59 s at 1370c08 |
| R12 loop seen at the pass gate | loop opens the loop at FB and at the pass gate and prints pm_deg and the UGF of each, and pg_floor_deg (own row pass_gate_floor); zout prints the output impedance's peak and its Q against VOUT's own capacitance (own row output_impedance_q) | with the redesigned pass-gate drive (section below): met, 46.5 deg or more at the pass gate and 58.1 deg or more at FB at every corner, load and capacitance, core extracted; Q of the output impedance 0.94 or less at the 17 points that ran; pass_gate_floor missed (8.86 deg at ff_hot, 50 uA, 100 pF). Before the redesign: 18.5 deg at ss_cold, 1 mA, 100 pF |
| S1 supply rejection at 100 kHz with a current-sink load | psr with the 10 mA compliant sink of benches/load.spice, fixed tail | 41.2 dB worst (ss_cold); the loop gain is about 22 dB there, and PG follows the rail through the second stage's PMOS mirror, so the pass device's gate-source ripple is 27 dB below the rail's (hand run at ss_cold) |
| S2 calibration on a slow rail | rampup scenario 4: the rail rises to 1.46 V, past the analog-ready flag's rising threshold, then is held at 1.415 V, between its falling and rising thresholds, through the search, 8 mV planted; scenario 3: 100 us ramp | offset left 0.12 mV at ss_cold (0.50 mV at tt, 0.49 mV at ff_hot); the 100 us ramp result is under R5 |

The cases that the review of the landed circuit added beside R12:

| case | run or test | result |
|---|---|---|
| AOK_L low at every rail below its threshold | aok_low: four bias copies on a 100 us ramp from 0 to {vdd} and back (enable tied to the rail, held at VDDL, and through the top's level shifter) and a 10 us ramp; own row analog_ready_low_rail (at most 0.1 V below 1.25 V of rail) | met: at most 17 uV at every corner (it was 1.24 V at tt and 1.14 V at ss_cold) |
| stability of the bias's flipped follower and core loop | bias_loop: double injection at the follower's gate and at the core's K-side gates, and a 20 nA step; own rows bias_follower_margin, bias_follower_step, bias_core_loop_margin | follower 58.4 deg or more and 13.7 % overshoot or less (it was 27.5 deg and 47 %); the constant-gm loop's gain is about 0.35, 8.9 dB or more below 1 |
| rail dip of 100 mV for 0.5 us after ready | rampup scenario 6: 10 us ramp, calibration, then a 100 mV dip with 50 ns edges at 1 mA into 100 pF; own rows rail_dip_output_low, rail_dip_output_high, rail_dip_code_kept (`signoff sim signoff/zamreg.toml rampup --corner ss_cold,tt,ff_hot --at scenario=6`) | the code is kept at every corner; VOUT leaves the window, 1.1537 to 1.2479 V at ss_cold, because the loop rejects the rail's 50 ns edges by 10 dB or less; listed |
| true operating points | every bench at every corner in the full run; signoff notes each bench whose point came through the transient fallback | with the core extracted, loop, psr and zout found no point at tt until a 10 GOhm shunt on every node (rshunt=1e10) was added; with it every point gives its figures, but loop, psr and zout at tt and ss_cold, and lstep, trim and trim_edges at ss_cold, still come through the fallback. Where checked (psr, loop at ss_cold) that point is a true one; the cause, the stepping path through the bias, is not found. Each deck says so beside its analysis; listed |
| divider ratio error | trim, divider_error_mv per sample | 0.30 mV sigma at VOUT with units of 4 by 616 um (was 0.95 mV with 2 by 308 um); met, see R9 |
| crossings and drift | `CROSSINGS_JOBS=5 make crossings` and `make drift` on the working tree of the commit drawing the limits' devices in strings, core extracted (doc/crossings.md) | every row met at the four crossings (phase margin 46.1 deg or more, floor 13.1 deg, load step 57.4 mV or less) but startup at ss_cold_bcs: 28.75 us, a sustained 1.6 us cycle of VOUT between 0.82 and 1.50 V after the calibration's release at 50 uA, which the cells before the strings show too (schematic); listed (crossing-ss_cold_bcs-startup-cycle). Drift: code 8 at both ends, offset 0.56 mV or less held either way |
| start-up at 50 uA without a limit cycle when Cm1 reconnects | startup at 50 uA into 100 pF, every corner (row startup), and a scratch copy of the bench that also measured VOUT's swing from 5 us after ready to 30 us (run with rshunt=1e11, at a54952e) | settles within 1 % in 8.8 us or less; after ready VOUT rings for about 1.5 us (peaks of 1.217 to 1.247 V) and then stays still, with no swing of 0.1 mV or more at any corner: no limit cycle |
| the core drawn | `make layout`, then `signoff run signoff/core.toml`: DRC, LVS, extraction, the core's own row core_gain and the planted layout fault; `python3 layout/rules.py build/gds/core.gds`; tests/test_extracted_names.py checks that the extracted instances the benches print (an M4 finger, an MP4 finger) still name those devices | SIGNOFF PASS on the tree of the commit drawing the limits' devices in strings; the core is 320.2 by 77.6 um (24848 um2), the two damping-stage rows setting its width; S, the push limit's comparison node, 18.9 fF of wiring (47 fF in the first drawing of the strings, which cost 17 mV of load step); gain from FB to PG 67.6 dB or more against 50 dB; LU.b worst 5.75 um against 20 um, no wide-metal spacing violation; the dropped via under Cm2's bottom plate fails LVS |

| the model fitted to the cells | model bench at tt: block simulations of the core (extracted), bias, trim DAC, comparator and pass cell, the fit, then the transistors and the model on the locked load step (row model_load_step, own row model_output); `signoff sim signoff/zamreg.toml model --corner tt` | undershoot 16.97 mV (model) against 18.71 mV (transistors), 9.31 % against 20 %; model output 1.1975 V against the transistors' 1.1974 V. The planted fault divider_unit_length (the divider's middle unit at half length) takes the model's output to 0.998 V through the pass block's simulation and is caught by model_output |
| logic switching noise on the rail | model_line: the fitted model through 1 ms of tests/cases/line_record.txt (rail 1.5 to 1.8 V with 1 us edges, and a ring of up to 50 mV at each edge of the 4 MHz clock), 10 mA into 100 pF; `signoff sim signoff/zamreg.toml model_line --corner tt` | missed: 31.3 mV against 18 mV, worst 0.14 us into a 1 us fall of the rail by 283 mV; the model's rejection matches the psr bench's within 0.8 dB to 3 MHz, so the cause is the regulator's rejection above 300 kHz (doc/design-notes.md, the model) |
| the calibration logic alone | cal_bench and cal_reset in Icarus (tb/), and the planted fault cal_read_in_strobe (the decision read in the strobe clock); `signoff sim signoff/zamreg.toml cal_bench --corner tt` | 0 failed checks over 35 searches (26 planted offsets from -40 to +40 mV, restarts on aok before and after ready, en falling in each phase); 0 unknown outputs at 18 check times after reset; the fault gives 840 failures (run by a private configuration holding the two logic rows, `--only faults`). The RTL takes 26 clocks from aok's rise to ready (6.5 us at 4 MHz), not the 29 that the architecture's section 3 estimates |
| the logic laid out | flow: the stock OpenROAD flow on ihp-sg13g2, CORNERS = slow fast, 5 % derate, each corner timed alone on the routed design; `signoff sim signoff/zamreg.toml flow --corner tt` | 0 routing DRC errors, 0 antenna violations, 0 unrouted nets; worst setup slack 4.64 ns (slow, the 5 ns bound on the asynchronous en and aok; clocked paths 148.6 ns), worst hold slack 0.095 ns (fast); 143 cells, 24 registers |

- Large-signal, the damping stage's push and return are bounded by two limits (D1, D3 below). One mismatch
  sample at tt fell into a limit cycle after a fast release to 50 uA with the limits' devices at 1 to 8 um2;
  with them in strings of 4 to 16 times the area the trim bench's 24 samples read 1.1957 to 1.2016 V.

- The N1-N1D equaliser is below threshold at ss_cold; the two settle clocks carry the reset (R7 rows pass).
- Comparator kickback through the unequal impedances of N1 and N1D can flip a decision on a residue under
  about 0.2 of a step.

## The pass-gate drive redesigned: R13 to R18 and the fresh review (D1 to D11)

The plan's revised pass-gate drive was reviewed (R13 to R18); the cells built to it were then read by a
fresh reviewer who had only the specification, the plan and the cells, and who ran their own cases on the
schematic (D1 to D11, doc/design_review.rst). Figures in this table are from `signoff run
signoff/zamreg.toml -j 8` on the working tree whose sources the commit adding the push and return limits holds,
core extracted, unless a row says otherwise; the reviewer's figures are marked as such.

| finding | run or test | result |
|---|---|---|
| R13 the 1 to 10 mA step while M4's gate recovers | lstep at every corner prints fb_minus_vref_mv and M4's current (before the step and at the lowest point) beside undershoot_mv | met: 72.1 mV at ss_cold (FB 23.6 mV below VREF, M4 38 uA at the dip against 23 uA before), 53.1 mV at tt, 47.1 mV at ff_hot; it was 926 mV at ss_cold before the push limit |
| R14 start-up with a low damping corner | startup at every corner at 50 uA and 20 mA into 100 pF (ss_cold, 20 mA, 100 pF among them) and own row startup_light_unloaded at tt, 50 uA, 0 pF | met: 11.4 us at ss_cold, 20 mA (25.4 us before the limits); 8.0 us at tt, 50 uA, 0 pF |
| R15 PG's balance with temperature | the replica sink MN4S; trim_edges prints ss_push_ua and fb_minus_vref_mv at planted offsets at both ends of the code, at ss_cold and ff_hot; trim prints fb_minus_vref_mv per mismatch sample; `make crossings` runs both at the four crossings | one point checked before the run: ff_hot, -15.5 mV planted (code at its end), push 7.7 uA, FB - VREF 0.09 mV (`signoff sim signoff/zamreg.toml trim_edges --corner ff_hot --at planted=-0.0155`); the full run's figures are in its spec/table.md. `make crossings` on the present cells, -15.5 mV planted (code at its end): push 9.3 to 16.8 uA and FB - VREF -0.67 to +0.77 mV at the four crossings (build/crossings/*/trim_edges). trim does not print the push |
| R16 no cap in series with M4 | loop prints m4_vsd, m4_ua and m4_gm_us beside both margins | M4 23.5 to 55.3 uA (ss_cold to ff_hot), its VSD 0.33 to 1.10 V, its transconductance 0.38 to 0.49 mS at every point; no series device |
| R17 UGF bound | loop prints ugf_fb_hz and ugf_pg_hz | FB-break UGF 0.55 to 0.92 MHz, under the bound of half the output pole (1.1 MHz at ff_hot, 50 uA, 100 pF); pass-gate break 1.85 to 14.8 MHz |
| R18 rail dip below the analog-ready threshold | rampup's dip scenarios; model_line and line_window_transistors | no change in this redesign; the record's lowest rail is 1.453 V in the model run |
| phase margin at both breaks | loop, every corner, 50 uA to 20 mA, 0 and 100 pF | met: 46.4 deg or more (ff_hot, 50 uA, 100 pF; the pass-gate break) |
| D1 load step and push | lstep, as R13 | fixed: the push limit in cells/dfc.spice and the pull mirror at 3 times; 72.1 mV at ss_cold |
| D2 boost limit cycle | lstep; load_release | fixed: the boost is removed; small_step_ringing 3.2 % or less, load_release 0.015 % or less |
| D3 M4 off after a fast release | load_release; lstep's small step 10 us after the return; trim (24 mismatch samples, each with a 20 mA to 50 uA return on a 0.5 us edge) | fixed: the return limit brings G4 back (the small step rings 2.6 % or less, 233 % before at ss_cold on the schematic); the limits' devices in strings hold their onsets to 1.11 to 1.45 (push) and 0.46 to 0.78 (return) times M4's current at rest over 48 seeds at each corner (a scratch deck of the stage, doc/design-notes.md), and the trim bench's tt sample that cycled (vout_high 1.3616 V) is gone: 1.2016 V or less in every sample. Below the 50 uA minimum load (1.2 and 10 uA into 100 pF) the loop relaxed in a 5 us cycle after the calibration's release before the strings (datasheet); not rerun since, and not a row |
| D4 f4 and Cp against the plan | loop, pass_gate_floor | met: floor 13.0 deg or more with six diodes in series (f4 near 20 kHz) and Cp 60 um |
| D5 offset spread before trim | offset (16 samples) prints the offset before trim; reviewer's 15 seeds on the schematic | reviewer: 5.8 mV sigma; the full run's offset and trim rows are in spec/table.md; listed, not changed |
| D6 boost during calibration | startup at iload = 1.2 uA, ss_cold and ff_hot (`signoff sim signoff/zamreg.toml startup --corner ss_cold,ff_hot --schematic --at iload=1.2e-6`) | fixed by removing the boost: VOUT stays below 0.03 V while calibrating |
| D7 overshoot after calibration's release | startup | met (R14 row above); the overshoot after the release is 1.232 V at tt, 50 uA on the schematic (1.48 V before) |
| D8 operating points | loop prints M4's current; signoff's spice init runs the fallback 60 us | M4 at its settled value at every loop point (above); listed (operating-points) |
| D9 quiescent | iq at tt | 119.6 uA against 130 uA: met |
| D10 rejection above 1 MHz | psr, model_line, line_window_transistors | psr_1m stretch missed (10.8 dB); transistors 31.9 mV on the worst 20 us of the record against the model's 36.2 mV; listed |
| D11 comments | the cells | corrected to the measured figures |
