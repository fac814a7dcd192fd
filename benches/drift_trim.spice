* zamreg drift_trim: calibrate at this temperature against a planted pair offset, print the code found
.include ../cells/zamreg.spice
.include cal_logic.spice
.include load.spice
.include plant.spice
.param planted=0.008

* supplies and reference
VVIN VIN 0 {vdd}
VVDDL VDDL 0 {vddl}
VREFS VREFS 0 0.4
RREF VREFS VREF 1k

* clock and enable at VDDL level
VCLK CLKS 0 PULSE(0 {vddl} 0.2u 1n 1n 124n 250n)
RCLK CLKS CLK 100
VEN ENS 0 PWL(0 0 1u 0 1.002u {vddl})
REN ENS EN 1k

XREG VIN 0 VDDL VREF VOUT EN CAL EQ CKC T4 T3 T2 T1 T0 AOK CMP zamreg
XCAL VDDL 0 CLK EN AOK CMP CAL EQ CKC T4 T3 T2 T1 T0 READY cal_logic
XLOAD VOUT 0 load iload=1m cload=100p

* the planted offset (benches/plant.spice)
XPLANT VREF xreg.xreg.xcore.xea_inb planted_offset planted={planted}

.control
save VOUT VREF xreg.fb VDDL T4 T3 T2 T1 T0

op
tran 5n 14u

meas tran fb avg v(xreg.fb) from=12u to=14u
meas tran vref avg v(VREF) from=12u to=14u
let offset_mv = 1000*(fb - vref)
let offset_abs_mv = abs(offset_mv)

meas tran level find v(VDDL) at=13u
let bits = (v(T4) gt level/2)*16 + (v(T3) gt level/2)*8 + (v(T2) gt level/2)*4 + (v(T1) gt level/2)*2 + (v(T0) gt level/2)
meas tran code find bits at=13u

* measured last: a vector named vout shadows v(VOUT)
meas tran vout avg v(VOUT) from=12u to=14u
print code vout offset_mv offset_abs_mv
.endc
.end
