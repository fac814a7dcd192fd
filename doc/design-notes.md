# Design notes

Failures met while building the first cut of zamreg, each with its cause and the fix that was made.
Figures are from `signoff sim signoff/zamreg.toml BENCH --corner CORNER` runs on the schematic.

## Loop and compensation

**A single voltage injection read the loop gain wrong above 10 MHz.** The injected source sits between
the divider tap (about 27 kOhm) and the amplifier's gate, whose impedance falls to a few kOhm there, so the
voltage ratio rose back towards 0 dB at 100 MHz. Fix: the loop bench injects a voltage and then a current at
the same point and combines them by Middlebrook's formula.

**With Cm1 = 1.35 pF the phase margin at 50 uA into 100 pF was 30 to 36 degrees.** The unity-gain
frequency of 2.2 MHz sat on the output pole of the pass device at light load (gm of about 1.7 mS into
100 pF). Fix: Cm1 = 2.4 pF (40 x 40 um), which puts the unity-gain frequency near 1.3 MHz.

**A load-adaptive amplifier tail, tried for supply rejection at 10 mA, broke the trim.** A replica of the
pass device fed the tail and the DAC reference. The DAC's correction then moved with load, and its NMOS
steering switches, with their sources at the 0.9 V load nodes, lost their drive to the body effect, so the
output fell 90 mV at 20 mA. The tail was made fixed again: the second stage's PMOS mirror makes PG follow the
rail, and the psr bench with a 10 mA compliant sink gives 30 dB at 100 kHz at tt with the fixed tail.

**Doubling the damping stage's gm4 lowered the phase margin.** More conductance on PG cut the second stage's
gain at the unity-gain frequency and weakened the Miller split of the output pole. gm4 stays at 15 uA.

**After calibration the loop went into a limit cycle at 50 uA (ss_cold).** When Cm1 reconnects, N1 is
kicked low and PG swings by 0.7 V; the damping stage's gate follows PG through Cm2 and recovered through its
500 kOhm bias resistor in about 1 us, which set a 0.9 us relaxation with VOUT between 0.92 and 1.42 V for
over 4 us. trim read 1.218 V at 50 uA, and start-up took 19.3 us. Fix: 100 kOhm, so the gate recovers in
0.2 us; start-up at ss_cold and 50 uA is now 8.3 us, and the phase margin at ff_hot, 50 uA, 100 pF went
from 62 to 57 degrees. A source-degenerated gm4 was tried too; it ended the limit cycle as well but left
under 4 dB of gain margin.

## The loop seen at the pass gate

The loop bench first opened the loop only at the amplifier's FB input, where the Miller loop through Cm1
stays closed. Opened at the pass gate as well (the one node that every loop passes), the margin of the
unchanged compensation is 15.8 to 18.3 deg at 1 mA into 100 pF at all three corners, 17.6 deg at 50 uA with
no load capacitance, and the phase lies below -180 deg from about 100 kHz to 1 MHz at 50 uA into 100 pF
(conditionally stable). The output impedance at 1 mA into 100 pF peaks at 324 Ohm at 15.8 MHz, a Q of 3.3
against the load capacitor. The second stage drives PG with only gm4 of about 0.16 mS beside the pass gate's
4 to 6 pF, so the pole pair of PG and VOUT that the Miller loop closes has a damping near 0.1.

Six structures were tried at the pass-gate break with `build/dev` copies of the core, each over 50 uA,
1 mA and 20 mA with 0 and 100 pF. None kept every met row met, so the compensation is unchanged and the
phase_margin row is listed with these attempts. Figures are schematic.

1. **Damping stage with a low corner and a pass-device Miller capacitor.** M4 160/1 at 30 uA (gm4 about
   0.65 mS), Cm2 5.4 pF with 1 MOhm (corner near 30 kHz), a 2.9 pF capacitor from PG to VOUT across the pass
   device, Cm1 3.5 pF, second-stage mirror 1:4. The pass-gate margin was 47.0 deg or more at every corner,
   load and capacitance, the FB margin 55.7 deg or more, and the output impedance's Q at most 0.95; the load
   step and the small-step ringing were met (38 mV, 13.5 %). Supply rejection at 100 kHz fell from 41 to
   17 dB: M4's gate follows PG from 30 kHz up, so PG is tied to VSS through 1/gm4 and no longer follows the
   rail, and the pass device sees the whole ripple. The low corner was needed: with the old 0.8 MHz corner
   the pass-gate loop passes -180 deg at 50 uA into 100 pF.
2. **The same damping stage as a PMOS from VIN.** Supply rejection at 100 kHz came back to 37 to 39 dB and
   the margins reached 48.5 deg at ff_hot, but a 1 to 10 mA load step collapsed the output to 0.1 V at tt
   and ss_cold: when PG must fall, M4's gate follows it through Cm2 and the PMOS turns on hard, so PG only
   moves as fast as the gate recovers through R4. A corner of 0.3 MHz still collapsed at tt and ss_cold.
3. **The PMOS damping stage with its sink driven from N1D** (class AB from the amplifier's diode side). The
   load step still collapsed (330 to 550 mV) and the pass-gate margin fell to 31.6 deg.
4. **The PMOS damping stage with a current limiter in its source.** Supply rejection 42 dB and load step
   21 to 28 mV at tt and ff_hot, but 263 mV at ss_cold, and the limiter's degeneration of gm4 dropped the
   margin to 25.6 to 30.7 deg at ff_hot, 50 uA, 100 pF.
5. **NMOS damping stage between the two corners.** With 200 kOhm and 1.9 pF the supply rejection at 100 kHz
   is 26.5 dB at ss_cold (limit 26) and the worst pass-gate margin 40.6 deg; with the old corner and the
   larger gm4, 31 dB and 32.5 deg, while the small-step ringing rose to 62 %. The trade between rail
   rejection and light-load damping stays as long as the damping conductance is tied to VSS.

6. **PMOS damping stage with a clamp on its large-signal current, and a pull-down from N1D.** M4 80/2 at 40
   uA from VIN, Cm2 5.4 pF with 1 MOhm, Cp 2.9 pF across the pass device, Cm1 4.7 pF, second stage 5 uA with
   a 1:2 mirror. A 1/10 replica of M4 runs against a sink of 1.15 times its own quiescent share; what
   overflows is mirrored back onto PG 13 times, so M4's net push into PG stops near its quiescent current
   when PG falls fast, while the small-signal damping is untouched. A mirror of the amplifier's diode (60/1
   from N1D, 30 uA) adds a pull-down that grows when N1 falls. Small-signal it is the best so far: at
   ss_cold and ff_hot, the pass-gate margin is 47.8 deg or more at every point that ran but one, with no
   pass of -180 deg where the loop has gain, output-impedance Q 0.77 to 1.39, small-step ringing 4.2 % at
   ss_cold (the other corners did not print it), supply rejection at 100 kHz 31.7 dB at ss_cold and 41.6 dB
   at ff_hot. It still misses: 38.6 deg at ss_cold, 50 uA, 100 pF; the load step is 73 mV at ss_cold (limit
   80, where the landed circuit gives 19.5 mV), because at -40 C the bias current falls and the pull-down
   with it (MN5 gave 37 of its 60 uA in the variant without the N1D pull-down); and ngspice finds no
   operating point at tt (loop, psr and zout), nor at ss_cold, 20 mA, 0 pF, so the benches could not run.
   Without the N1D pull-down the ss_cold load step collapsed to 0.16 V (clamp gain 1.0) or reached 88 mV
   (1.3).

What the attempts show: damping that keeps the rejection must be tied to VIN, and then PG needs a pull-down
that follows the signal, as strong as the damping stage's large-signal current (a class-AB second stage).
Attempt 6 shows that a clamp on the damping stage's large-signal push does most of that; what is left is a
pull-down that does not weaken at -40 C (a bias for MN5 that does not fall with the constant-gm current
at ss_cold), a margin at ss_cold and 50 uA, and a circuit whose operating point ngspice finds unaided.
The core was drawn with that compensation first, so that every row simulated an extracted core; the
section below replaces it.

## The pass-gate drive redesigned

