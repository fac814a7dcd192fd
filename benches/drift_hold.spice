* zamreg drift_hold: a given trim code held on the DAC at this temperature, against a planted pair offset
.include ../cells/zamreg.spice
.include load.spice
.include plant.spice
.param planted=0.008 code=16

* code bits, MSB first
.param bit4={floor(code/16)}
.param bit3={floor(code/8) - 2*floor(code/16)}
.param bit2={floor(code/4) - 2*floor(code/8)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit0={code - 2*floor(code/2)}

* supplies and reference
VVIN VIN 0 {vdd}
VVDDL VDDL 0 {vddl}
VREFS VREFS 0 0.4
RREF VREFS VREF 1k

* controls held as levels: enabled, regulating, no clock, the code; 10 kOhm as a logic output drives
VEN ENS 0 PWL(0 0 0.5u 0 0.502u {vddl})
REN ENS EN 10k
RCAL CAL 0 10k
REQ EQ 0 10k
RCKC CKC 0 10k
VT4 T4S 0 {vddl*bit4}
VT3 T3S 0 {vddl*bit3}
VT2 T2S 0 {vddl*bit2}
VT1 T1S 0 {vddl*bit1}
VT0 T0S 0 {vddl*bit0}
RT4 T4S T4 10k
RT3 T3S T3 10k
RT2 T2S T2 10k
RT1 T1S T1 10k
RT0 T0S T0 10k

XREG VIN 0 VDDL VREF VOUT EN CAL EQ CKC T4 T3 T2 T1 T0 AOK CMP zamreg
XLOAD VOUT 0 load iload=1m cload=100p

* the planted offset (benches/plant.spice)
XPLANT VREF xreg.xreg.xcore.xea_inb planted_offset planted={planted}

.control
save VOUT VREF xreg.fb VDDL T4 T3 T2 T1 T0
op

* the held code
tran 5n 12u
meas tran fb_held avg v(xreg.fb) from=10u to=12u
meas tran vref_held avg v(VREF) from=10u to=12u
meas tran vout_held avg v(VOUT) from=10u to=12u
meas tran level_held find v(VDDL) at=11u
let bits = (v(T4) gt level_held/2)*16 + (v(T3) gt level_held/2)*8 + (v(T2) gt level_held/2)*4 + (v(T1) gt level_held/2)*2 + (v(T0) gt level_held/2)
meas tran code find bits at=11u

* mid-scale, the untrimmed offset at this temperature
alter VT4 dc = level_held
alter VT3 dc = 0
alter VT2 dc = 0
alter VT1 dc = 0
alter VT0 dc = 0
tran 5n 12u
meas tran fb_mid avg v(xreg.fb) from=10u to=12u
meas tran vref_mid avg v(VREF) from=10u to=12u

let offset_mv = 1000*(tran1.fb_held - tran1.vref_held)
let offset_abs_mv = abs(offset_mv)
let untrimmed_mv = 1000*(fb_mid - vref_mid)
let vout = tran1.vout_held
let code = tran1.code
print code vout offset_mv offset_abs_mv untrimmed_mv
.endc
.end
