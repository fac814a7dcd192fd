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
is built from the last sign-off run by `make datasheet`. The pass-gate drive meets the phase margin at both
loop breaks over the whole load and capacitance range (5 to 20 pF included), the load step, the start-up and the output after calibration at every corner; a push limit and a
return limit in the damping stage bound its large-signal current, their thresholds drawn large enough to hold
over mismatch. The analog-ready flag compares the rail, divided by rppd units, with VREF, so it rises near
1.44 V at every process, passive corner and temperature, and stays under 1.46 V over mismatch, below the lowest
rail. A clamp holds the pass gate, from the calibration's release on, near where the pass device starts to
conduct, so after an overshoot the output no longer falls at the load's rate while the gate comes back; this
ended a cycle after the release at one crossing of process and passives outside the locked corners (slow
transistors, fast passives, -40 C). The rail's fast edges still reach the output (see signoff/pending).

## Block diagram

```
                         Cm1 4 pF (cut at its VOUT plate while calibrating)
               +-------------------------||-----------------------------------+
               |                                                 Cp 5.4 pF    |
 VREF 0.4 V -->+ cal mux --> EA --N1--> second stage --PG--> pass PMOS -------+--> VOUT
 FB ---------->+            | ^ N1D     class AB:       |    4000/0.45        |
               ^            | |         push MP4 x2,    |                     |
               |            | |         pull MN5 x3     DFC from VIN: M4 128/1 divider 2R:R
               |            | |                         with Cm2 4 pF to G4,  |
               |            | |                         G4 on a 1/768 diode,  |
               |            | |                         replica sink MN4S,    |
               |            | |                         push and return limits|
               |            | +-- trim DAC (5 b + 1/2)                        |
               |            +---- comparator --> CMP_L                        |
               +--------------------------------------------------- FB -------+

 bias (PTAT and flat currents, AOK_L from the rail against VREF, FORCE_OFF) feeds EA, second stage, DFC and DAC
 nine level shifters carry EN, CAL, EQ, the comparator clock and TRIM[4:0] from VDDL to VIN
 zamreg_cal (SystemVerilog, VDDL) runs the search: clk 4 MHz, en, aok, cmp -> cal, eq, trim, cmp_clk, ready
```
| block | file | what it holds |
|---|---|---|
| bias | cells/bias.spice | constant-gm reference with start-up, 5 uA PTAT sinks, 2.25 uA flat DAC current, analog-ready flag (rail monitor on VREF), logic-supply detector |
| core | cells/ea.spice, second_stage.spice, dfc.spice, core.spice | PMOS-input amplifier with input mux and N1-N1D equaliser, class-AB second stage, damping stage from VIN with its diode, replica sink and push and return limits, Cm1 and its cut switch |
| pass | cells/pass.spice | hv PMOS pass device, Cp from PG to VOUT, rppd divider, gate pull-up, gate clamp at a replica of the pass device |
| trimdac | cells/trimdac.spice | 5 binary bits and a half step, steered between N1 and N1D |
| cmp | cells/cmp.spice | PMOS-input StrongARM, SR latch, down-shift to VDDL |
| ls | cells/ls.spice | cross-coupled level shifter, forced off when VDDL is absent |
| top | cells/zamreg.spice | the regulator; zamreg_split opens the feedback node and the pass gate for the loop bench |
| logic | rtl/zamreg_cal.sv | calibration sequence; benches/cal_logic.spice runs it in ngspice through d_cosim |
| model | model/zamreg.va, tools/zamreg_model.py, benches/model/ | Verilog-A model of the regulating loop, fitted at each run to block simulations of the cells (core extracted) |
| logic benches | tb/, benches/logic.sh | self-checking bench around a model of the amplifier and comparator, and the reset test, in Icarus |
| logic flow | flow/ (config.mk, constraint.sdc, run.sh), benches/flow.sh | the stock OpenROAD flow on ihp-sg13g2 at 4 MHz, CORNERS = slow fast, 5 % derate |

## Results

