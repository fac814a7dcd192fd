Design review
=============

The plan was reviewed before any circuit existed, in two rounds, by working concrete cases through it,
and its revised pass-gate drive a third time (R13 to R18). The redesigned cells were then read by a reviewer
who had only the specification, the plan and the cells, and who simulated their own cases on the schematic
(D1 to D11). The table keeps each case that held, its severity, the fix, and the test or run that covers it. The
results of those runs are in doc/review.md.

.. list-table::
   :header-rows: 1

   * - Case
     - Severity
     - Fix
     - Covered by
   * - R1: at 50 uA and 100 pF the Miller loop's unity-gain frequency meets the output pole of the pass device
     - high
     - unity-gain frequency set near 1.3 MHz (Cm1 2.4 pF, fixed tail); damping stage on PG
     - loop bench, rows phase_margin
   * - R2: a Cm1 cut switch on N1 is sub-threshold at ss_cold
     - high
     - transmission gate at the VOUT plate
     - loop bench at ss_cold
   * - R3: ideal current loads drive VOUT negative while the pass device is held off
     - medium
     - one compliant sink for every calibrating bench
     - vout_during_calibration
   * - R4: an NMOS-input comparator cannot decide at the level of N1
     - high
     - PMOS-input StrongARM; amplifier mirror widened so N1D stays near 0.78 V at ss_cold
     - comparator_decides
   * - R5: the search starts before the analog side is up
     - high
     - analog-ready flag from the bias; the search restarts on any fall of it
     - rail_ramp_output, rail_ramp_offset, tests/test_cal_cosim.py
   * - R6: with VDDL absent the level shifters hold random states
     - high
     - VDDL-good detector forces every level shifter off
     - no_logic_supply_rail_current, no_logic_supply_output
   * - R7: each decision carries the previous step's swing at N1
     - medium
     - equaliser and two settle clocks
     - trim_residue_at_edges, trim_rails_beyond_range
   * - R8: a PTAT correction drifts against a flat offset
     - medium
     - flat DAC current with a PTAT tail
     - make drift (doc/crossings.md)
   * - R9: the 1.5 % window was budgeted as one number
     - medium
     - split budget; half-step shift of the DAC after the search
     - vout_low, vout_high; trim prints the divider's error
   * - R10: the inner Miller loop is not checked
     - medium
     - small load step at 50 uA into 100 pF
     - small_step_ringing
   * - R11: calibration transients against the CI time
     - low
     - run counts and times recorded
     - signoff/README.md
   * - R12: the loop bench opens the loop only at FB, where the Miller loop through Cm1 stays closed. At the
       pass gate the margin is 15.8 to 18.3 deg at 1 mA into 100 pF, and the loop is conditionally stable
       at 50 uA into 100 pF
     - high
     - not fixed yet. The loop bench now opens the loop at the pass gate too, and the zout bench reads the
       output impedance's peak. Six compensation attempts are recorded in doc/design-notes.md; none kept
       every met row met (supply rejection, load step, an operating point that ngspice finds), so the
       compensation is unchanged, the core was drawn with it, and the rows are listed. As no redesigned
       loop landed, there was no redesign for a fresh reader to review
     - phase_margin (both breaks), pass_gate_floor, output_impedance_q, small_step_ringing
   * - R13: with a low damping corner the 1 to 10 mA step holds VOUT low while M4's gate recovers
     - high
     - plan: f4 of 0.2 to 0.5 MHz and a pull-down of a fixed current less a copy of MN3's. Built: the
       class-AB pull (10 uA less 1.5 copies of MN3, mirrored 3 times); f4 near 20 kHz, because a higher
       f4 takes the pass-gate floor below -18 deg (doc/design-notes.md), with the push and return limits
       of D1 and D3 for the large-signal recovery
     - load_step; lstep prints FB - VREF and M4's current at the undershoot
   * - R14: with a low corner the start-up misses 20 us
     - medium
     - G4 recovers through its diode stack; the startup rows cover it
     - startup (ss_cold at 20 mA into 100 pF is among its points), startup_light_unloaded (tt, 50 uA, 0 pF)
   * - R15: PG's DC balance drifts with temperature
     - medium
     - M4's quiescent current is taken from PG by a replica sink (MN4S) on M4's own bias leg (MN8),
       so the second stage carries only the difference (M4 runs 16 to 19 % below its copy)
     - trim_edges prints the second stage's push and FB - VREF at both ends of the code; trim prints
       FB - VREF per mismatch sample
   * - R16: a series current cap does not pass gm4 unchanged
     - medium
     - no cap in series with M4
     - loop prints M4's VSD, current and transconductance beside both margins
   * - R17: the reviewer's weak-inversion pair (not held)
     - low
     - none needed; the UGF bound stays a check
     - loop prints the UGF of each break
   * - R18: a rail dip below the analog-ready threshold after ready restarts calibration
     - low
     - none: outside the rail's range
     - rampup's dip scenarios; model_line and line_window_transistors
   * - D1: the 1 to 10 mA step misses 80 mV and VOUT collapses at 1.5 V: M4 surges to 3.5 to 6 times its
       quiescent current through Cm2, the class-AB pull reaches 25 uA and the boost trips only after N1
       has fallen 110 to 190 mV
     - high
     - fixed as proposed, in part: a push limit in the damping stage (a sense copy of M4 against a fixed
       sink, the excess fed back into G4) holds M4 near 1.2 to 1.3 times its quiescent current; the pull
       mirror is 3 times (30 uA at most); the relay boost is removed. 59 mV at ss_cold on the schematic
       (914 mV before); see doc/review.md for the extracted figures
     - load_step (lstep, every corner)
   * - D2: the slew boost drives a 20 MHz limit cycle after the step
     - high
     - fixed: the boost is removed; with the push bounded it no longer switched in the step, and its
       removal changed no load-step figure
     - lstep, load_release
   * - D3: after a fast release G4 is pushed above VIN and M4 stays off for 20 to 46 us; with M4 off the
       pass-gate margin is 6.9 deg at 50 uA, 100 pF
     - high
     - fixed in part: a return limit (a second sense copy against 0.31 uA from the bias) pulls G4 down
       once M4 falls below about 0.6 times its current; the small step 10 us after the 10 to 1 mA return
       rings by under 3 % (233 % at ss_cold without it). No bleed on VOUT: below the 50 uA minimum load
       (1.2 and 10 uA into 100 pF) the loop relaxes in a 5 us cycle after the calibration's release
       (doc/design-notes.md), which the datasheet states
     - load_release, small_step_ringing (lstep)
   * - D4: f4 (80 kHz, R4 Cm2 1.9 us) and Cp (4.5 pF) are outside the plan's figures, and the two levers
       conflict: a high f4 takes the floor below -18 deg, a low one breaks the push and recovery
     - medium
     - the low f4 is kept (six diodes in series, near 20 kHz) and the conflict is resolved in large signal
       by the push and return limits, so the diode only sets the small-signal corner; Cp is 60 um (5.4 pF).
       The plan is not the project's to edit
     - loop (pass_gate_floor, phase_margin), lstep
   * - D5: the offset before trim is 5.8 mV sigma (15 seeds), 3 sigma near the +-16 mV trim range; the
       amplifier's mirror MN1/MN2 dominates
     - medium
     - not fixed; proposed four times the mirror's area at the same W/L
     - offset (16 samples) and trim (8 samples a corner); offset prints the offset before trim
   * - D6: during calibration the boost pulls PG 195 mV below VIN against the pull-up, and VOUT leaks to
       0.48 V on a 1 MOhm load at ff, 105 C
     - medium
     - fixed by removing the boost: while calibrating the output stays below 0.03 V on a 1.2 uA load at
       ff_hot and ss_cold (startup at iload = 1.2 uA, schematic; no row prints it)
     - startup (vout_min_cal_v); a highest output during calibration is not printed
   * - D7: after the calibration's release VOUT overshoots to 1.40 V (ff, 105 C, 50 uA) and settles in
       3.9 to 5.9 us
     - medium
     - improved by the limits: the overshoot after the release is 1.232 V at tt, 50 uA (1.48 V before,
       schematic)
     - startup, startup_light_unloaded
   * - D8: G4's nanoamp path makes the operating point unreliable; a 10 us transient fallback leaves M4 at
       2.1 uA
     - medium
     - the fallback runs 60 us with the supplies ramped over 20 us (signoff's spice init), and loop prints
       M4's current beside its margins; with the push limit's gain at 16 the extracted core's fallback
       diverged at tt, at 4 it converges (doc/design-notes.md, operating points)
     - loop, psr, zout at every corner (doc/design-notes.md, operating points)
   * - D9: quiescent 120.5 uA at 1.8 V, over the 120 uA budget (limit 130 uA at tt)
     - low
     - none: the row is at tt, 1.65 V
     - quiescent
   * - D10: supply rejection above 1 MHz is 10 to 15 dB
     - low
     - none: the stretch row stays listed
     - psr_1m, model_line, line_window_transistors
   * - D11: size comments that did not match the cells (MB's current, MN3's, G4's excursion, M4 against
       its copy, the mirror's sigma)
     - low
     - comments corrected to the measured figures
     - reading the cells
   * - S2: a slowly ramping rail calibrates where the analog side cannot work and keeps the wrong code. The
       run showed it through a false analog-ready flag between 0.75 and 0.93 V of rail rather than through
       the tail's headroom
     - high
     - the search restarts on any fall of the flag, before or after ready
     - rail_ramp_output and rail_ramp_offset, scenarios 3 and 4
   * - S3: at slow transistors when hot the analog-ready threshold reached 1.59 V over mismatch, above
       the 1.5 V rail, so the regulator never started
     - high
     - the rail, divided by rppd units, is compared with VREF
     - analog_ready rows at 105 C, nominal and spread; rail_start_hot
   * - S4: at 50 uA, 5 to 20 pF, the pass-gate margin fell to 38.4 deg (ff, -40 C): the replica sink's
       excess starved the pull mirror
     - high
     - sink of 104 fingers, MP7 2.5 times MP6
     - phase_margin_mid_cap, crossing ff_cold_1v8

The second round's first case (supply rejection at 100 kHz falling to 20 dB with a current sink) did not
hold: the psr bench uses a 10 mA compliant sink and gives 41 dB at the worst corner, because PG follows the
rail through the second stage's mirror.
