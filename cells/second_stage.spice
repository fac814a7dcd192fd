* zamreg second stage: class AB into PG
.subckt second_stage VIN VSS N1 PG IB_SS

* gm stage, push side
* MN3 has the amplifier mirror's size (10u/1u), so that N1's level in balance is the mirror's at
* MN3's current.
XMN3 D3 N1 VSS VSS sg13_hv_nmos w=10u l=1u ng=2
XMP3 D3 D3 VIN VIN sg13_hv_pmos w=5u l=0.5u ng=1
* push mirror 1:2; short L keeps the D3 pole above 20 MHz
XMP4 PG D3 VIN VIN sg13_hv_pmos w=10u l=0.5u ng=2

* pull side: a fixed 12.5 uA (MP7, 2.5 times MP6) less 1.5 copies of MN3 into the diode MNX, mirrored 3
* times onto PG
* In balance MN3 carries 3 to 9 uA and MNX 2 to 7 uA (three corners and ff, -40 C, 1.8 V, at 50 uA and
* 20 mA); when N1 falls the pull grows to 37.5 uA, so the pull-down grows with the fall of N1 (class AB)
* and not only the push. The pull's gain is kept low (3 x 1.5 copies of MN3): with a 10 times mirror the
* pass-gate loop crossed 0 dB near 40 MHz with 20 deg of margin, and 3.5 times left 43 deg at ff_hot,
* 50 uA, 0 pF where 3 times left 47 (with an earlier drive of PG). MNX's rest current, the difference of
* MP7's and MN3B's, sets the pole at X (about 50 fF): at 0.2 uA, with the replica sink taking more than M4
* gave and the push feeding the excess, that pole took the pass-gate margin at ff, -40 C, 1.8 V down to
* 38 deg. MP7 at 2 times MP6, once the sink matched M4, let the 1 to 10 mA step dip 97 mV at ss_cold; at 2.5
* times it dips 68.9 mV (67.7 mV with the old sink and MP7; doc/design-notes.md). A
* slew boost that switched a pull-down on once N1 had fallen out of its range rang at 20 MHz as a relay
* in the loop; with M4's push bounded in the damping stage it is not needed.
XMP6 IB_SS IB_SS VIN VIN sg13_hv_pmos w=10u l=2u ng=2
XMP7 X IB_SS VIN VIN sg13_hv_pmos w=25u l=2u ng=5
XMN3B X N1 VSS VSS sg13_hv_nmos w=15u l=1u ng=3
XMNX X X VSS VSS sg13_hv_nmos w=2u l=0.5u ng=2
XMN5 PG X VSS VSS sg13_hv_nmos w=6u l=0.5u ng=6

.ends second_stage
