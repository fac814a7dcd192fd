# zamreg

zamreg is a capacitor-less low-dropout regulator for the LO and divider domain of a 2.4 GHz radio on IHP
SG13G2. It delivers 1.2 V at 50 uA to 20 mA from a 1.5 to 1.8 V rail, from -40 to 105 C, and needs no
output capacitor from 0 to 100 pF. The loop has three stages with damping-factor-control compensation
(Leung and Mok, JSSC 2003). At enable, calibration logic on the SoC's 1.2 V supply trims the error
amplifier's offset by a successive-approximation search on a 5-bit current DAC, read by a clocked
comparator, and then closes the loop.

The core (amplifier with its input mux and equaliser, second stage, damping stage, Cm1 with its cut switch,
Cm2) is drawn from the kit's PCells by layout/core.py, DRC-clean and LVS-matched, and every row below simulates
its extracted netlist. The other blocks (bias, pass device and divider, trim DAC, comparator, level shifters)
are simulated as schematics. A Verilog-A model (model/zamreg.va) is fitted at each run to block simulations of
these cells and carries a 1 ms record of logic switching noise on the rail; the calibration logic has its own
self-checking bench and reset test in Icarus and goes through the kit's stock OpenROAD flow; doc/datasheet.md
is built from the last sign-off run by `make datasheet`. The redesigned pass-gate drive meets the phase margin
at both loop breaks, but its damping stage pushes against every fast fall of the pass gate, and the load step,
the start-up and the output after calibration at -40 C are now missed (see signoff/pending).

## Block diagram

```
                         Cm1 4 pF (cut at its VOUT plate while calibrating)
               +-------------------------||-----------------------------------+
               |                                                 Cp 4.5 pF    |
 VREF 0.4 V -->+ cal mux --> EA --N1--> second stage --PG--> pass PMOS -------+--> VOUT
 FB ---------->+            | ^ N1D     class AB:       |    4000/0.45        |
               ^            | |         push MP4 x2,    |                     |
               |            | |         pull MN5 x2.5,  DFC from VIN: M4 128/1 divider 2R:R
               |            | |         slew boost MB   with Cm2 4 pF to G4,  |
               |            | |                         G4 on a 1/512 diode,  |
               |            | |                         replica sink MN4S     |
               |            | +-- trim DAC (5 b + 1/2)                        |
               |            +---- comparator --> CMP_L                        |
               +--------------------------------------------------- FB -------+

 bias (PTAT and flat currents, AOK_L, FORCE_OFF) feeds EA, second stage, DFC and DAC
 nine level shifters carry EN, CAL, EQ, the comparator clock and TRIM[4:0] from VDDL to VIN
 zamreg_cal (SystemVerilog, VDDL) runs the search: clk 4 MHz, en, aok, cmp -> cal, eq, trim, cmp_clk, ready
```
| block | file | what it holds |
|---|---|---|
| bias | cells/bias.spice | constant-gm reference with start-up, 5 uA PTAT sinks, 2.25 uA flat DAC current, analog-ready flag, logic-supply detector |
| core | cells/ea.spice, second_stage.spice, dfc.spice, core.spice | PMOS-input amplifier with input mux and N1-N1D equaliser, class-AB second stage with slew boost, damping stage from VIN with its diode and replica sink, Cm1 and its cut switch |
| pass | cells/pass.spice | hv PMOS pass device, Cp from PG to VOUT, rppd divider, gate pull-up |
| trimdac | cells/trimdac.spice | 5 binary bits and a half step, steered between N1 and N1D |
| cmp | cells/cmp.spice | PMOS-input StrongARM, SR latch, down-shift to VDDL |
| ls | cells/ls.spice | cross-coupled level shifter, forced off when VDDL is absent |
| top | cells/zamreg.spice | the regulator; zamreg_split opens the feedback node and the pass gate for the loop bench |
| logic | rtl/zamreg_cal.sv | calibration sequence; benches/cal_logic.spice runs it in ngspice through d_cosim |
| model | model/zamreg.va, tools/zamreg_model.py, benches/model/ | Verilog-A model of the regulating loop, fitted at each run to block simulations of the cells (core extracted) |
| logic benches | tb/, benches/logic.sh | self-checking bench around a model of the amplifier and comparator, and the reset test, in Icarus |
| logic flow | flow/ (config.mk, constraint.sdc, run.sh), benches/flow.sh | the stock OpenROAD flow on ihp-sg13g2 at 4 MHz, CORNERS = slow fast, 5 % derate |

## Results

