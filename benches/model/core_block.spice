* zamreg model bench: amplifier, second stage and damping stage, with FB, N1, PG and VOUT held
* Bias, trim DAC (mid-scale code, regulating) and comparator (idle) load N1 and N1D as in the regulator.
* N1, PG, FB and VOUT are held at the regulator's operating point at 1 mA (params.spice).
.include preamble.spice
.include params.spice

VVIN VIN 0 {vdd}
VVDDL VDDL 0 {vddl}
VREFS VREFS 0 0.4
RREF VREFS VREF 1k

* control levels after calibration: enabled, cal = 0, eq = 0, clock low, code 10000
VENH ENH 0 {vdd}
VCAL CAL_HV 0 0
VCALB CALB_HV 0 {vdd}
VEQ EQ_HV 0 0
VEQB EQB_HV 0 {vdd}
VCK CK_HV 0 0
VCKB CKB_HV 0 {vdd}
VT4 T4 0 {vdd}
VTB4 TB4 0 0
VT3 T3 0 0
VTB3 TB3 0 {vdd}
VT2 T2 0 0
VTB2 TB2 0 {vdd}
VT1 T1 0 0
VTB1 TB1 0 {vdd}
VT0 T0 0 0
VTB0 TB0 0 {vdd}

XBIAS VIN 0 VDDL VREF ENH IB_EA IB_SS IB_DFC IB_DAC AOK FORCE_OFF bias
XCORE VIN 0 VREF FB VOUT PG N1 N1D CAL_HV CALB_HV EQ_HV EQB_HV IB_EA IB_SS IB_DFC core
XDAC VIN 0 IB_DAC CAL_HV CALB_HV T4 T3 T2 T1 T0 TB4 TB3 TB2 TB1 TB0 N1 N1D trimdac
XCMP VIN 0 VDDL CK_HV CKB_HV N1 N1D CMP cmp

VFB FB 0 {fb_op} ac 0
VN1 N1 0 dc {n1_op} ac 0
VPG PG 0 dc {pg_op} ac 0
VVOUT VOUT 0 {vout_op}

.control
let fb_lo = @vfb[dc] - 0.1
let fb_hi = @vfb[dc] + 0.1
let n1_0 = @vn1[dc]
let n1_lo = @vn1[dc] - 0.3
let n1_hi = @vn1[dc] + 0.3
let pg_lo = @vpg[dc] - 0.02
let pg_hi = @vpg[dc] + 0.02
let vin_lo = @vvin[dc] - 0.01
let vin_hi = @vvin[dc] + 0.01
let pg_top = @vvin[dc] - 0.05
* amplifier: current into N1 against FB, N1 held
dc VFB $&fb_lo $&fb_hi 1m
wrdata ea_dc.txt i(VN1)
* amplifier's output conductance at N1, second stage's current into PG against N1
dc VN1 $&n1_lo $&n1_hi 2m
wrdata n1_dc.txt i(VN1) i(VPG)
* the amplifier's swing at N1, and the second stage over all of N1: push and pull (steps of 2 mV: the
* pull's cut-off is a kink within a few mV)
dc VN1 0 $&vin_hi 2m
wrdata n1_swing.txt i(VN1) i(VPG)
* PG's conductance against PG
dc VPG $&pg_lo $&pg_hi 1m
wrdata pg_dc.txt i(VPG)
* PG from near ground to near the rail: at N1's operating point, and with N1 at ground, where the pull
* sinks its most (its headroom)
dc VPG 0.05 $&pg_top 10m
wrdata pg_wide.txt i(VPG)
alter VN1 dc = 0
dc VPG 0.05 $&pg_top 10m
wrdata pg_sink.txt i(VPG)
alter VN1 dc = $&n1_0
* rail into PG
dc VVIN $&vin_lo $&vin_hi 0.005
wrdata vin_dc.txt i(VPG)
* N1's admittance (VOUT held, so Cm1 counts here) and Cm1's current into VOUT
alter VN1 ac = 1
ac dec 20 1k 100meg
wrdata n1_ac.txt i(VN1) i(VVOUT) i(VPG)
* FB's admittance (the amplifier's input and its mux), and the amplifier's transadmittance into N1
alter VN1 ac = 0
alter VFB ac = 1
ac dec 20 1k 100meg
wrdata fb_ac.txt i(VFB) i(VN1)
alter VFB ac = 0
* PG's admittance: its sinks, its wiring and the damping stage (M4 and its gate network, on VIN)
alter VPG ac = 1
ac dec 20 1k 100meg
wrdata pg_ac.txt i(VPG)
alter VPG ac = 0
* the rail's transadmittance into PG, PG held: the damping stage's push from VIN above its corner f4
alter VVIN ac = 1
ac dec 20 1k 100meg
wrdata vin_ac.txt i(VPG)
alter VVIN ac = 0
.endc
.end
