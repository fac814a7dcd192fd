* zamreg second stage: class AB into PG, with a slew boost
.subckt second_stage VIN VSS N1 PG IB_SS

* gm stage, push side
* MN3 has the amplifier mirror's L and density (10u/1u, 5 to 6 uA), so N1 is within about 10 mV of N1D
* in balance.
XMN3 D3 N1 VSS VSS sg13_hv_nmos w=10u l=1u ng=2
XMP3 D3 D3 VIN VIN sg13_hv_pmos w=5u l=0.5u ng=1
* push mirror 1:2, 10 uA at rest; short L keeps the D3 pole above 20 MHz
XMP4 PG D3 VIN VIN sg13_hv_pmos w=10u l=0.5u ng=2

* pull side: a fixed 10 uA less 1.5 copies of MN3 into the diode MNX, mirrored 2.5 times onto PG
* In balance MN3 carries near 5 uA and the pull is a few uA; when N1 falls the pull grows to 25 uA,
* so the pull-down grows with the fall of N1 (class AB) and not only the push. The pull's gain is
* kept low (2.5 x 1.5 copies of MN3): with a 10 times mirror the pass-gate loop crossed 0 dB near
* 40 MHz with 20 deg of margin.
XMP6 IB_SS IB_SS VIN VIN sg13_hv_pmos w=10u l=2u ng=1
XMP7 X IB_SS VIN VIN sg13_hv_pmos w=20u l=2u ng=2
XMN3B X N1 VSS VSS sg13_hv_nmos w=15u l=1u ng=3
XMNX X X VSS VSS sg13_hv_nmos w=2u l=0.5u ng=2
XMN5 PG X VSS VSS sg13_hv_nmos w=5u l=0.5u ng=5

* slew boost: a pull-down once N1 has fallen well out of its range
* Below f4 the damping stage is a Miller capacitance of 512 Cm2 on PG, and M4 pushes against any fast
* fall of PG; the class-AB pull alone (25 uA) let VOUT fall below 0.2 V on the 20 mA return.
* MN3C at rest carries half of MN3 (2 to 3 uA), four times the 0.6 uA of MP7B, so Y sits at VSS and
* MB is off over every load and corner; once N1 falls by 110 to 190 mV (the corners), Y rises and MB
* pulls PG down, 80 to 140 uA at its peak. Y is a comparator inside the fast path VOUT - Cm1 - N1, so
* the boost is a relay in the loop: at 4u/0.5u it drove a 20 MHz limit cycle for 6 us after a 1 to
* 10 mA step; 1u/0.5u shortens it but does not end it (doc/design-notes.md).
XMP7B Y IB_SS VIN VIN sg13_hv_pmos w=1.2u l=2u ng=1
XMN3C Y N1 VSS VSS sg13_hv_nmos w=5u l=1u ng=1
XMB PG Y VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
.ends second_stage
