* zamreg pass device, feedback divider, gate pull-up, gate clamp
.subckt pass VIN VSS VOUT PG FB EN_HV CAL_HV IB_DFC

* pass device
* 20 mA at VIN - VOUT = 0.28 V needs VSG = 1.10 V at ss_cold, so PG stays near 0.4 V there.
XMP VOUT PG VIN VIN sg13_hv_pmos w=4000u l=0.45u ng=200

* Cp across the pass device: 60 um square, about 5.4 pF
* With 45 um the pass-gate loop's floor at ff_hot, 50 uA, 0 pF was 8.3 deg (a resonance near 100 kHz);
* 55 um gave 10.5 deg or more. With the damping stage's push limit and the pull mirror at 3 times, the
* pass-gate margin at ff_hot, 50 uA was 44.7 deg at 0 pF and 47.6 at 100 pF (extracted core); Cp
* trades the two (schematic: 55 um 47.4 / 48.3 deg, 60 um 49.4 / 47.0, 65 um 50.2 / 45.5), and 60 um
* balances them.
* It sits on the pass side of PG, so the loop bench's pass-gate break sees it in the pass device's
* path: on the core side it formed a local loop Cp - VOUT - Cm1 - N1 - second stage with a
* right-half-plane pole in the break's measurement. It splits PG from VOUT above the loop's UGF.
XCP PG VOUT cap_cmim w=60u l=60u

* divider 2R:R, three equal 40 kOhm units
* 4 x 616 um: with 2 x 308 um units the ratio error at VOUT was 0.95 mV sigma (tt, 8 samples); four times
* the area gave 0.30 mV, inside the 2 mV at 3 sigma that the output budget gives the divider.
XR1 VOUT R12 VSS rppd w=4u l=616u b=0
XR2 R12 FB VSS rppd w=4u l=616u b=0
XR3 FB VSS VSS rppd w=4u l=616u b=0

* PG pull-up while off or calibrating
XMI CALB CAL_HV VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMJ CALB CAL_HV VIN VIN sg13_hv_pmos w=2u l=0.45u ng=1
XMU1 PG EN_HV VIN VIN sg13_hv_pmos w=10u l=0.45u ng=2
XMU2 PG CALB VIN VIN sg13_hv_pmos w=10u l=0.45u ng=2

* PG clamp, on while enabled and not calibrating
* MPR is a 1/20 replica of the pass device at 0.31 uA, so R1 is the gate voltage at which the pass device
* carries about 6 uA, a tenth of its least current in regulation (50 uA load and the divider's 10 uA);
* MCR drops R2 one source-gate voltage below it. MCL, 25 times MCR, sinks from PG only once PG rises
* above R1 (7.8 uA at R1; at rest at 50 uA, from the subthreshold slope, not simulated, under 1 uA). After
* the load is released or the output overshoots, the push drove PG up to 1.2 to 1.4 V, far past where the
* pass device turns off, and the output then fell at the load's rate for the 0.5 to 1 us that PG took to
* come back; one ss_cold mismatch sample rang through three such cycles after the calibration's release
* (doc/design-notes.md, the pass-gate clamp). While calibrating or off, MCE1-MCE2 open MCL's drain, so
* that MU1-MU2 hold PG at VIN without a fight.
XMPI ID IB_DFC VIN VIN sg13_hv_pmos w=1u l=1u ng=1
XMND ID ID VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XMNS R2 ID VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XMPR R1 R1 VIN VIN sg13_hv_pmos w=200u l=0.45u ng=10
XMCR R2 R2 R1 VIN sg13_hv_pmos w=2u l=0.45u ng=1
XMCL K1 R2 PG VIN sg13_hv_pmos w=50u l=0.45u ng=5
XMCE1 K1 EN_HV K2 VSS sg13_hv_nmos w=10u l=0.45u ng=2
XMCE2 K2 CALB VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2

* wire loads
XCW1 VOUT VSS cparasitic c=50f
XCW2 FB VSS cparasitic c=5f
.ends pass
