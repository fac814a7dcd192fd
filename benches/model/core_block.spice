* zamreg model bench: amplifier, second stage and damping stage, with FB, N1, PG and VOUT held
* Bias, trim DAC (mid-scale code, regulating) and comparator (idle) load N1 and N1D as in the regulator.
* N1, PG, FB and VOUT are held at the regulator's operating point at 1 mA (params.spice).
* N1 and PG are pulse sources whose pulse starts at their own level; the steps below alter it.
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

XBIAS VIN 0 VDDL ENH IB_EA IB_SS IB_DFC IB_DAC AOK FORCE_OFF bias
XCORE VIN 0 VREF FB VOUT PG N1 N1D CAL_HV CALB_HV EQ_HV EQB_HV IB_EA IB_SS IB_DFC core
XDAC VIN 0 IB_DAC CAL_HV CALB_HV T4 T3 T2 T1 T0 TB4 TB3 TB2 TB1 TB0 N1 N1D trimdac
XCMP VIN 0 VDDL CK_HV CKB_HV N1 N1D CMP cmp

VFB FB 0 {fb_op} ac 0
VN1 N1 0 dc {n1_op} ac 0 pulse({n1_op} {n1_op} 100n 5n 5n 400n 10u)
VPG PG 0 dc {pg_op} ac 0 pulse({pg_op} {pg_op} 100n 5n 5n 200n 10u)
VVOUT VOUT 0 {vout_op}

.control
let fb_lo = @vfb[dc] - 0.1
let fb_hi = @vfb[dc] + 0.1
let n1_0 = @vn1[dc]
let n1_lo = @vn1[dc] - 0.3
let n1_hi = @vn1[dc] + 0.3
let pg_0 = @vpg[dc]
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
* the amplifier's swing at N1, and the second stage over all of N1: push, pull and the slew boost
* (steps of 2 mV: the boost turns on within 5 mV of N1)
dc VN1 0 $&vin_hi 2m
wrdata n1_swing.txt i(VN1) i(VPG)
* PG's conductance against PG
dc VPG $&pg_lo $&pg_hi 1m
wrdata pg_dc.txt i(VPG)
* PG from near ground to near the rail: at N1's operating point, and with N1 at ground, where the pull
* and the slew boost both sink their most (their headroom)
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
* M4's push and cut-off: PG stepped down (and up) by d in 5 ns, at 100 ns, held for 200 ns;
* G4 follows PG through Cm2, so M4's current jumps and then recovers at G4's own rate
save VPG#branch VN1#branch N1
foreach d 0.05 0.1 0.2 0.3 0.4 0.5 -0.1 -0.3
  let pg_d = pg_0 - $d
  alter @vpg[pulse] = [ $&pg_0 $&pg_d 100n 5n 5n 200n 10u ]
  tran 0.5n 300n
  wrdata pg_step_$d i(VPG)
end
alter @vpg[pulse] = [ $&pg_0 $&pg_0 100n 5n 5n 200n 10u ]
* the slew boost's delay: N1 stepped down by d in 5 ns, at 100 ns, held for 400 ns
foreach d 0.2 0.25 0.3 0.4
  let n1_d = n1_0 - $d
  alter @vn1[pulse] = [ $&n1_0 $&n1_d 100n 5n 5n 400n 10u ]
  tran 0.5n 500n
  wrdata n1_step_$d i(VPG) v(N1)
end
.endc
.end
