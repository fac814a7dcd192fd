Design review
=============

The plan was reviewed before any circuit existed, in two rounds, by working concrete cases through it.
The table keeps each case that held, its severity, the fix, and the test or run that covers it. The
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
   * - S2: a slowly ramping rail calibrates where the analog side cannot work and keeps the wrong code. The
       run showed it through a false analog-ready flag between 0.75 and 0.93 V of rail rather than through
       the tail's headroom
     - high
     - the search restarts on any fall of the flag, before or after ready
     - rail_ramp_output and rail_ramp_offset, scenarios 3 and 4

The second round's first case (supply rejection at 100 kHz falling to 20 dB with a current sink) did not
hold: the psr bench uses a 10 mA compliant sink and gives 41 dB at the worst corner, because PG follows the
rail through the second stage's mirror.
