* zamreg model bench: the damping stage's gate G4 held by a source and swept, with FB, N1, PG and VOUT held
* The core as in benches/model/core_block.spice, at the regulator's operating point at 1 mA (params.spice).
* damping_gate.spice (written by tools/zamreg_model.py) holds VG4, a source from the core's G4, the
* plate of Cm2 that is not PG, as the netlist names it. With PG and N1 held, PG's current moves only
* with M4's, and VG4 takes what the diode, its sink and the two limits put into G4.
.include preamble.spice
.include params.spice
.include damping_gate.spice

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

VFB FB 0 {fb_op}
VN1 N1 0 {n1_op}
VPG PG 0 {pg_op}
VVOUT VOUT 0 {vout_op}

.control
* G4 from 0.3 V (M4 near 17 times its quiescent current at tt) to the rail (M4 off), in steps of 2 mV:
* the limits' onsets are a few uA of M4's current wide, 4 to 10 mV of G4
let g4_top = @vvin[dc]
dc VG4 0.3 $&g4_top 2m
wrdata g4_dc.txt i(VG4) i(VPG)
* G4's rest: where the circuit puts nothing into G4; M4's quiescent current: PG's current there less
* PG's current with M4 off
meas dc g4_rest when i(VG4)=0
meas dc pg_rest find i(VPG) at=$&g4_rest
meas dc pg_off find i(VPG) at=$&g4_top
let i4_rest = pg_rest - pg_off
print i4_rest
set g4_0 = "$&g4_rest"
* the limits' delay: G4 stepped in 5 ns at 100 ns, from its rest to where M4 carries m times its quiescent
* current (from the sweep), and held: 1.45, 1.6, 1.8 and 2.3 times past the push limit's onset (1.17 to
* 1.31 over the corners; at 1.3 times a step at ss_cold had not settled after 500 ns), 0.45, 0.25 and 0.1
* times past the return limit's near 0.6. The limits act once their own nodes (S and P, U) have charged.
save VG4#branch VPG#branch
foreach m 1.45 1.6 1.8 2.3 0.45 0.25 0.1
  setplot dc1
  let pg_m = pg_rest + ($m - 1) * i4_rest
  meas dc g4_m when i(VPG)=$&pg_m
  set g4_m = "$&g4_m"
  echo "g4_step_$m = $g4_m"
  alter @vg4[pulse] = [ $g4_0 $g4_m 100n 5n 5n 1u 10u ]
  tran 0.5n 600n
  wrdata g4_step_$m i(VG4) i(VPG)
end
.endc
.end
