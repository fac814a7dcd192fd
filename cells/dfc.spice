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
* gm4/(2 pi f4) on PG, so PG needs a pull-down that can outrun it (second_stage's slew boost).
XM4 PG G4 VIN VIN sg13_hv_pmos w=128u l=1u ng=128
* Cm2: 52 um square, about 4 pF; 60 um changed neither margin nor floor by more than 1 deg
XCM2 PG G4 cap_cmim w=52u l=52u

* G4 held by a diode of four 1u/1u PMOS in series, a 1/512 copy of M4, at 0.08 uA
* Its 1/gm with Cm2 sets f4: 30 kHz in the model bench's fit of PG's admittance, 80 kHz from the
* diode's 2 uS and Cm2's 4 pF (tt), below the plan's 0.2 to 0.5 MHz. Eight in
* series (f4 near 16 kHz) lifted the pass-gate loop's floor at 50 uA from 8.4 to 14.6 deg, but G4
* then took tens of us to recover after a load step and the small step at 50 uA rang by 103 %; one
* device (f4 four times higher) took the floor below -18 deg. Units of M4's own size in series keep the
* mirror ratio across corners (single 1u/4u devices gave M4 1.5 times its design current). When PG
* falls fast the diode's current grows, but G4 still falls 170 to 235 mV and M4 pushes 4 to 6 times
* its quiescent current: the push is not bounded (doc/design-notes.md).
XMKD1 K1 G4 VIN VIN sg13_hv_pmos w=1u l=1u ng=1
XMKD2 K2 G4 K1 VIN sg13_hv_pmos w=1u l=1u ng=1
XMKD3 K3 G4 K2 VIN sg13_hv_pmos w=1u l=1u ng=1
XMKD4 G4 G4 K3 VIN sg13_hv_pmos w=1u l=1u ng=1
* the diode's current: four 1u/1u NMOS in series from D8, 1/4 of one MN8 finger
XMKS1 G4 D8 S1 VSS sg13_hv_nmos w=1u l=1u ng=1
XMKS2 S1 D8 S2 VSS sg13_hv_nmos w=1u l=1u ng=1
XMKS3 S2 D8 S3 VSS sg13_hv_nmos w=1u l=1u ng=1
XMKS4 S3 D8 VSS VSS sg13_hv_nmos w=1u l=1u ng=1

* replica sink: M4's own 40 uA taken from PG by 128 fingers of MN8, so the second stage carries only
* the difference between M4 and its copy (M4 runs 14 to 19 % below it: MN4S's drain sits at PG,
* 0.4 to 1.5 V, where MN8's is at 0.64 V)
XMN4S PG D8 VSS VSS sg13_hv_nmos w=128u l=1u ng=128
.ends dfc