The structure is the revised plan's (architecture, section 1): M4 a PMOS from VIN, 128 fingers of 1u/1u at
about 40 uA, with Cm2 (4 pF) from PG to its gate G4; G4 held by a diode that is a series stack of M4's own
fingers; M4's quiescent current taken from PG by a replica sink MN4S (128 fingers of MN8's bias NMOS); a
class-AB second stage whose pull-down grows as N1 falls; a slew boost; Cp (4.5 pF) across the pass device in
the pass cell; Cm1 4 pF. Figures are from `build/dev` runs of the bench decks on the schematic unless named
as extracted (`signoff sim signoff/zamreg.toml BENCH`, core extracted); they are the attempts on this
structure.

**The damping stage's current followed the diode's length, not its width.** With the diode as one 1u/4u
device (and its sink 1u/4u) M4 carried 1.5 to 2 times its design current. Units of M4's size in series
(four 1u/1u PMOS, four 1u/1u NMOS for the sink) hold M4 within 10 to 15 % below its replica at every corner
and load (true operating points: 37 uA against 43 uA at tt, 24 against 27 at ss_cold, 55 against 64 at
ff_hot).

**Earlier figures came from points that had not settled.** ngspice's transient fallback runs 10 us, and
G4's diode of 0.08 uA slews Cm2's 4 pF at 20 mV/us, so the fallback's end was no operating point: at
ss_cold, 1 mA it gave M4 97 uA and VOUT 1.22 V, at 20 mA 214 uA with the boost on. 60 us reaches the same
point as 150 and 400 us (M4 23.9 uA, VOUT 1.1979 V at ss_cold, 20 mA). All margins of this section are from
60 us points (signoff's spice init: `optran 1 1 1 200n 60u 0`).

**A strong pull mirror made the pass-gate loop cross 0 dB near 40 MHz.** With the pull side mirrored 10
times (pull gm 15 times MN3's) the pass-gate margin fell to 21 deg at tt, 1 mA, 100 pF and to -7 deg at
ff_hot, 50 uA, 0 pF. The pull diode node X runs at 1 to 2 uA, so its pole (near 50 MHz) sits at that
crossing. Attempts: a 5 times mirror, 36 to 42 deg at the worst points; 1 copy of MN3 in place of 1.5,
43 deg; 2.5 times (MNX doubled), 45.5 deg or more everywhere. Kept: 2.5 times, 25 uA at most.

**The floor at 50 uA sits on a resonance near 100 kHz.** At ff_hot, 50 uA, 0 pF the pass-gate phase comes
within 8.3 deg of -180 deg at 170 kHz with 59 dB of gain left. Cm2 of 60 um, Cm1 of 40 or 55 um, and a push
mirror of 1:1 moved it by less than 3 deg or cost the FB margin; Cp from 3 to 4.5 pF (55 um) gave 12.5 deg,
and Cm1 4 pF (52 um) with it kept the FB margin at 58 deg at ff_hot, 50 uA, 100 pF. A lower f4 lifts the
floor at 100 pF (eight diodes in series: 14.6 deg at tt, 15.4 at ff_hot), but see the next note.

**The damping stage is a Miller capacitance of 512 Cm2 on PG below f4.** G4's diode is 1/512 of M4, so
when PG falls at a rate s, M4 pushes 512 Cm2 s into PG: 0.65 mA at 0.3 V/us. The model bench's fit puts f4
near 31 kHz with four diodes in series and 16 kHz with eight (gm4 0.41 mS at tt), far below the 0.2 to 0.5
MHz that the plan names; with the 8-stack G4 took tens of us to recover after the 10 mA step, and the small
step at 50 uA, 10 us later, rang by 103 %. With four: 21 %. With one diode (f4 near 120 kHz) the load step
was 146 mV and the release held 0.02 %, but the pass-gate floor at 50 uA, 100 pF fell to -20 deg. With two,
191 mV and -5 deg. Kept: four, with the floor at 50 uA, 100 pF a listed miss.

**The slew boost drove a limit cycle.** The boost (MN3C against MP7B at Y, MB from PG to VSS) is a
comparator on N1, and N1 follows VOUT through Cm1 at high frequency, so a boost strong enough to stop the
Miller push (MB 4u/0.5u, about 1 mA) closed a fast bang-bang loop: through the 1 to 10 mA step VOUT rang
between 0.97 and 1.42 V near 20 MHz for 6 us. Attempts at tt (load step / release excursion with 100 pF):
no boost, 165 mV / 96 % (the 20 mA return collapses); MB 4u, 236 mV / 0.45 %; MB 1u, 113 mV / 0.45 %; 0.2
pF at Y, 915 mV; a weaker, slower Y (MP7B 0.15 uA), 978 mV. Kept: MB 1u/0.5u with MP7B 0.6 uA. Extracted,
the load step is 169 mV at tt and the output collapses at ss_cold (926 mV, M4 pushing 126 uA at the dip
against 30 uA before it, FB 309 mV below VREF): load_step, small_step_ringing and the model's load step are
listed misses. What is left is a pull-down proportional to the error and strong at -40 C without a fast
local loop through Cm1, or a damping stage whose large-signal push is bounded (attempt 6 above bounded it
with a replica clamp).

**At -40 C the output comes back from the calibration's release too slowly.** While calibrating, PG is held
at VIN and G4 is dragged up with it through Cm2; at the release PG must fall by about 1 V, G4 follows it down
and M4 pushes against the pull-down, so at ss_cold the output is within 1 % only 21 to 25 us after enable
(startup), still at 0.61 V 20 to 24 us after enable at 10 mA (regulate_all), and the trim bench's first window
and trim_edges' residue window catch it on its way up (vout_low -0.016 V, vout_high 1.248 V, residue 403 mV).
tt and ff_hot are met, but at tt, 50 uA the output overshoots to 1.48 V after the release and rings near 3 MHz
between about 1.1 and 1.35 V for 3 us before it settles within 1 % at 14.3 us (doc/datasheet_startup.png). Not
fixed; the same missing bound on M4's push as the load step (design review D1, D7).

**Cp on the core side of the pass-gate break gave a right-half-plane pole in the measurement.** Cp from PG
to VOUT in the core closed a local loop Cp - VOUT - Cm1 - N1 - second stage inside the break; on the pass
side the break sees it in the pass device's path. Cp is in the pass cell.

**An NMOS follower clamp on G4 ran out of headroom.** A follower from VIN to hold G4 up needed its gate
above VIN with the body effect. Dropped for the diode stack.

## The damping stage's push and return bounded

The cause of the misses above is one: G4 follows every fast move of PG through Cm2, and only the diode
(1/512 of M4) brings it back. The fix keeps the diode for the small-signal corner and bounds M4 in large
signal with two current comparisons in cells/dfc.spice. Figures are from `build/dev` runs of the bench
decks on the schematic (lstep, loop) and `signoff sim signoff/zamreg.toml BENCH --schematic`, unless named
as extracted.

**The push limit.** A sense copy of M4 (MLS, 8 of its 128 fingers) is compared with a fixed sink (MLR, 9
fingers of MN8, the replica's density); the excess is mirrored 16 times into G4, so M4 cannot push much
beyond 1.35 times its quiescent current. Attempts, the 1 to 10 mA step at ss_cold with the boost in place or
not: without the limit, 914 mV; sense 4 against sink 6 fingers (gain 8), 77 mV with the boost ringing at 20
MHz, 753 mV without the boost; 4 against 4 (gain 16), 61 mV at ss_cold and 48 mV at tt with no boost, but at
ff_hot the mirrors' leakage reached G4 at rest (M4 51.5 against 54.3 uA) and the pass-gate floor at 50 uA,
100 pF fell to -24 deg; 4 against 5, 98 mV; 4 against 5 with the pull mirror 1.6 times stronger (MN5 8u),
54 mV, but the pass-gate margin at ff_hot, 50 uA, 0 pF fell to 38 deg (MN5 7u: 43 deg, 63 mV; 6u: 48 deg, 77
mV); 8 against 9 with MN5 6u, 55 mV at ss_cold, 45 mV at tt, 41 mV at ff_hot, no effect at rest. With G4
held by an ideal source the step dips 22 mV: the rest is the limit's own delay of a few tens of ns and the
pull's 30 uA. 16 against 18 gave 50 mV for 2.3 uA more current; not taken. Kept: 8 against 9. The gain into G4 was 16
at first; with the core extracted ngspice then found no operating point at tt (operating points, below), and a
gain of 8 did not converge either, while 4 (MLC 2 fingers) did at the point tried; the load step is 54 mV with 8
and 59 mV with 4 at ss_cold (44 and 45 mV at tt). Kept: 4.

**The return limit.** A second sense copy (MUS, 2 fingers) against 0.31 uA from the bias (MUR) pulls G4
down with a gain of 8 once M4 falls below about half its current. Without it, after the 10 to 1 mA return
G4 stayed 0.1 to 0.2 V high for over 20 us and the small step at 50 uA that follows rang by 233 % at
ss_cold; with it, under 3 % at every corner. A narrower band (MUS 4 against MUR 3 fingers, onset near 0.8
times) let the two limits take turns after the calibration's release: four of eight ss_cold mismatch
samples of the trim bench read 0.99 to 1.30 V. Kept: onset near 0.53 times.

**The slew boost removed.** With the push bounded, the boost (a relay on N1) no longer switches in the load
step, and removing it changed no figure of the load step; it also ends design review D2 and D6 (while
calibrating the output now stays below 0.03 V on a 1.2 uA load at ff_hot and ss_cold).

**Six diodes in series.** With G4's large-signal return no longer left to the diode, f4 can come down:
four diodes left the floor at 9.0 deg (ff_hot, 50 uA, 100 pF), eight gave 11.4 deg or more but the trim
bench's ss_cold sample 1 was still 17 mV high 4 us after the calibration's release (1.2169 V against 1.2012
with four), six give 10.9 deg or more and that sample 1.2016 V. Kept: six.

**After the change, on the schematic:** load step 55 mV (ss_cold), 45 (tt), 41 (ff_hot); small step ring
0.3 % or less at tt and ss_cold, 2.1 % at ff_hot; startup 10.2 us at ss_cold, 8.4 us at tt, with the overshoot
after the release 1.232 V at tt (1.48 V before); regulate_all, vout_low and vout_high met at every corner
(trim bench, 8 mismatch samples); pass-gate margin 47.4 deg or more, FB margin 62 deg or more, floor 10.9
deg or more over the 18 points; psr_dc 66.6 dB, psr_100k 37.0 dB; quiescent 120.6 uA. Unchanged: psr_1m
11.4 dB and the rail dip (1.1545 / 1.2490 V at ss_cold).

**One mismatch sample falls into a limit cycle after a fast release.** In the full run (core extracted),
the trim bench's tt sample 6, after its 20 mA to 50 uA return with a 0.5 us edge, ran a sustained cycle of
about 1.6 us, VOUT between 0.8 and 1.6 V (vout_high 1.3616 V): PG rises fast, G4 is kicked up and M4 turns
off, the replica sink's 40 uA pulls PG back down against the second stage, the return limit brings G4
back, X and N1 swing rail to rail and the push limit fires on the way down; each cycle repeats it. In that
sample the push limit's node S already sits at 0.2 V at rest at 20 mA (0.05 to 0.09 V nominally), so the
limit is half on: the mismatch of MLS against MLR eats its onset margin. The release bench (100 ns and 1 us
edges, nominal devices, every corner) settles within 0.015 %. Not fixed: candidates are a larger sense and
sink (16 against 18 fingers, half the mismatch) and a replica sink that follows M4 when M4 is switched off;
listed (vout_high, review-D3-release-recovery).

**Below the specified load the loop relaxes.** At 1.2 uA and 10 uA into 100 pF (under the 50 uA minimum)
the output runs a 5 us cycle between 1.0 and 1.49 V after the calibration's release: with the pass device
off, M4 is pushed off by the fast rise of PG, the replica sink's 40 uA is left to the second stage's push,
N1 rises to 1.25 V and takes 2 to 4 us to come down, by which time VOUT has fallen below its target and the
pass device turns on hard. A return limit four times stronger (MUG 32 fingers) brings G4 back within
0.5 us but leaves the cycle as it is. At 25 uA it settles in 10.6 us at ss_cold. The circuit before this
change settled at 1.2 uA in 20.5 us. Not changed: outside the specified range, stated in the datasheet.

## The limits' thresholds against mismatch

The limit cycle of tt sample 6 above came with the push limit half on at rest. The limits compare copies of
M4's current with fixed references, so their onsets, as multiples of M4's current at rest, move with the
mismatch of M4 against its diode, of the sense copies against M4, and of the references against MN8 and
MP8, all of them 1 to 8 um2 devices in weak or moderate inversion. Figures in this section are from a
scratch deck of the damping stage alone (cells/dfc.spice with 0 V sources in the drains of M4, MN4S, MLC
and MUG, PG held at 1.0 V, 5 uA into IB_DFC, a current swept out of G4 from -3 to +3 uA in 2 nA steps; 48
seeds of the kit's mismatch models at each corner; onset where MLC or MUG carries 0.05 uA), not committed:
a run of the whole regulator with mismatch is the trim bench.

**Attempt 1 on vout_high: the devices that set the onsets made larger.** With the cells as they were the
push limit's onset spread from 1.04 to 1.40 times M4's current at rest over 48 tt seeds (sigma 0.09; at
ss_cold sigma 0.13, lowest 1.06), and the return limit's from 0.42 to 0.96 (sigma 0.13; ss_cold 0.40 to
0.98), so in some samples one limit sat at the edge of acting with M4 at rest. What each change did at tt
(sigma of the push onset / of the return onset):
- MLS 16 strings of two and MLR 18 strings of two (4 times the area), MUS, MUR and MUD/MUM 16 times: 0.079 /
  0.046. The push onset hardly moved, so it was not set by MLS and MLR.
- G4's diode and its sink as two strings of twelve (4 times the area of one string of six), alone: 0.069 /
  0.123; with MUD and MUM 4u/4u: 0.070 / 0.054; with MUR a string of four 4u/1u too: 0.070 / 0.045. The
  return onset is set by MUD-MUM and MUR; a larger MUS (4 strings of two) gave 0.042 and was not taken.
- All of it, with MLS and MLR in strings of two: 0.046 / 0.046 at tt, 0.062 / 0.061 at ss_cold, 0.034 /
  0.036 at ff_hot. MLR of 18 strings put the push onset's mean at 1.15, 1.20 and 1.12 (tt, ss_cold, ff_hot)
  with lowest samples 1.07, 1.09 and 1.06; 19 strings, 1.21, 1.26 and 1.18, lowest 1.12, 1.14 and 1.11.
  Kept: 19 strings (onset 1.19 times MLS's share nominally), return onset 0.56 at tt, highest 0.69.

After the change (core redrawn, extracted; `signoff sim signoff/zamreg.toml lstep loop trim release -j 8`),
the trim bench's 24 samples read 1.1963 to 1.2016 V, all within the tight limits; its samples are not the
earlier run's, since the extraction's devices changed.

**The strings' wiring slowed the push limit.** In the first drawing of the strings, S, the node where MLS
meets MLR, carried 47 fF of wiring (22 fF before), and the load step at ss_cold dipped 84.3 mV (limit 80;
schematic 61.3 mV, and 59.2 with the cells before). S must rise by about 0.4 V on the excess current before
MLD conducts, so its capacitance is the limit's delay: the same extraction with the wiring capacitors of S,
T, U and P removed dipped 56.8 mV, and with those of G4 and D8 removed 77.1 mV. The core was drawn again
with S short: MLR's strings directly under MLS's, MLD and MLM between them, the return limit's output
mirror MUE-MUG in a ring of its own beside the mirror group; wiring on S 18.9 fF, T 10.2, U 34.7, P 7.4
(T's 4u/4u MUD and MUM bring about 5 fF of it). The block is 320.2 by 77.6 um. The load step at ss_cold
then dipped 67.7 mV, extracted (72.1 mV before the change; `signoff sim signoff/zamreg.toml lstep loop zout
psr -j 8`).

## A cycle at a crossing

`make crossings` (doc/crossings.md) found startup missed at ss_cold_bcs (ss transistors with bcs rppd and
MIM, -40 C, 1.5 V): 28.75 us against 20 us, core extracted. From the calibration's release at about 9 us to
the end of the run at 30 us, VOUT runs a sustained sawtooth of about 1.6 us between 0.82 and 1.50 V at 50 uA
into 100 pF: a fast rise, then a straight fall at the load's 0.5 V/us, so the pass device is off for most
of each cycle and then on hard. The three locked corners settle, and the loop at this crossing keeps 48.5 deg
or more in small signal: the cycle is large-signal. The committed cells before the limits' strings do the
same on the schematic (28.54 us, `signoff sim mk/crossings.toml startup --corner ss_cold_bcs --schematic --at
iload=5e-05` in a worktree of that commit). Attempts on the schematic at this crossing, in worktrees with
one change each:
1. the return limit's output mirror 4 times stronger (MUG 32 fingers): 28.65 us;
2. the second stage's push mirror 1:3 in place of 1:2 (MP4 15u, 3 fingers): 28.73 us;
3. the replica sink at 7/8 of M4's replica current (MN4S 112 fingers): 28.74 us.
None changes the cycle. The internal nodes, saved in a scratch copy of the bench (schematic, 50 uA, 100 pF,
12 to 15 us; VIN 1.5 V): VOUT 0.80 to 1.49 V, PG 0.76 to 1.42 V, N1 0.02 to 1.13 V, G4 0.61 to 1.17 V, and the
limits' nodes S and U each swinging rail to rail in turn (0 to 0.79 V and 0.02 to 0.72 V). After each
overshoot PG is thrown up, G4 follows it through Cm2 to 1.17 V and M4 turns off; the return limit (U high)
brings G4 back over about 0.7 us while VOUT falls at the load's rate with the pass device off. Then PG falls,
dragging G4 down through Cm2, and the push limit (S high) holds M4 at its bound, so PG comes down only at the
pull's 30 uA less M4's excess over its replica sink; when the pass device turns on, VOUT overshoots again. The
two limits fire in turn, as in the trim bench's sample before the strings. What is left to try: a pull-down
that outruns M4's bounded push by more than the 30 uA
that the pass-gate margin at ff_hot allows today, a push bound nearer M4's quiescent current at -40 C, or a
replica sink that follows M4 off. None of these was built: the pass-gate clamp (next section) ends the cycle
at this crossing, 9.84 us at 50 uA.

## The pass-gate clamp

When the rail monitor was moved onto VREF, its new devices, drawn first in the netlist, re-drew every
mismatch sample after them, and the sign-off's trim bench missed vout_low: 1.1320 V at ss_cold sample 6
(limit 1.182). That die rings after the calibration's release: VOUT rises to 1.42 V, falls to 0.93 V and
swings twice more before it settles at about 13.5 us, after the bench's 12 to 13 us window at 50 uA. Each
swing is the cycle of the crossing above: after the overshoot the push drives PG to 1.2 to 1.3 V, far past
where the pass device turns off, and VOUT falls at the load's 0.5 V/us for the 0.5 to 1 us that PG takes to
come back. Samples 1 and 3 of the same corner overshoot to 1.35 to 1.42 V as well, and settle after one swing.
The trim bench at ss_cold over 24 samples (`signoff sim signoff/zamreg.toml trim --corner ss_cold --samples
24`): 1 of 24 missed (sample 6) with the new monitor, 0 of 24 at 20d6c26 (lowest 1.1911 V), so the ring is
a margin of the drive that any re-draw can expose, not a fault of the monitor.

Tried on scratch copies of the sample-6 deck (same die, extra elements appended after every other device):
1. a soft start of the amplifier's reference: its VREF input behind an RC and emptied at the release, 0.3 us:
   1.1830 V; 0.6 us: 1.1997 V. The first overshoot stays at 1.42 V: PG takes 1.2 us to fall from VIN to where
   the pass device conducts, longer than the ramp, and the amplifier is at its rail the whole time;
2. a clamp of PG at a replica of the pass device's gate, always on: 1.2024 V, one overshoot and no ring; PG
   peaks at about 1.0 V after the 20 mA to 50 uA release too (1.38 V before), VOUT's dip after it 1.13 V
   against 1.03 V. Left always on it fights the pull-up during calibration.

Built (cells/pass.spice): the clamp, switched on only while enabled and not calibrating. A 1/20 replica of
the pass device at 0.31 uA (from the damping stage's bias) sets R1, the gate voltage at which the pass device
carries about 6 uA; MCL, from PG, sinks only once PG rises above R1. Runs, core extracted:
- trim, ss_cold, 24 samples: all settled, 1.1974 to 1.2027 V;
- trim, 8 samples: ss_cold 1.1982 to 1.2017 V, ff_hot 1.1964 to 1.2009 V;
- loop, ff_hot: phase margin 46.18 deg or more (45.97 before), pass-gate floor 12.71 deg (13.32 before);
- release, ss_cold: the load-release row 0.0205 % (unchanged);
- the crossing ss_cold_bcs, startup at 50 uA into 100 pF: 9.84 us (28.75 us before, cycling).

Not fixed: at the crossing ss_cold_1v8 (ss, -40 C, 1.8 V) `make crossings` found no operating point for loop
at 3 of its 6 points (50 uA and 1 mA at 0 pF, 1 mA at 100 pF); before the clamp all 6 reached theirs through
the transient fallback. Scratch copies of the failing decks, one change each: the clamp's switch held open,
the 50 uA point converged without the fallback; switches of 2u/1u, the 50 uA point's fallback converged and
the 1 mA point's ended in NaN; a 20 MOhm bleed from R2 to VIN, the reverse. Whether the clamp adds a second
solution or only makes the fallback fragile was not found (listed, crossing-ss_cold_1v8-loop-op).

## The pass-gate margin inside the capacitance range

The locked phase_margin row and the loop bench swept 0 and 100 pF only, and `make crossings` never ran fast
transistors at -40 C. The row phase_margin_mid_cap (50 uA with 5, 10 and 20 pF) and the crossing ff_cold_1v8
(ff, bcs, -40 C, 1.8 V) showed the pass-gate break below 45 deg inside the range, core extracted: 44.26 deg
at ff_hot, 5 pF (44.62 at 10 pF); at ff_cold_1v8 38.43 deg at 10 pF, 39.49 at 5 pF, 38.94 at 20 pF and
43.66 at 0 pF, with its crossover at 9 to 13 MHz. The FB break kept 75.8 deg or more there.

Where the phase goes: scratch copies of the loop deck at ff_cold_1v8, 50 uA, 10 pF, each with one element
added that has no DC path, so that the operating point stays (margin against 38.43 deg):
- X, the pull mirror's input: 20 fF more, 35.25 deg; 20 fF and 40 fF less, 42.62 and 47.83 deg; MNX's
  conductance doubled, with MN5's copy of it so that the pull's gain at low frequency stays, 48.54 deg, and
  four times, 50.97 deg;
- 0.2 mS more at PG, 45.71 deg; the second stage's transconductance 0.2 mS less, 42.81 deg, 0.2 mS more,
  34.52 deg; PG 0.5 pF more, 37.46 deg; Cp 1 pF more, 40.44 deg; Cm1 1 pF more, 39.00 deg; D3 10 fF less,
  38.59 deg.
At that point MNX carried 0.18 uA (gm 6.2 uS) against X's 47 fF (the admittance of X at 30 to 100 MHz): a
pole near 21 MHz, beside the 9 MHz crossover. MNX gets MP7's current less 1.5 copies of MN3, and the replica
sink took 42.7 uA from PG where M4 gave 31.5: the push fed the difference, and the larger MN3 current left
MNX almost nothing (0.96 uA at tt, 0.78 at ss_cold, 1.18 at ff_hot, the same point). M4 carries 74 to 92 % of
128 MN8 fingers' current over the three corners and ff_cold_1v8, least at light load, where PG is highest.

Attempts, core extracted (the first and the last built and redrawn, the others on scratch copies):
1. MN4S 104 fingers: MNX 1.65 to 5.4 uA, the pass-gate break 49.05 deg or more over 35 points (50 uA to
   20 mA, 0 to 100 pF) at ff_cold_1v8 and 46.63 at ff_hot (50 uA, 100 pF; 46.83 before), iq 116.1 uA; but
   the 1 to 10 mA step dipped 97.5 mV at ss_cold against 80 (68.4 at tt, 60.9 at ff_hot; 67.7, 52.5 and 48.0
   before). The second stage's rest current, and with it its gain, had fallen with the sink's excess: N1
   fell to 0.615 V in the step where it had fallen to 0.68.
2. On 1: 116 fingers, 79.1 mV at ss_cold. A current of 1.25 uA into X with three times it pushed into PG
   (128 fingers, the second stage's balance kept): 68.5 mV, but 45.62 deg at ff_cold_1v8, 10 pF and 46.13 at
   ff_hot, 5 pF; the same on 1: 99.6 mV, so X does not set the step. An NMOS from the push limit's S to PG
   (12 1u/1u fingers, 0.75 of M4's excess over its bound): 78.3 mV; 6u/0.5u with 12.5 % more current in
   MP7: 66.2 mV, 49.09 deg at ff_cold_1v8, 10 pF. Not built: the model has no such path.
3. On 1, MP7's current raised by an ideal source, 30 %: 65.5 mV at ss_cold and 51.5 at tt, the pass-gate
   break 47.0 to 47.7 deg at the four lowest points of 1.

Built: MN4S 104 fingers (drawn in its row of 128, 12 more dummy fingers at each end) and MP7 2.5 times MP6
(25u/2u in five fingers of MP6's 5 um). MNX now carries 2.3 to 6.5 uA at rest (tt, ss_cold, ff_hot and
ff_cold_1v8, 50 uA and 20 mA). `signoff sim` runs, core extracted, before the sign-off run:
- loop, both breaks, the nine points of the rows: tt 49.97 deg or more, ss_cold 52.12, ff_hot 47.43
  (50 uA, 100 pF); the crossings ff_cold_1v8 46.90 (50 uA, 20 pF), ff_hot_1v5 47.12, ff_hot_wcs 49.46,
  ss_cold_bcs 49.23; and, from a scratch configuration of more crossings, tt at -40 C and 1.8 V 48.52, tt at
  105 C and 1.5 V 49.34, ss (wcs) at 105 C and 1.5 V 51.15 and at 1.8 V 50.01, ff with wcs passives at
  -40 C and 1.8 V 49.05;
- loop over 35 points (50 uA, 0.2, 1, 5 and 20 mA with 0, 2, 5, 10, 20, 50 and 100 pF): ff_cold_1v8 46.90
  deg or more, ff_hot 47.43; the pass-gate floor 12.47 deg at ff_hot (12.71 before);
- lstep: 68.9 mV at ss_cold, 53.6 at tt, 49.2 at ff_hot; iq 122.3 uA at tt.
Not run to the end: tt at -40 C and 1.5 V and at 105 C and 1.8 V, stopped for time. At ss, -40 C, 1.8 V
(ss_cold_1v8) the operating point still fails as listed. At ff, -40 C, 1.5 V with bcs passives signoff's
transient fallback failed at 6 of the 9 points (it met 49.88 deg at 50 uA, 20 pF and 56.63 deg at 1 mA,
100 pF); with the fallback's step at 20 ns in place of 50 ns scratch copies of the 20 mA, 0 pF and the 50 uA, 10 pF
points found theirs (80.76 and 51.42 deg), and of the 50 uA, 20 pF point gave signoff's own 49.88 deg.

The sign-off run at ea1ad24 (`.ci/run` on a clean clone, with make crossings beside it): phase_margin 47.43 deg
(ff_hot, 50 uA, 100 pF), phase_margin_mid_cap 47.53 deg (ff_hot, 50 uA, 10 pF), pass_gate_floor 12.47 deg,
load_step 68.9 mV (ss_cold), quiescent 122.3 uA, the output after trim 1.1964 to 1.2017 V over 24 samples;
every row met before is met, and the four listed rows are missed as before. The offset before trim, a
printed row, now spans 0.24 to 11.42 mV over its 16 samples (0.02 to 6.62 mV before), most likely because the sink's
24 fewer devices re-draw the mismatch samples of the devices after them, as the rail monitor's did (not
checked device by device).

## Rejection above 1 MHz

psr_1m (stretch), the rail dip rows and the line record's rows share one cause: above the loop's unity-gain
frequency (0.55 to 0.9 MHz at the FB break) the rail's fast edges reach VOUT. Figures from `build/dev`
runs of benches/psr.spice on the schematic at ss_cold, 10 mA, 100 pF, with PG, N1 and G4 printed at 1 MHz.
At 1 MHz VOUT moves by 0.28 of the rail (11.0 dB), leading it by 79 deg; PG follows the rail to within 4.7 %
(26.6 dB), G4 to 3.8 %. The pass device's gate therefore sees little of the ripple, and what reaches VOUT
is in quadrature with the rail: current through capacitances from nodes that follow the rail (the pass
device's drain to its well, Cgd and Cp from PG) into the output's impedance.
- Attempt 1, a capacitor from PG to VIN so that PG follows the rail more closely (cap_cmim 20, 35 and 50 um,
  up to about 4 pF): 10.99, 10.96 and 10.92 dB; PG's tracking unchanged at 26.6 dB.
- Attempt 2, a pass device of lower output conductance (L 0.6 um with W 5300 um; L 0.8 um with W 7000 um):
  11.01 and 10.92 dB at 1 MHz (38.4 and 39.3 dB at 100 kHz against 37.1).
- Attempt 3, Cp, the capacitor from PG to VOUT, cut from 60 to 1 um: 13.8 dB; raised to 80 um: 9.0 dB. Cp is
  what holds the pass-gate floor at 50 uA, 100 pF, so it stays.
None moves the rejection at 1 MHz by the 9 dB that psr_1m needs, and the rail dip (50 ns edges) and the
line record's edges sit higher still. What is left is loop gain above 1 MHz, which the cap-less loop's
breaks do not give (design review D10), or less capacitance from the rail to VOUT than the pass device's
own. The rail dip and line rows were not rerun for these attempts, since their cause, the rejection at 1
MHz and above, did not move.

## Trim

**The trim step was 2.3 mV, not 1 mV.** The DAC unit was sized from the weak-inversion gm of the pair
(138 uS), but the 40/2 hv PMOS pair at 5 uA has gm of about 61 uS (moderate inversion). Fix: the DAC reference
mirror is 74:1, so the unit is 30 nA and a step (two units) is 1 mV.

**NMOS steering switches could not pass current into the load nodes.** See above: source at 0.8 to 1.0 V,
bulk at VSS. Fix: PMOS switches, each pair in its source's own well, gate at 0 V when on.

**At ss_cold the comparator could not decide and the search railed at code 31.** The amplifier's mirror
(4/2 at 5 uA) held N1D at 0.87 V, so with VIN = 1.5 V the comparator's PMOS inputs had 0.63 V of gate drive
against a threshold near 0.8 V. Fix: mirror 10/1 and second-stage input 20/1 (the same density), which holds
N1D near 0.78 V at ss_cold; the search then ends at the same code at all three corners.

**Comparator kickback flips decisions on residues under about 0.2 of a step.** N1 is a high-impedance node
(about 1 MOhm) while N1D is a diode (about 16 kOhm), so the common-mode kickback of the strobe (about 50 mV)
turns into up to 10 mV of difference at the comparator. At tt a residue of +6 mV at N1 (0.1 step) was decided
the wrong way. Not fixed in this cut: the error stays under 0.2 step (0.2 mV at the input) because the
amplifier's gain in calibration is about 60 mV a step; offset_trimmed stays below 0.5 mV over 16 samples.

**The equaliser is off at ss_cold.** With N1 and N1D near 0.78 V and VIN at 1.5 V, neither the NMOS nor the
PMOS of the transmission gate reaches threshold. Not fixed in this cut: the two settle clocks (500 ns against
a time constant of about 150 ns) leave under 4 % of the previous swing, which the amplifier's gain divides to
under 0.1 mV; the trim_edges rows at ss_cold cover it.

## Start-up

**A 100 us rail ramp calibrated at 0.8 V and kept code 31.** Between VIN = 0.75 and 0.93 V the bias's
monitors are too weak to compare, their nodes float towards VIN, and AOK_L reads high for about 10 us, long
enough for a whole search at a rail where the comparator cannot decide. The logic held that code once ready
was set. Fix: the logic restarts the search on any fall of aok, after ready too, as the plan's modes require;
AOK_L falls again at 0.93 V and the final search runs once the rail passes 1.41 V. The false high of AOK_L at
low rail remains in the bias and is listed in doc/review.md.

## Bias repairs

- **AOK_L read high at a low rail.** On a rising rail it was high from 0.75 to 0.93 V (tt) and 0.95 to
  1.23 V (ss_cold): the start-up's current through XMP1 looked like core current to the current monitor, and
  the rail and CTAT monitors default to ready while their sinks are dead. Fix: a fifth input on the ready
  NAND, started, which rises only once the start node is low.
- **A race after the core turned on.** With a fast inverter on start, a 170 ns pulse of AOK_L got through,
  because the monitors settle after the start node falls (up to 0.45 us on a 10 us ramp). started now rises
  through a 0.5/10 PMOS into 0.6 pF, 1.1 us or more, and that device is kept off the start node's gate so the
  start-up itself is not slowed.
- **The PMOS flipped follower had 27 to 30 deg of margin.** Its node carries the gates of XMC1 and the
  monitor copy XMCK, which put the pole just above the 12 MHz crossover (about 45 % overshoot). Fix: 0.6 pF
  across XMC2's gate and source, a zero under that pole, for 58 to 73 deg.
- **That capacitor slowed the bias start-up past its limit** (3.13 us at ss_cold against 3 us), because XMCS
  alone had to slew both nodes. Fix: a boost sink of four times XMCS, on until the CTAT monitor sees the
  follower's current; 1.01 us at ss_cold.
- **aok_low stopped with 'timestep too small'.** Three bias copies switching together on one 1 Ohm rail node
  stopped the run at the flag's edge. Each copy has its own 1 Ohm branch.

## The rail monitor

**The regulator never started where the analog-ready threshold lay above the rail.** The monitor tripped at
VIN = VSG + R (0.75 uA PTAT + 0.18 uA CTAT), a PMOS diode's current against a reference from the bias. Its
CTAT share balanced slow transistors at -40 C against fast ones at 105 C, the two locked corners, and
nothing else. Run on the old cells (aok_threshold, 5 mV/us rail sweep, schematic bias,
`signoff sim signoff/zamreg.toml aok_threshold` at 18362e6), the rising threshold at ss transistors with wcs
passives at 105 C was 1.4964 V nominal and reached 1.5909 V over 200 mismatch samples (sigma 33.6 mV), with 86
of them above 1.5 V; at tt and 105 C the highest was 1.5433 V, 15 of 198 above, and 2 runs stopped with
'timestep too small' at the monitor's edge. A DC sweep of the nominal bias spread it from 1.27 V (ff, wcs
passives, -40 C) to 1.53 V (ss, bcs passives, 105 C). The whole regulator with the logic at ss, 105 C and 1.5 V
on samples 1 to 7 (scratch rows in a worktree of 18362e6, core extracted): samples 4, 6 and 7, whose thresholds
are 1.567, 1.508 and 1.581 V, never started on a 100 us ramp with enable high (VOUT 9 uV at the end); with
enable raised 1 us after the rail, samples 4 and 7 never started, and sample 6 did only because the monitor
reads good while the bias is still starting and its hysteresis then holds it. The bias alone and the whole
regulator draw the bias's mismatch alike at one seed, because the bias is the first instance of both decks
(4 seeds at tt agree within 5 uV).

Which device: with mismatch on one device group at a time (mm_ok=0 on the rest, 40 seeds at ss, 105 C) the
threshold's sigma was 13.3 mV from the core's diode XMN1, 12.4 from the reference sink XMNE, 12.0 from the
core's mirror XMP1, 11.3 from the PTAT diode XMNO, 7.8 from its mirror XMP3, 7.1 from the CTAT sink XMNEC and
4.9 from the sense copy XMPE; everything else gave under 4.6 mV. The PTAT reference carries the 59 mV across
the core's resistor into the 0.63 V across the sense resistor, so each millivolt of the core's mismatch became
about 8 mV of threshold. No resizing of those devices reaches the 10 mV sigma that a window of 1.40 to 1.47 V
needs.

Fix: the monitor divides the rail by 18 rppd units (13 over 5) and compares the tap with VREF on a PMOS pair,
so it trips at 3.6 VREF, 1.44 V, by unit ratio alone; a 17 kOhm resistor under the tap, shorted while the rail is low, gives the
hysteresis. The bias takes VREF as a new port. The nominal threshold now lies between 1.4384 and 1.4443 V
rising and 1.4028 and 1.4047 V falling at tt, ss and ff transistors with their own passives at -40, 27 and
105 C (5 mV/us sweep), and DC sweeps with the other passives gave 1.4315 to 1.4385 V. Over mismatch, 200
samples at each of those nine points (`signoff sim signoff/zamreg.toml aok_threshold --corner tt,ss_cold,ff_hot
--at temp=-40,27,105`, outside CI): rising 1.4243 to 1.4561 V with a sigma of 4.6 to 4.9 mV, falling 1.3890 to
1.4164 V. 8 of the 1800 runs (at ff -40 and 27 C, and one at tt 27 C) stopped with 'timestep too small' at the
flag's edge and gave no figure. At 200 ns steps, before the monitor's inner nodes had their wire loads, 17
did; 50 ns steps and the wire loads moved the failures to other samples without ending them, and so did
every further change tried on the failing samples (20 fF on vin_ok and vin_ok_bar, an RC on the hysteresis
switch's gate, wire loads on the NAND's stack, a longer first inverter). Without vin_ok driving the ready NAND
none of 400 runs stopped, so the stop comes with the NAND's switching, not with the comparator's hysteresis;
not found further, and listed (aok-threshold-stops). The 400 runs of the sign-off's points run.

Calibration where AOK_L is high: rampup's case 4 now rises to 1.46 V and eases to 1.415 V, 10 mV above the
falling threshold, for the whole search. At ss_cold, rails held at 1.395, 1.41 and 1.465 V through the search
gave the same code (7) and 0.12 mV of offset left each. The whole regulator on the highest sample itself
(sample 87 at ss, 105 C: 1.4533 V), in a scratch copy of signoff's deck with its seed set to 87, started on
the 100 us ramp (1.1992 V, code 21) and with enable raised after the rail (1.1992 V, 9.02 us); signoff runs no
single chosen sample, so the row rail_start_hot plants the monitor 30 mV high instead.

## Blocks built in parallel

- bias: an NMOS flipped follower for the VGS/R current ran out of headroom at ss_cold (body effect put its
  gate at 1.46 V); it became a PMOS flipped follower from VIN.
- bias: the start-up never turned off because the 0.5/10 pull-up beat the 10/1 pull-down; now 0.5/20 against
  20/1.
- bias: with EN low the start node floated and leaked 0.54 uA at ff_hot; it is now clamped to VSS.
- bias: a PTAT-only rail threshold spread from 1.46 to 1.72 V over the corners; a 3/4 PTAT plus 1/4 CTAT
  reference brings the spread to 4 mV.
- bias: a half-size CTAT sense copy lost to its sink through DIBL at ss_cold, so AOK_L never rose; a
  full-size copy against a quarter-size sink fixed it.
- comparator: at ss_cold with 0.8 V inputs a 4u pair took 70 ns to decide; the 8u pair takes 46 ns within
  the 20 fF input budget.
- comparator: the offset over mismatch is about 4.3 mV sigma, set by the pair's area; divided by the
  amplifier's gain it is under 0.1 mV at the input.
- logic: vlnggen names its library after a *.v file and reads Verilator options as its own; the build links
  the wrapper as a .v file and calls `ngspice -- vlnggen`.
- logic: Verilator starts flops at 0 and sees no edge of an en already low at time 0, so outputs stayed 0
  until the first clock; `--x-initial-edge` gives the reset values from the start.
- logic: a second transient in one ngspice session gives wrong d_cosim outputs, so each bench runs the
  co-simulated logic in its first transient only (offset runs its mid-scale case second).

## Benches

- The small-step ringing figure of lstep looked from 51 us on, 1 us after the step, while the dip comes at
  50.07 us and the overshoot at 50.2 us; it read 1.7 % at ff_hot where the overshoot is 45 % of the dip. The
  window now starts at the dip (min_at). The row is missed and listed.

- The rail-dip figures of rampup first read 0 V, then exactly the settled output: `meas tran vout` makes
  a vector named vout, and v(VOUT) after it reads that scalar. The dip window is now read before that
  measure, as a mask on the waveform.
- Phases of the loop bench come from cph, which carries the phase on past +180 deg where a doublet turns
  it up; one attempt's margin read 403 deg. The bench now takes each phase into (-270, 90] deg first.

- In a .control section `>` is a redirection, so `(b4 > half)` failed; comparisons use `gt`.
- `.meas ... par()` needs its vectors saved, and `db()` is no .meas function; such figures are computed in
  the .control section.
- A vector made before `reset` lives in the old plot; the offset bench reads the first run's measures as
  tran1.NAME.

## Operating points

In the last full run, 15 runs reached their operating point only through ngspice's transient fallback: all
at ss_cold (-40 C, 1.5 V). These were loop and zout at 50 uA to 20 mA, psr, lstep, 2 of 8 trim samples and 2
of 8 trim_edges offsets. No run at tt or ff_hot did. What was found, on the schematic at HEAD:

- The point that the fallback reaches is a true operating point: with every node set to it as a .nodeset,
  Newton converges at once with no stepping (psr at 10 mA, loop at 50 uA). Not checked for trim or trim_edges.
- The cause is not a node without a DC path. In regulation, every node's impedance to ground at 1 mHz is
  below 1 MOhm except two leakage-only nodes in the comparator: the tail T (3e14 Ohm) and the latch's stack
  node LQ (3e13 Ohm). Neither explains the failure. A 1 TOhm shunt on every node (gshunt) does not cure it,
  and neither does resetting T and putting the latch's set inputs at the bottom of its stacks.
- It depends on the temperature and on the path that stepping takes. psr converges at -35 C. A gmin step of
  2 in place of 10 (gminfactor=2) cures psr, zout at 1 and 20 mA, and loop at 1 mA, but breaks zout at
  50 uA, loop at 50 uA and 20 mA, and lstep. These options did not help: itl1, gminsteps, srcsteps,
  noopiter, reltol=1e-3, KLU, pivrel. Nodesets on parts of the circuit helped only in chance combinations, and
  the same values rounded to 10 mV failed.
- With the bias replaced by ideal sinks, or with the comparator taken out, psr converges. The bias alone
  converges too.

Open: the decks carry this note next to their analysis. A robust fix still needs the stepping path
followed through the bias at -40 C.

**With the core extracted, loop, psr and zout lost their operating point at tt as well.** gmin and source
stepping failed and the transient fallback itself stopped with 'timestep too small', so the loop bench at
tt, 50 uA printed nothing. The extracted core is the same circuit: with the schematic's solution as a
.nodeset, Newton converged at once. It is the stepping path again, now through the core's 51 single-finger
devices in place of the schematic's multi-finger ones, and removing the extracted capacitances or the
resistor body's floating node did not change it. Fix: `rshunt` in the sign-off's ngspice options, a
resistor from every node to ground, with which source stepping converges. 1 TOhm (1e12) cured loop, psr and
zout at tt at every load, with the figures at tt moved by no more than the extraction moved them (pass-gate
margin at 50 uA, 0 pF 18.6 deg against 17.6 on the schematic); the full run after the divider was widened
still lost zout at ss_cold, 1 mA, 0 pF, which converges with 100 GOhm (1e11); the full run with 1e11 then
lost psr at tt, 0 pF. With 10 GOhm (1e10, 100 pA at 1 V, small beside the smallest bias current of 2 uA and
the 0.15 uA that the rail draws with the logic supply absent) all 42 points of loop, psr and zout gave their
figures at the three corners, many of them through the transient fallback, and the figures agree with the
1e11 and 1e12 runs where those converged (psr at 100 kHz 41.19 against 41.20 dB, worst pass-gate margin
18.53 deg in both, pass-gate floor -39.61 against -39.63 deg). The options carry 1e10. This is a numerical
aid found by trial, not a cure: the stepping path stays fragile, and a changed circuit may need it again.
The shunt shows in the smallest currents, on the safe side: the rail current with the logic supply absent
(vddl_off) read 0.26 uA at ff_hot against 0.15 uA before (limit 1 uA), and the quiescent current 97.84 uA
against 97.76 uA.

**What the fallback needs was looked for again, not found.** At tt, 1 mA (loop bench, `signoff sim` of a
scratch configuration), the shunt's part was looked at on one net. The extracted core has one net joined
to the rest by capacitors only, net_1_58_0_75, the body of R4 (the 192 by 0.5 um rppd strip at 1.58, 0.75 um),
25.8 fF to VSS; a 10 GOhm resistor from it alone, with the shunt taken out of the options, still gave no
operating point, so it is not the cause. A .nodeset of all 127 nets at the fallback's tt solution removed
the fallback from every analysis of the run; the 29 nets of the bias alone, the 98 outside the bias and the
core alone, or the core's 12 internal nets alone did not. A nodeset tied to one corner and load is no design
fix, and none landed.

**The planted pair fault stopped reaching the simulation.** pair_polarity patched cells/ea.spice, but with the
core extracted every row simulates the layout, so no item went from pass to fail and the faults check failed.
Fix: the patch now swaps the pair's gates in the schematic and in layout/core.py alike, a slip drawn as it was
wired, so LVS still matches; signoff rebuilds the copy's layout (build = "make -B layout") and regulate_tt
reads 0 V at tt.

**The planted offsets reached a device by its schematic name.** trim_edges, rampup scenario 4 and the two
drift benches altered the threshold of XMP1 by its instance name, which the extracted core renumbers, so
the runs stopped with 'no such device'. Fix: the benches hold the pair's reference-side gate at VREF less
the planted offset through 1 S, on the net xea_inb, which the extracted core keeps, and draw the same
current back out of VREF. On the schematic at tt the codes found are the same as with the threshold shift
(8 at +7.9 mV, 31 at -15.5 mV, 0 at +25 mV) and the residues within 0.25 mV of it.

**With the redesigned core the cause was found in part, and the fallback made to settle.**
- The comparator's output latch (two NAND gates) holds while both set inputs are high, which is its idle
  state, so the regulator has two DC solutions and gmin stepping cannot choose: at tt, 50 uA, 100 pF it
  fails, and with a .nodeset of the latch (Q low, QB high) Newton converges at once. At tt, 20 mA a nodeset of
  the latch with any one of G4, N1, PG or VOUT converges too. At ss_cold neither these nor the rail monitor's
  flag (vin_ok) helped: the rest of the cause at -40 C is not found. No nodeset is in the decks: a nodeset
  names one state of one corner, and the latch's state is the one thing the benches must not choose.
- The fallback's default 10 us ended before G4 settled, and its points were false (see the redesign above).
  signoff's spice init then set `optran 1 1 1 200n 60u 0` (now with a supply ramp, below): stepping is still
  tried first, and the fallback runs 60 us. With a 100 ns step one of the five operating points of loop at ss_cold, 1 mA, 0 pF stopped with
  'timestep too small'; 20 ns and 200 ns converged at the three points tried; 200 ns is kept.
- The node shunt: without it, loop at tt, 50 uA and 20 mA into 100 pF found no point (schematic). With 10
  GOhm the extracted core's 128 separate M4 fingers each lose 7 pA from their internal gate node, 11 nA from
  G4 in all, 14 % of its diode's current, which put M4 at 48.7 uA against 37.4 uA; 1 TOhm takes 0.1 nA and is
  kept.

**With the push limit the extracted core's fallback blew up at tt.** After the limits were added to the
damping stage (the section on its push and return), every loop point at tt with the core extracted stopped
with 'Transient op failed, timestep too small', every node voltage NaN; the schematic still converged by
stepping. Without the push limit's output mirror MLC the point converged by stepping at once, and without the
return limit's MUG it did not, and with the push limit's gain cut from 16 to 4 (MLC 2 of its 8 fingers) it
did, where 8 did not; a nodeset of the latch and of 15 core nodes at their schematic values, and 1
GOhm from P to VIN, did not help; the node shunt at 10 GOhm did (which takes current from G4, above). Attempts
of the fallback at tt, 20 mA, 0 pF: 50 ns steps, converged there, but three of 18 loop points still failed;
50 ns with the supplies ramped over 5 us, the first point converged and a later one of the bench's operating
points did not; 100 ns with the supplies ramped over 20 us converged at every point of the bench, with M4 at
36.4 uA (schematic 36.9). Kept: `optran 1 1 1 100n 60u 20u`. Why the transient from a supply switched on at
once diverges is not found.

**After the strings were drawn the fallback stopped again at tt, and 50 ns steps reach every point.** With
the core redrawn for the strings of the section on the limits' thresholds, loop at tt, 1 mA, 0 and 100 pF
stopped with 'Transient op failed, timestep too small', every node NaN (`optran 1 1 1 100n 60u 20u`). On
that deck at tt, 1 mA, 0 pF: 100 ns steps without a ramp, and 100 ns with the supplies ramped over 40 us in
80 us, stopped the same way; 50 ns steps with the 20 us ramp converged, and gave the same trim sample (tt
sample 1: 1.19881 V) as 100 ns in about the same time (153 s alone). With the core drawn again (S short),
`signoff sim signoff/zamreg.toml lstep loop zout psr -j 8` with 50 ns steps gave every point of the four
benches at the three corners, output_impedance_q at tt, 50 uA among them (missing since the limits were
added); 12 of the 45 runs still came through the fallback (loop and zout at ss_cold, 50 uA and 1 mA, and at
tt, 20 mA). Kept: `optran 1 1 1 50n 60u 20u`. As before, this is a setting found by trial.

## The model

model/zamreg.va is fitted at every run of the model bench (tools/zamreg_model.py fit) to block simulations
at the same corner: the transistors' operating point at 1 mA from the load-step deck, then the core with
bias, trim DAC and comparator attached and FB, N1, PG and VOUT held (benches/model/core_block.spice), and the
pass cell with VIN, PG and VOUT held (benches/model/pass_block.spice). All figures below are at tt, from
`signoff sim signoff/zamreg.toml model --corner tt`.

**The first cut settled at 69,941 V.** With the fitted parameters the model's operating point had VOUT far
above the rail: the pass device's factor (1 + lam VSD) passes zero at VSD = -1/lam and turns the current
over, and N1 and PG had no swing limits, so the equations had a second solution. Fix: lam VSD is held at zero
for a reversed device, N1 stops sourcing and sinking at the ends of its swing (n1min and n1max, read off a
sweep of N1 from 0 to the rail), and PG's source and sinks leave saturation within 0.15 V of either rail.

**The load step then undershot 15.4 mV against the transistors' 18.7 mV (17.8 %).** The output impedance of
the model and the transistors at 1 mA, 100 pF agreed within 1 % up to 300 kHz but the model's peak near
19 MHz was 164 Ohm against 222. Three parts that a lumped first cut left out were measured and added, each
from its own block data: the cut switch in series with Cm1 (1.30 kOhm, the real part of the Cm1 path's
impedance from 1 to 30 MHz: the path lags 11 deg at 10 MHz), the divider's own capacitance to the substrate
(its tap lags 6.7 deg at 1.4 MHz: 0.51 pF lumped at FB, with the amplifier's 0.14 pF input), and the second
stage's mirror pole (its current into PG lags 31 deg at 100 MHz: 0.91 ns). With them the undershoot reads
16.97 mV against 18.71 mV (9.3 %). With the first two added, the output impedance agreed within 2 % up to
3 MHz (the peak near 19 MHz still 150 against 222 Ohm); with all three, the model's supply rejection at
10 mA, 100 pF agrees with the psr bench's within 0.8 dB from 1 kHz to 3 MHz (12.4 against 12.2 dB at 1 MHz)
and within 1.7 dB at 30 MHz. The fits' own residues are printed in the bench's log (pass device 2.4 % rms from 0.2 to 40 mA;
PG's admittance within 1 % from 1 kHz to 63 MHz).

**At the other corners the fit is looser at -40 C.** The rows compare the model at tt only, as the
specification does; `signoff sim signoff/zamreg.toml model --corner ss_cold,ff_hot` (at 6a7ec16's code) fits
and compares it at the two extremes too: 2.6 % at ff_hot, and 22.2 % at ss_cold, where the model's undershoot
is the smaller one. The cause at ss_cold was not looked into; a model used there should be checked first.

**The line record misses its limit: 31.3 mV against 18 mV.** The worst point is 0.14 us into a 1 us fall of
the rail from 1.785 to 1.502 V (at 342 us of tests/cases/line_record.txt); the clock's bursts add to it but
are not its cause. At 300 kHz to 1 MHz, where that edge's energy lies, the loop's gain is near one and the
rejection is 27 to 12 dB, as psr_1m and the rail-dip rows show on the transistors. Above about 0.7 MHz the
damping stage's gm4 ties PG to ground, and below it Cm2's Miller capacitance does, so PG stays put while the
rail moves and the pass device's VSG follows the rail. Three attempts were made on scratch copies of the
fitted model (model/zamreg.va changed as the circuit would be, the fit at tt kept), each run through the same
record and, for its effect on the loop, on the locked load step and the output impedance at 1 mA, 100 pF
(landed model: 31.3 mV, undershoot 16.97 mV, impedance peak 194 Ohm at 16.6 MHz):
1. the damping stage tied to the rail (M4 a source from VIN, its gate resting below VIN, Cm2 and R4 as they
   are): 21.9 mV, undershoot and peak unchanged, since VIN is ground to the loop;
2. 20 pF more from PG to VIN, so that PG follows the rail from about 1 MHz: 19.9 mV, but the pass gate's pole
   falls with it: undershoot 73.2 mV and an impedance peak of 1,227 Ohm at 7.4 MHz;
3. both: 11.4 mV, meeting 18 mV, with the same damage to the loop as 2.
None was taken into the circuit. The first is the one that leaves the loop alone in small signal, and attempt
6 of the compensation (a PMOS damping stage from VIN) already met its cost on the transistors: PG then needs a
pull-down as strong as the damping stage's large-signal push, and the one tried weakened at -40 C, where the
load step reached 73 mV (and ngspice found no operating point at tt). The model, whose damping stage is one
linear gm4 with a floor at zero, does not show that push. The rest needs PG to follow the rail from about
300 kHz without more capacitance on it, that is a faster loop, which the phase margin at the pass gate does
not allow today. The row stays in signoff/pending with its figure.

**The 1 ms record through a PWL source did not finish in 5 minutes.** ngspice took each of its 488,000 points
as a breakpoint; 50 us took 5.5 s, so the whole would have scaled far worse than linearly. Fix: XSPICE's
filesource reads the same points with steps of at most 0.5 ns (the record's spacing inside a burst), and the
whole record runs in about 25 s.

**With the limits' devices in strings the model found no operating point.** The fit of the push limit's onset
came out sharper than before (width 0.20 uA against 0.57 uA, 0.56 % of M4's rest current at tt), and the
model on the locked load step stopped with 'singular matrix' at its nodes S and P and then 'timestep too
small' (`signoff run signoff/zamreg.toml -j 8`, model bench). Between its two clamps S's equation has almost
no slope (exp(-v/u) from below and exp((v - 1)/u) from above, u 0.027), so an iterate that puts S mid-swing
leaves the node with no conductance. Attempts, in copies of the bench's folder at tt:
1. the fit's width set back to 0.57 uA: the load step converged (57.1 mV against the transistors' 52.9); 0.36
   uA converged and 0.29 did not;
2. the width floored at 1.5 % of M4's rest current in the fit: the load step converged, but model_line and
   line_window, the same model through the line record from their own operating points, then stopped the
   same way;
3. a conductance of 1 nA per unit of swing on S and on U, MLS's and MLR's output conductance at its least
   (gnode in model/zamreg.va): in the copies, the load step converged with the sharp fit (57.1 mV) and the
   line record with both fits; in `signoff sim signoff/zamreg.toml model model_line line_window --corner tt`
   and in the clean-clone CI run, with the sharp fit, all three benches converged. Kept: 3, the fit unchanged.