All figures are from the `signoff run signoff/zamreg.toml` and `signoff run signoff/core.toml` that `.ci/run`
made on a clean clone at commit d966137, taken from those runs' spec/table.md; doc/datasheet.md holds the same
run's figures with minimum, typical and maximum, and its plots. **Extracted** means the core ran as its Magic
extraction (capacitance only) from the drawn layout, with the other blocks as schematics. Worst value over the
corners tt (1.65 V, 27 C), ss_cold (1.5 V, -40 C) and ff_hot (1.8 V, 105 C), and over the fixed-seed mismatch
samples where the row has them.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Output after enable and trim, 10 mA, tt | 1.182 to 1.218 V | 1.1983 V | tt | met, extracted |
| Output after enable and trim, 10 mA, every corner | 1.182 to 1.218 V | 0.6054 V | ss_cold | **missed**, extracted (signoff/pending) |
| Lowest output after trim, 50 uA to 20 mA, 8 samples | at least 1.182 V | -0.016 V | ss_cold sample 8 | **missed**, extracted |
| Highest output after trim, 50 uA to 20 mA, 8 samples | at most 1.218 V | 1.2481 V | ss_cold sample 4 | **missed**, extracted |
| Input-referred offset after trim, 16 samples | at most 2 mV | 1.93 mV | tt sample 13 | met, extracted |
| Offset before trim, mid-scale code (printed) | none | 6.24 mV | tt, 16 samples | measured, extracted |
| Phase margin, 50 uA to 20 mA, 0 to 100 pF, loop opened at FB and at the pass gate | at least 45 deg | 46.5 deg (pass gate; 58.1 deg at FB) | ff_hot, 50 uA, 100 pF | met, extracted |
| Supply rejection at DC, 10 mA | at least 50 dB | 66.1 dB | ss_cold | met, extracted |
| Supply rejection at 100 kHz, 10 mA | at least 26 dB | 36.2 dB | ss_cold | met, extracted |
| Supply rejection at 1 MHz, 10 mA (stretch) | at least 20 dB | 10.2 dB | ss_cold | missed, extracted |
| Load-step undershoot, 1 to 10 mA in 1 us, 100 pF | at most 80 mV | 926 mV (169 mV at tt) | ss_cold | **missed**, extracted |
| Start-up from enable to within 1 %, calibration included | at most 20 us | 25.4 us | ss_cold, 20 mA | **missed**, extracted |
| Bias start-up to within 5 % | at most 3 us | 1.01 us | ss_cold | met, extracted |
| Quiescent current, clock stopped | at most 130 uA | 117.3 uA | tt | met, extracted |
| Core alone: gain from FB to PG at 10 Hz (signoff/core.toml) | at least 50 dB | 66.3 dB | ss_cold, 20 mA | met, extracted |
| Core drawn: DRC, LVS, planted layout fault (signoff/core.toml) | clean, matched, caught | 221 x 74 um | | SIGNOFF PASS |
| Model's load-step undershoot against the transistors' (174.1 against 169.7 mV) | at most 20 % | 2.6 % | tt | met, model against extracted |
| Model's output at 1 mA, mid-scale code (own row model_output) | 1.182 to 1.218 V | 1.1979 V | tt | met, model |
| Model: worst output deviation over 1 ms of logic switching noise on the rail, 10 mA, 100 pF | at most 18 mV | 38.8 mV | tt | **missed**, model |
| Transistors on the record's worst 20 us (own row line_window_transistors; model 36.9 mV) | at most 18 mV | 31.5 mV | tt | **missed**, extracted |
| Load release 20 mA to 50 uA and back, 100 ns and 1 us edges, 0 and 100 pF (own row load_release) | at most 1 % | 0.64 % | ff_hot | met, extracted |
| Calibration logic's own bench: failed checks | 0 | 0 | Icarus | met, RTL |
| Reset test: unknown outputs after reset | 0 | 0 | Icarus | met, RTL |
| Stock flow: routing DRC, antenna and unrouted nets | 0 | 0 | ihp-sg13g2 | met, flow |
| Worst setup slack, slow and fast, 5 % derate | at least 0 ns | 4.64 ns | slow (the 5 ns bound on en and aok) | met, flow |
| Worst hold slack, slow and fast, 5 % derate | at least 0 ns | 0.095 ns | fast | met, flow |

The pass-gate drive follows the revised plan: the damping stage is a PMOS from the rail with Cm2 to its gate,
which is held by a series stack of its own fingers (1/512), its quiescent current is taken from the pass gate by
a replica sink, and the second stage is class AB with a slew boost. Small-signal it does what it was built for:
46.5 deg or more at the pass-gate break and 58.1 deg or more at FB at every corner, load and capacitance, the
output impedance's Q at most 0.94, the supply rejection at 100 kHz kept (36.2 dB), and every load release
settled within 0.64 % from 10 us after its edge. Large-signal it does not: below its corner (30 to 80 kHz) the
damping stage acts as 1 to 2 nF of Miller capacitance on the pass gate and pushes 4 to 6 times its quiescent
current against every fast fall, which the class-AB pull (25 uA) and the boost (a relay on N1, 80 to 140 uA)
cannot outrun at -40 C. The 1 to 10 mA step collapses the output at ss_cold (926 mV; 169 mV at tt), and at the
calibration's release the output takes 21 to 25 us to come up at ss_cold, so the output after trim, the trim
residue at the code's ends and the start-up miss there. doc/design-notes.md records the attempts; the review of
the redesigned cells (doc/design_review.rst, D1 to D11) proposes a one-sided clamp on the damping stage's gate
and a proportional pull-down, which are not built.

