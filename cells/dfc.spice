* zamreg damping-factor-control stage on PG
.subckt dfc VIN VSS PG IB_DFC

* bias, 5 uA in
XMP8 IB_DFC IB_DFC VIN VIN sg13_hv_pmos w=10u l=2u ng=1
XMP9 D8 IB_DFC VIN VIN sg13_hv_pmos w=10u l=2u ng=1
XMN8 D8 D8 VSS VSS sg13_hv_nmos w=4u l=1u ng=1

* gain stage gm4 with Cm2 from its drain (PG) to its gate
* At DC M4 is a 15 uA sink; above 1/(2 pi R4 Cm2), about 0.8 MHz, its gate follows PG and PG sees
* a conductance near gm4, which damps the PG/VOUT pole pair without lowering the DC gain.
* R4 is kept at 100 kOhm: with 500 kOhm the gate recovered in 1 us after a large PG swing and the
* loop went into a limit cycle at 50 uA after calibration.
XR4 D8 G4 VSS rppd w=0.5u l=192u b=0
XM4 PG G4 VSS VSS sg13_hv_nmos w=12u l=1u ng=2
XCM2 PG G4 cap_cmim w=36u l=36u

* no estimated wire loads: the core is drawn, and its extraction carries them
.ends dfc
