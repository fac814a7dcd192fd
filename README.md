# zamreg

zamreg is a capacitor-less low-dropout regulator for the LO and divider domain of a 2.4 GHz radio on IHP
SG13G2. It delivers 1.2 V at 50 uA to 20 mA from a 1.5 to 1.8 V rail, from -40 to 105 C, and needs no
output capacitor from 0 to 100 pF. The loop has three stages with damping-factor-control compensation
(Leung and Mok, JSSC 2003). At enable, calibration logic on the SoC's 1.2 V supply trims the error
amplifier's offset by a successive-approximation search on a 5-bit current DAC, read by a clocked
comparator, and then closes the loop.

This is the first cut: every block is transistors on the kit's hv devices, simulated as schematics with
estimated wire loads. Nothing is drawn yet, and the model, the logic's own bench and flow and the
datasheet are still to come (see signoff/pending).

## Block diagram

```
                         Cm1 2.4 pF (cut at its VOUT plate while calibrating)
               +-------------------------||-----------------------------------+
               |                                                              |
 VREF 0.4 V -->+ cal mux --> EA --N1--> second stage --PG--> pass PMOS -------+--> VOUT
 FB ---------->+            | ^ N1D      (gm2, x3 mirror) |   4000/0.45       |
               ^            | |                            |                  |
               |            | +-- trim DAC (5 b + 1/2)    DFC: gm4 with Cm2  divider 2R:R
               |            +---- comparator --> CMP_L                        |
               +--------------------------------------------------- FB -------+

 bias (PTAT and flat currents, AOK_L, FORCE_OFF) feeds EA, second stage, DFC and DAC
 nine level shifters carry EN, CAL, EQ, the comparator clock and TRIM[4:0] from VDDL to VIN
 zamreg_cal (SystemVerilog, VDDL) runs the search: clk 4 MHz, en, aok, cmp -> cal, eq, trim, cmp_clk, ready
```

| block | file | what it holds |
|---|---|---|
| bias | cells/bias.spice | constant-gm reference with start-up, 5 uA PTAT sinks, 2.25 uA flat DAC current, analog-ready flag, logic-supply detector |
| core | cells/ea.spice, second_stage.spice, dfc.spice, core.spice | PMOS-input amplifier with input mux and N1-N1D equaliser, second stage, damping stage, Cm1 and its cut switch |
| pass | cells/pass.spice | hv PMOS pass device, rppd divider, gate pull-up |
| trimdac | cells/trimdac.spice | 5 binary bits and a half step, steered between N1 and N1D |
| cmp | cells/cmp.spice | PMOS-input StrongARM, SR latch, down-shift to VDDL |
| ls | cells/ls.spice | cross-coupled level shifter, forced off when VDDL is absent |
| top | cells/zamreg.spice | the regulator; zamreg_split opens the feedback node and the pass gate for the loop bench |
| logic | rtl/zamreg_cal.sv | calibration sequence; benches/cal_logic.spice runs it in ngspice through d_cosim |

## Results

