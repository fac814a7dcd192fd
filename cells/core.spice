* zamreg core: amplifier, second stage, damping stage, Miller capacitor
.subckt core VIN VSS VREF FB VOUT PG N1 N1D CAL_HV CALB_HV EQ_HV EQB_HV IB_EA IB_SS IB_DFC
XEA VIN VSS VREF FB N1 N1D CAL_HV CALB_HV EQ_HV EQB_HV IB_EA ea
XSS VIN VSS N1 PG IB_SS second_stage
XDFC VIN VSS PG IB_DFC dfc

* Cm1 from VOUT to N1, cut at its VOUT plate during calibration
* The transmission gate is on at VOUT = 0 (NMOS) and at 1.2 V (PMOS), so it stays low-ohmic at every
* corner; on the N1 side the plate only floats, which keeps C(N1) small while the search runs.
* 52 um square, about 4 pF: with 40 um the FB break kept 52 deg at tt, 50 uA, 100 pF; 52 um, beside
* the 4.5 pF Cp, holds both breaks at 47 deg or more
XCM1 CMV N1 cap_cmim w=52u l=52u
XMCN VOUT CALB_HV CMV VSS sg13_hv_nmos w=10u l=0.45u ng=2
XMCP VOUT CAL_HV CMV VIN sg13_hv_pmos w=20u l=0.45u ng=4

* no estimated wire loads: the core is drawn, and its extraction carries them
.ends core
