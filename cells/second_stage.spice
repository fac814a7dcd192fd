* zamreg second stage: class AB into PG
.subckt second_stage VIN VSS N1 PG IB_SS

* gm stage, push side
* MN3 has the amplifier mirror's L and density (10u/1u, 5 to 6 uA), so N1 is within about 10 mV of N1D
* in balance.
XMN3 D3 N1 VSS VSS sg13_hv_nmos w=10u l=1u ng=2
XMP3 D3 D3 VIN VIN sg13_hv_pmos w=5u l=0.5u ng=1
* push mirror 1:2, 10 uA at rest; short L keeps the D3 pole above 20 MHz
XMP4 PG D3 VIN VIN sg13_hv_pmos w=10u l=0.5u ng=2

* pull side: a fixed 10 uA less 1.5 copies of MN3 into the diode MNX, mirrored 3 times onto PG
* In balance MN3 carries near 5 uA and the pull is a few uA; when N1 falls the pull grows to 30 uA,
* so the pull-down grows with the fall of N1 (class AB) and not only the push. The pull's gain is
* kept low (3 x 1.5 copies of MN3): with a 10 times mirror the pass-gate loop crossed 0 dB near
* 40 MHz with 20 deg of margin; 3.5 times left 43 deg at ff_hot, 50 uA, 0 pF and 3 times 47 deg,
* while, with the damping stage's push limit at an earlier 1.5 times onset, 2.5 times let the 1 to
* 10 mA step dip 98 mV at ss_cold and 3 times 77 mV. A slew boost that
* switched a pull-down on once N1 had fallen out of its range rang at 20 MHz as a relay in the loop;
* with M4's push bounded in the damping stage it is not needed (doc/design-notes.md).
XMP6 IB_SS IB_SS VIN VIN sg13_hv_pmos w=10u l=2u ng=1
XMP7 X IB_SS VIN VIN sg13_hv_pmos w=20u l=2u ng=2
XMN3B X N1 VSS VSS sg13_hv_nmos w=15u l=1u ng=3
XMNX X X VSS VSS sg13_hv_nmos w=2u l=0.5u ng=2
XMN5 PG X VSS VSS sg13_hv_nmos w=6u l=0.5u ng=6

.ends second_stage
