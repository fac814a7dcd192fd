* zamreg trim_edges: calibration against a planted offset of the input pair
.include ../cells/zamreg.spice
.include cal_logic.spice
.include load.spice
.include plant.spice
.param planted=0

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

* the planted offset (benches/plant.spice); a plant that missed the net would leave the code off the rails at
* +-25 mV, which trim_rails_beyond_range catches
XPLANT VREF xreg.xreg.xcore.xea_inb planted_offset planted={planted}

.control
save VOUT VREF xreg.fb VDDL T4 T3 T2 T1 T0 @n.xreg.xreg.xcore.x9.nsg13_hv_pmos[ids]
* Operating point at ss_cold: the transient's own op falls back to a transient op for some planted values
* (doc/design-notes.md, operating points).
tran 5n 14u
meas tran fb avg v(xreg.fb) from=12u to=14u
meas tran vref avg v(VREF) from=12u to=14u
let residue_mv = abs(1000*(fb - vref))
meas tran level find v(VDDL) at=13u
let bits = (v(T4) gt level/2)*16 + (v(T3) gt level/2)*8 + (v(T2) gt level/2)*4 + (v(T1) gt level/2)*2 + (v(T0) gt level/2)
meas tran code find bits at=13u
if code gt 15
  let code_from_rail = 31 - code
else
  let code_from_rail = code
end
print residue_mv
print code_from_rail

* beside the residue, at either end of the code (R15): the signed input error and the second stage's
* push into PG, whose balance against the pull sets N1 and so the offset that the code must cancel (the
* extracted core holds MP4 as two 5u fingers; x9 is one in the extraction of the core as drawn
* now, and a redrawn core renumbers them: tests/test_extracted_names.py checks)
let fb_minus_vref_mv = 1000*(fb - vref)
let push = 2e6*abs(@n.xreg.xreg.xcore.x9.nsg13_hv_pmos[ids])
meas tran ss_push_ua avg push from=12u to=14u
print fb_minus_vref_mv
.endc
.end
