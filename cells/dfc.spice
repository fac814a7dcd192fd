* zamreg damping-factor-control stage on PG, from VIN
.subckt dfc VIN VSS PG IB_DFC

* bias: the 5 uA from the bias block turned round into an NMOS reference D8
* MN8 in 1 um fingers at 0.31 uA a square, the density of the replica sink MN4S below.
XMP8 IB_DFC IB_DFC VIN VIN sg13_hv_pmos w=16u l=1u ng=2
XMP9 D8 IB_DFC VIN VIN sg13_hv_pmos w=16u l=1u ng=2
XMN8 D8 D8 VSS VSS sg13_hv_nmos w=16u l=1u ng=16

* damping stage: M4, a PMOS from VIN into PG, with Cm2 from PG to its gate G4
* 128 fingers of 1u/1u at 0.31 uA each: 40 uA, moderate inversion, gm4 near 0.4 mS. Above f4 G4
* follows PG through Cm2 and PG sees gm4 to VIN, which damps the PG/VOUT pair and, being tied to the
* rail, keeps the supply rejection. Below f4 the stage is a Miller capacitance of about
* gm4/(2 pi f4) on PG: left alone, G4 follows every fast fall of PG and M4 pushes 4 to 6 times its
* quiescent current against the pull-down, so its push and its return are bounded below.
XM4 PG G4 VIN VIN sg13_hv_pmos w=128u l=1u ng=128
* Cm2: 52 um square, about 4 pF; 60 um changed neither margin nor floor by more than 1 deg
XCM2 PG G4 cap_cmim w=52u l=52u

* G4 held by a diode of six 1u/1u PMOS in series, a 1/768 copy of M4, at 0.05 uA
* Its 1/gm with Cm2 sets f4, near 20 kHz in the model bench's fit of PG's admittance (tt). Four in
* series (f4 1.5 times higher) left the
* pass-gate loop's floor at 9.0 deg (ff_hot, 50 uA, 100 pF); six give 10.9 deg or more. Eight gave 11.4
* deg but G4 came back so slowly after the calibration's release that one ss_cold mismatch sample was
* still 17 mV high 4 us later. Units of M4's own size in series keep the mirror ratio across corners
* (single 1u/4u devices gave M4 1.5 times its design current). The push limit and the return limit
* below take over outside about 0.6 to 1.2 to 1.3 times M4's quiescent current (the model bench's fit),
* so the diode only sets the small-signal corner.
XMKD1 K1 G4 VIN VIN sg13_hv_pmos w=1u l=1u ng=1
XMKD2 K2 G4 K1 VIN sg13_hv_pmos w=1u l=1u ng=1
XMKD3 K3 G4 K2 VIN sg13_hv_pmos w=1u l=1u ng=1
XMKD4 K4 G4 K3 VIN sg13_hv_pmos w=1u l=1u ng=1
XMKD5 K5 G4 K4 VIN sg13_hv_pmos w=1u l=1u ng=1
XMKD6 G4 G4 K5 VIN sg13_hv_pmos w=1u l=1u ng=1
* the diode's current: six 1u/1u NMOS in series from D8, 1/6 of one MN8 finger
XMKS1 G4 D8 S1 VSS sg13_hv_nmos w=1u l=1u ng=1
XMKS2 S1 D8 S2 VSS sg13_hv_nmos w=1u l=1u ng=1
XMKS3 S2 D8 S3 VSS sg13_hv_nmos w=1u l=1u ng=1
XMKS4 S3 D8 S4 VSS sg13_hv_nmos w=1u l=1u ng=1
XMKS5 S4 D8 S5 VSS sg13_hv_nmos w=1u l=1u ng=1
XMKS6 S5 D8 VSS VSS sg13_hv_nmos w=1u l=1u ng=1

* replica sink: M4's own 40 uA taken from PG by 128 fingers of MN8, so the second stage carries only
* the difference between M4 and its copy (M4 runs 14 to 19 % below it: MN4S's drain sits at PG,
* 0.4 to 1.5 V, where MN8's is at 0.64 V)
XMN4S PG D8 VSS VSS sg13_hv_nmos w=128u l=1u ng=128

* push limit: when M4 carries more than 1.2 to 1.3 times its quiescent current (1.22 at tt, 1.31 at
* ss_cold, 1.17 at ff_hot in the model bench's fit), the excess is fed back into G4 with a gain of 4
* MLS, 8 of M4's 128 fingers, senses M4's current (2.3 uA at tt); MLR, 9 fingers of MN8, sinks 1.125
* times its share, and more of M4's own current since M4 runs below its replica. At rest MLR
* holds S near VSS (50 to 90 mV) and the mirrors MLD-MLM and MLP-MLC are off. Above the threshold the
* excess flows into MLD, is mirrored 2 times onto P and 2 times into G4, and holds G4 where M4 pushes
* no more than its limit. A gain of 16 (MLC 8 fingers) or 8 gave the same load step (55 and 54 mV at
* ss_cold) but with the core extracted ngspice found no operating point at tt (its transient fallback
* diverged), and 4 gives 59 mV. Onset at 1.25 times the replica (4 fingers against 5) left the 1 to 10 mA
* step at 98 mV at ss_cold; at 1.0 times (4 against 4) the mirrors' leakage reached G4 at rest at
* 105 C and cut the floor to -24 deg. With G4 held by an ideal source the step dips 22 mV at ss_cold;
* with this limit 59 mV; without it 914 mV.
XMLS S G4 VIN VIN sg13_hv_pmos w=8u l=1u ng=8
XMLR S D8 VSS VSS sg13_hv_nmos w=9u l=1u ng=9
XMLD S S VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XMLM P S VSS VSS sg13_hv_nmos w=2u l=1u ng=2
XMLP P P VIN VIN sg13_hv_pmos w=1u l=1u ng=1
XMLC G4 P VIN VIN sg13_hv_pmos w=2u l=1u ng=2

* return limit: when M4 carries less than about 0.6 times its quiescent current (G4 pushed up by a
* fast rise of PG), the shortfall pulls G4 down with a gain of 8
* MUS, 2 fingers of M4 (0.58 uA at tt), is mirrored 1:1 by MUD-MUM against MUR, 1 um of MP8
* (0.31 uA, 1/16 of its 5 uA). At rest MUM wins and U sits near VSS; below the onset the difference
* flows into MUE and MUG pulls 8 times it from G4. Without it G4 returned only through the diode (then
* 0.08 uA) and M4 stayed off for 20 to 46 us after a fast release; the small step that follows the
* 1 to 10 mA step's return rang by 233 % at ss_cold, and by under 3 % with it. A narrower band (onset at 0.8
* times) let the two limits take turns after the calibration's release and left VOUT 0.2 V off.
XMUS T G4 VIN VIN sg13_hv_pmos w=2u l=1u ng=2
XMUD T T VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XMUM U T VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XMUR U IB_DFC VIN VIN sg13_hv_pmos w=1u l=1u ng=1
XMUE U U VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XMUG G4 U VSS VSS sg13_hv_nmos w=8u l=1u ng=8
.ends dfc
