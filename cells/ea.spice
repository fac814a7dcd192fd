* zamreg error amplifier
.subckt ea VIN VSS VREF FB N1 N1D CAL_HV CALB_HV EQ_HV EQB_HV IB_EA

* tail: 5 uA from the bias, mirrored 1:2
XMPB IB_EA IB_EA VIN VIN sg13_hv_pmos w=10u l=2u ng=1
XMPT TAIL IB_EA VIN VIN sg13_hv_pmos w=20u l=2u ng=2

* input mux
* An NMOS alone passes 0.4 V with a gate drive of VIN - 0.4 V; the VREF side carries an always-on
* twin so that both gates see the same switch.
XMSF FB CALB_HV INA VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMSC VREF CAL_HV INA VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMSR VREF VIN INB VSS sg13_hv_nmos w=1u l=0.45u ng=1

* input pair, own well at TAIL
* FB drives the diode side, so N1 rises with FB. W*L = 80 um2 keeps the pair's sigma near 0.5 mV.
XMP1 N1D INA TAIL TAIL sg13_hv_pmos w=40u l=2u ng=4
XMP2 N1 INB TAIL TAIL sg13_hv_pmos w=40u l=2u ng=4

* mirror load
* Wide enough (0.5 uA a square) to hold N1D near 0.78 V at ss_cold, where the comparator's PMOS
* inputs still conduct. Each device's threshold sigma is 2.2 mV; the pair's difference referred to the
* input is about 4.1 mV sigma, near half of the +-16 mV trim range at 3 sigma (doc/design_review.rst, D5).
XMN1 N1D N1D VSS VSS sg13_hv_nmos w=10u l=1u ng=2
XMN2 N1 N1D VSS VSS sg13_hv_nmos w=10u l=1u ng=2

* equaliser
XMEN N1 EQ_HV N1D VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMEP N1 EQB_HV N1D VIN sg13_hv_pmos w=1u l=0.45u ng=1

* no estimated wire loads: the core is drawn, and its extraction carries them
.ends ea
