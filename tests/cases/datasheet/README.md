Inputs of tests/test_datasheet.py, written by hand or by a few lines of numpy for these tests; none comes
from a simulation.

- values.csv: an excerpt in the form of signoff's spec/values.csv, values typed in.
- loop_bode.txt: the loop bench's wrdata columns (frequency with FB gain and phase, then PG gain and
  phase), both breaks T = 1e4 / ((1 + jf/100 Hz)(1 + jf/2 MHz)), 10 points a decade from 10 Hz to 1 GHz.
  Its gain falls through 0 dB at 910.18 kHz with a phase margin of 65.54 deg (bisection on the formula).
- loop_bode_garbled.txt: its first four rows, with a word in place of a number.
- psr_curve.txt, startup_wave.txt: the psr and startup benches' wrdata, a few rows.
- trim_run.log: the lines of a trim_edges run.log that the datasheet reads.
- lstep_compare.csv, fit.json, line_summary.json: the model benches' records, a few rows.