All figures are from the `signoff run signoff/zamreg.toml` that `.ci/run` made on a clean clone
(configuration signoff/zamreg.toml, kind models), taken from that run's spec/table.md, except the rail-dip
rows, which come from `signoff sim signoff/zamreg.toml rampup --corner ss_cold,tt,ff_hot --at scenario=6`.
Every figure is from the **schematic** with estimated wire loads: no block is drawn or extracted yet, and the
model does not exist. Worst value over the corners tt (1.65 V, 27 C), ss_cold (1.5 V, -40 C) and ff_hot
(1.8 V, 105 C), and over the fixed-seed mismatch samples where the row has them.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Output after enable and trim, 10 mA | 1.182 to 1.218 V | 1.1973 V | ff_hot | met, schematic |
| Lowest output after trim, 50 uA to 20 mA, 8 samples | at least 1.182 V | 1.1964 V | ff_hot sample 5 | met, schematic |
| Highest output after trim, 50 uA to 20 mA, 8 samples | at most 1.218 V | 1.2005 V | ss_cold sample 4 | met, schematic |
| Output within 0.75 % (stretch) | 1.191 to 1.209 V | 1.1964 to 1.2005 V | | met, schematic |
| Input-referred offset after trim, 16 samples | at most 2 mV | 0.90 mV | tt sample 7 | met, schematic |
| Offset before trim, mid-scale code (printed) | none | 5.25 mV | tt sample 1 | measured, schematic |
| Phase margin, 50 uA to 20 mA, 0 to 100 pF, loop opened at FB and at the pass gate | at least 45 deg | 15.8 deg (pass gate; 56.6 deg at FB) | ss_cold, 1 mA, 100 pF | **missed**, schematic (signoff/pending) |
| Supply rejection at DC, 10 mA | at least 50 dB | 68.9 dB | ss_cold | met, schematic |
| Supply rejection at 100 kHz, 10 mA | at least 26 dB | 41.3 dB | ss_cold | met, schematic |
| Supply rejection at 1 MHz, 10 mA (stretch) | at least 20 dB | 10.7 dB | ss_cold | missed, schematic |
| Load-step undershoot, 1 to 10 mA in 1 us, 100 pF | at most 80 mV | 19.5 mV | ss_cold | met, schematic |
| Start-up from enable to within 1 %, calibration included | at most 20 us | 8.8 us | ss_cold, 50 uA | met, schematic |
| Bias start-up to within 5 % | at most 3 us | 1.01 us | ss_cold | met, schematic |
| Quiescent current, clock stopped | at most 130 uA | 97.8 uA | tt | met, schematic |
| Model rows, logic bench, reset test and flow | | | | not built yet (signoff/pending) |

The loop's compensation is not finished. Opened at the pass gate, the one node that every loop passes, the
loop has 15.8 to 18.3 deg of margin at 1 mA into 100 pF and is conditionally stable at 50 uA into 100 pF; the
output impedance peaks with a Q of up to 3.6. Five redesigns were tried (doc/design-notes.md); the best held
47 deg everywhere but lost the supply rejection at 100 kHz, so none landed.

The project's own rows (review findings and block checks) are in the same run's table. Missed on the
schematic and listed: small_step_ringing (45.5 % at ff_hot against 25 %), pass_gate_floor (-39.2 deg at tt,
50 uA, 100 pF against 10 deg), output_impedance_q (3.6 at ss_cold, 1 mA, 100 pF against 1.2), and
rail_dip_output_low and _high (1.1519 and 1.2445 V at ss_cold during a 100 mV rail dip with 50 ns edges; the
trim code is kept). All other own rows are met, among them the analog-ready flag below 1.25 V of rail (17 uV
at most) and the bias's flipped follower (58.4 deg or more). The verdict of that run is SIGNOFF OPEN:
everything that failed is on signoff/pending. Only SIGNOFF PASS is signed off.

## Set-up and commands

The machine needs ngspice 45, Verilator, the IHP SG13G2 kit under PDK_ROOT and the sign-off command
`signoff`, which this project uses as its sign-off tool. Its last line is the verdict, and only SIGNOFF
PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

    make typ     # builds the logic library and runs the regulator at typical (regulate bench)
    make test    # builds, runs the Python tests and signoff run on every configuration in signoff/
    make corners # every bench at every corner with the mismatch samples (the whole signoff run)

`python3 layout/rules.py GDS` measures two of the kit's layout rules on a GDS, the tie distance of LU.b and
the spacing beside wide metal; it has its own tests and waits for the drawn core. `make cal` builds the d_cosim library of the calibration logic from source into build/cal. CI runs
`.ci/run`, which installs what is missing and calls `make test`.

## Documents

- doc/design-notes.md: design failures met on the way, with cause and fix
- doc/review.md: the review findings and the runs that show them
- doc/design_review.rst: the plan's review cases, their severity, fix and covering test
- signoff/README.md: run counts and times of the sign-off
- signoff/pending: every row, cell and fault that is not met or not built yet
