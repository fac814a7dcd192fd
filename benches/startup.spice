* zamreg startup: enable to within 1 % of the final output, calibration included
.include ../cells/zamreg.spice
.include cal_logic.spice
.include load.spice
.param iload=20m cload=100p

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
XLOAD VOUT 0 load iload={iload} cload={cload}

.control
save VOUT EN READY VDDL AOK CAL T4 T3 T2 T1 T0
tran 5n 30u
meas tran final avg v(VOUT) from=26u to=30u
let enable = v(EN)/v(VDDL)
let ready = v(READY)/v(VDDL)
meas tran t_enable when enable=0.5 rise=1
meas tran t_ready when ready=0.5 rise=1

* lowest output while the pass device is held off
let calibrating = (time gt t_enable) and (time lt t_ready)
let vout_min_cal_v = vecmin(v(VOUT) + 10*(1 - calibrating))

* last exit from the 1 % band
let outside = abs(v(VOUT) - final) gt 0.01*final
meas tran t_in when outside=0.5 fall=last
let t_settle_us = 1e6*(t_in - t_enable)
print t_settle_us vout_min_cal_v

* waveforms for the datasheet: logic levels as fractions of VDDL, the trim code read from its bits
* The vector ready above has replaced the node voltage of READY, so it is written as that fraction too.
let aok_level = v(AOK)/v(VDDL)
let cal_level = v(CAL)/v(VDDL)
let code = (v(T4) gt v(VDDL)/2)*16 + (v(T3) gt v(VDDL)/2)*8 + (v(T2) gt v(VDDL)/2)*4 + (v(T1) gt v(VDDL)/2)*2 + (v(T0) gt v(VDDL)/2)
set wr_singlescale
set wr_vecnames
wrdata startup_wave.txt v(VOUT) enable ready aok_level cal_level code
.endc
.end