All figures are from `signoff run signoff/zamreg.toml -j 8` and `signoff run signoff/core.toml` in `.ci/run`
on a clean clone (signoff/README.md names the commit), taken from those runs' spec/table.md; doc/datasheet.md
holds the same run's figures with minimum, typical and maximum, and its plots. **Extracted** means the core ran as its Magic
extraction (capacitance only) from the drawn layout, with the other blocks as schematics. Worst value over the
corners tt (1.65 V, 27 C), ss_cold (1.5 V, -40 C) and ff_hot (1.8 V, 105 C), and over the fixed-seed mismatch
samples where the row has them.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Output after enable and trim, 10 mA, tt | 1.182 to 1.218 V | 1.1977 V | tt | met, extracted |
| Output after enable and trim, 10 mA, every corner | 1.182 to 1.218 V | 1.1977 V | ss_cold | met, extracted |
| Lowest output after trim, 50 uA to 20 mA, 8 samples a corner | at least 1.182 V | 1.1964 V | ff_hot sample 3 | met, extracted |
| Highest output after trim, 50 uA to 20 mA, 8 samples a corner | at most 1.218 V | 1.2017 V | ss_cold sample 2 | met, extracted |
| Input-referred offset after trim, 16 samples | at most 2 mV | 0.61 mV | tt sample 14 | met, extracted |
| Offset before trim, mid-scale code (printed) | none | 2.32 mV (11.42 mV the largest) | tt sample 1, 16 samples | measured, extracted |
| Phase margin, 50 uA to 20 mA, 0 to 100 pF, loop opened at FB and at the pass gate | at least 45 deg | 47.4 deg (pass gate) | ff_hot, 50 uA, 100 pF | met, extracted |
| Phase margin, both breaks, 50 uA with 5, 10 and 20 pF (own row phase_margin_mid_cap) | at least 45 deg | 47.5 deg (pass gate) | ff_hot, 50 uA, 10 pF | met, extracted |
| Supply rejection at DC, 10 mA | at least 50 dB | 65.5 dB | ff_hot | met, extracted |
| Supply rejection at 100 kHz, 10 mA | at least 26 dB | 37.5 dB | ss_cold | met, extracted |
| Supply rejection at 1 MHz, 10 mA (stretch) | at least 20 dB | 10.9 dB | ss_cold | missed, extracted |
| Load-step undershoot, 1 to 10 mA in 1 us, 100 pF | at most 80 mV | 68.9 mV (53.6 mV at tt) | ss_cold | met, extracted |
| Start-up from enable to within 1 %, calibration included | at most 20 us | 10.6 us | ss_cold, 20 mA | met, extracted |
| Bias start-up to within 5 % | at most 3 us | 1.00 us | ss_cold | met, extracted |
| Quiescent current, clock stopped | at most 130 uA | 122.3 uA | tt | met, extracted |
| Core alone: gain from FB to PG at 10 Hz (signoff/core.toml) | at least 50 dB | 67.4 dB | ss_cold, 20 mA | met, extracted |
| Core drawn: DRC, LVS, planted layout fault (signoff/core.toml) | clean, matched, caught | 320 x 78 um | | SIGNOFF PASS |
| Model's load-step undershoot against the transistors' (58.0 against 54.1 mV) | at most 20 % | 7.2 % | tt | met, model against extracted |
| Model's output at 1 mA, mid-scale code (own row model_output) | 1.182 to 1.218 V | 1.1980 V | tt | met, model |
| Model: worst output deviation over 1 ms of logic switching noise on the rail, 10 mA, 100 pF | at most 18 mV | 38.2 mV | tt | **missed**, model |
| Transistors on the record's worst 20 us (own row line_window_transistors; model 36.6 mV) | at most 18 mV | 31.8 mV | tt | **missed**, extracted |
| Load release 20 mA to 50 uA and back, 100 ns and 1 us edges, 0 and 100 pF (own row load_release) | at most 1 % | 0.021 % | ff_hot | met, extracted |
| Analog-ready threshold, rising, 105 C, 200 samples (own row analog_ready_rising_spread) | 1.30 to 1.47 V | 1.4533 V | ss_cold transistors and passives, 105 C, sample 87 | met, schematic (bias) |
| Output after rail ramps at 105 C and 1.5 V, monitor planted 30 mV high (own row rail_start_hot) | 1.182 to 1.218 V | 1.1976 V | ss_cold transistors and passives, 105 C, case 7 | met, extracted |
| Calibration logic's own bench: failed checks | 0 | 0 | Icarus | met, RTL |
| Reset test: unknown outputs after reset | 0 | 0 | Icarus | met, RTL |
| Stock flow: routing DRC, antenna and unrouted nets | 0 | 0 | ihp-sg13g2 | met, flow |
| Worst setup slack, slow and fast, 5 % derate | at least 0 ns | 4.64 ns | slow (the 5 ns bound on en and aok) | met, flow |
| Worst hold slack, slow and fast, 5 % derate | at least 0 ns | 0.095 ns | fast | met, flow |