![load step, transistors and model](doc/datasheet_lstep.png)

The 1 to 10 mA load step of the transistors and the fitted model at tt, from the same run (doc/datasheet.md):
through the rising edge the slew boost switches as a relay and VOUT rings near 20 MHz.

The model follows the transistors on the load step within 2.6 % at tt. Through the 1 ms record of logic
switching noise on the rail the model's output moves 38.8 mV, and the transistors on the record's worst 20 us
move 31.5 mV (the model 36.9 mV on the same window): the rail's rings at the clock's edges reach the output,
as the supply rejection at 1 MHz (10.2 dB) shows. The planted faults are caught: the pair's polarity
(regulate), the divider's middle unit at half length (through the model's fit, row model_output), the logic's
decision read in the strobe clock (its own bench), and a dropped via under Cm2's plate in the core's layout
(LVS).

The project's own rows are in the same run's table. Missed and listed besides the above: small_step_ringing
(188.8 % at ss_cold, after the collapse of the load step in the same run), pass_gate_floor (8.86 deg at
ff_hot, 50 uA, 100 pF against 10 deg), trim_residue_at_edges (403 mV at ss_cold), rail_dip_output_low and
_high (1.1484 and 1.2526 V at ss_cold during a 100 mV rail dip with 50 ns edges; the code is kept), and
output_impedance_q at one point where ngspice found no operating point. The core's own configuration
(signoff/core.toml) gives SIGNOFF PASS. The verdict of the zamreg run is SIGNOFF OPEN: everything that failed is
on signoff/pending. Only SIGNOFF PASS is signed off.

make crossings and make drift (outside CI) were last run on the earlier pass-gate drive; doc/crossings.md
records them and is not rerun on the redesigned cells.

![core layout](doc/core_layout.png)

The layout picture is made by `make layout-plot` from the GDS that `make layout` writes.

## Set-up and commands

The machine needs ngspice 45, Verilator, OpenVAF, Icarus Verilog, Yosys and OpenROAD with the OpenROAD flow
scripts under FLOW_HOME, KLayout's and matplotlib's Python modules (.ci/run installs the two from PyPI where
they are missing), the IHP SG13G2 kit under PDK_ROOT and the sign-off command `signoff`, which this project
uses as its sign-off tool. Its last line is the verdict, and
only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

    make typ         # builds the logic library and the core's layout, runs the regulator at typical (regulate)
    make test        # builds, runs the Python tests and signoff run on every configuration in signoff/
    make corners     # every bench at every corner with the mismatch samples (the whole zamreg signoff run)
    make layout      # draws the core into build/gds/core.gds (layout/core.py); make layout-plot draws the PNG
    make model       # fits the Verilog-A model at tt and compares it with the transistors on the load step
    make model-line  # the fitted model through 1 ms of logic switching noise on the rail
    make logic-bench # the logic's self-checking bench in Icarus; make logic-reset runs the reset test
    make flow        # the stock OpenROAD flow on the logic, into build/flow
    make datasheet   # doc/datasheet.md and its plots from the last sign-off run (runs one if there is none);
                     # make datasheet RUN=DIR reads another checkout's build/signoff/zamreg
    make crossings   # outside CI: each block's shortest bench at the crossings of the ranges (doc/crossings.md)
    make drift       # outside CI: trim at -40 C, hold the code at 105 C, and back (doc/crossings.md)

`python3 layout/rules.py GDS` measures two of the kit's layout rules on a GDS, the tie distance of LU.b and
the spacing beside wide metal; on build/gds/core.gds the worst N+ to tie distance is 5.75 um against 20 um,
with no wide-metal spacing violation. `make cal` builds the d_cosim library of the calibration logic from
source into build/cal. CI runs `.ci/run`, which installs what is missing and calls `make test`.

## Documents

- doc/design-notes.md: design failures met on the way, with cause and fix
- doc/review.md: the review findings and the runs that show them
- doc/design_review.rst: the plan's review cases, their severity, fix and covering test
- doc/crossings.md: make crossings and make drift, their figures and what they show
- doc/datasheet.md: the datasheet, built by make datasheet from a sign-off run, with its plots
- signoff/README.md: run counts and times of the sign-off
- signoff/pending: every row, cell and fault that is not met or not built yet