The pass-gate drive follows the revised plan: the damping stage is a PMOS from the rail with Cm2 to its gate,
which is held by two strings of twelve of its own fingers (1/768), its quiescent current is taken from the pass
gate by a replica sink of 104 bias fingers against its 128 (it carries 74 to 92 % of their current), and the
second stage is class AB (pull mirrored 3 times, 37.5 uA at most, its mirror's input 2 to 7 uA at rest). Below its
corner (near 20 kHz) the damping stage would act as a Miller capacitance of about 3 nF on the pass gate and
push several times its quiescent current against every fast fall; a push limit (a sense copy of M4 against a
fixed sink, the excess fed back into its gate) holds M4 near 1.2 to 1.3 times its current, and a return limit
pulls the gate back once M4 falls below about 0.6 times, so the diode only sets the small-signal corner. The
devices that set the two thresholds are drawn in strings of 4 to 16 times their former area, which holds the
onsets to 1.11 to 1.45 and 0.46 to 0.78 times M4's current at rest over mismatch (it was 1.04 to 1.40 and 0.40 to
0.98), and ended the limit cycle that one mismatch sample fell into after a fast release to 50 uA. A clamp in
the pass cell, at a 1/20 replica of the pass device's gate, sinks from the pass gate only once it rises past
where the pass device carries about 6 uA, from the calibration's release on; without it one ss_cold mismatch
sample rang three times after the release, and the crossing ss_cold_bcs cycled.
Small-signal: 47.4 deg or more at the pass-gate break at every load and capacitance of the rows (47.5 deg at
50 uA, 10 pF), the pass-gate floor 12.5 deg or more, supply rejection at 100 kHz 37.5 dB, and the output
impedance's peak 0.89 of the output capacitance's reactance or less at every
point. Large-signal: the 1 to 10 mA step dips 68.9 mV at ss_cold, start-up takes 10.6 us, and every load release
settles within 0.021 %. What is not met: the rail's 50 ns edges reach the output (rail dip rows, psr_1m, the
line record); and below the 50 uA minimum load the loop relaxed after the calibration's release before the
limits were drawn in strings (not rerun). doc/design-notes.md
records the attempts and doc/design_review.rst the review's findings D1 to D11 with what was built for each.

![load step, transistors and model](doc/datasheet_lstep.png)

The 1 to 10 mA load step of the transistors and the fitted model at tt, from the run that made
doc/datasheet.md (its header names it).

The model, with both limits and their delays in its equations, follows the transistors on the load step within
7.2 % at tt. Through the 1 ms record of logic switching noise on the rail the model's output moves 38.2 mV, and
the transistors on the record's worst 20 us move 31.8 mV (the model 36.6 mV on the same window): the rail's
rings at the clock's edges reach the output, as the supply rejection at 1 MHz (10.9 dB) shows. The planted faults are caught: the pair's polarity
(regulate), the divider's middle unit at half length (through the model's fit, row model_output), the logic's
decision read in the strobe clock (its own bench), and a dropped via under Cm2's plate in the core's layout
(LVS).

The project's own rows are in the same run's table. Missed and listed besides the above: rail_dip_output_low
and _high (1.1496 and 1.2437 V at ss_cold during a 100 mV rail dip with 50 ns edges; the code is kept). The core's own
configuration (signoff/core.toml) gives SIGNOFF PASS. The verdict of the zamreg run is SIGNOFF OPEN: everything
that failed is on signoff/pending. Only SIGNOFF PASS is signed off.

make crossings (outside CI) ran on the present cells (doc/crossings.md): every row is met at the five
crossings, the phase margin at ff, -40 C, 1.8 V (ff_cold_1v8) with 46.9 deg or more (38.4 deg before the replica
sink was matched to M4), but loop at ss_cold_1v8 has no figure at 4 of its 9 points: ngspice finds no
operating point there (listed), nor at 6 of 9 at ff, -40 C, 1.5 V in a scratch run (listed). make drift last ran before the rail
monitor and the clamp; the trim then held from -40 to 105 C.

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
