* zamreg trim: output after calibration, load 50 uA to 20 mA
.include ../cells/zamreg.spice
.include cal_logic.spice
.include load.spice
.param cload=100p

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

* load programme: 50 uA through calibration, then 1, 10 and 20 mA and back to 50 uA
VPROG PROGRAM 0 PWL(0 50u 13u 50u 13.5u 1m 17u 1m 17.5u 10m 21u 10m 21.5u 20m 25u 20m 25.5u 50u)
XLOAD VOUT 0 PROGRAM load_step cload={cload}

* Operating point (off state, logic in reset) at ss_cold: in 2 of 8 mismatch samples ngspice falls
* back to a transient op. Not yet checked whether that point is a true one. See doc/design-notes.md.
.tran 5n 30u
.meas tran v_50u avg v(VOUT) from=12u to=13u
.meas tran v_1m avg v(VOUT) from=16u to=17u
.meas tran v_10m avg v(VOUT) from=20u to=21u
.meas tran v_20m avg v(VOUT) from=24u to=25u
.meas tran v_back avg v(VOUT) from=29u to=30u
.meas tran vout_min param='min(min(min(v_50u, v_1m), min(v_10m, v_20m)), v_back)'
.meas tran vout_max param='max(max(max(v_50u, v_1m), max(v_10m, v_20m)), v_back)'

* offset left in regulation, and the divider's own ratio error referred to VOUT
.meas tran fb avg v(xreg.fb) from=12u to=13u
.meas tran vref avg v(VREF) from=12u to=13u
.meas tran fb_minus_vref_mv param='1000*(fb - vref)'
.meas tran divider_error_mv param='1000*(v_50u - 3*fb)'

* code found
.meas tran level find v(VDDL) at=12u
.meas tran b4 find v(T4) at=12u
.meas tran b3 find v(T3) at=12u
.meas tran b2 find v(T2) at=12u
.meas tran b1 find v(T1) at=12u
.meas tran b0 find v(T0) at=12u
.meas tran code param='16*floor(b4/level + 0.5) + 8*floor(b3/level + 0.5) + 4*floor(b2/level + 0.5) + 2*floor(b1/level + 0.5) + floor(b0/level + 0.5)'
.save v(VOUT) v(VREF) v(xreg.fb) v(VDDL) v(T4) v(T3) v(T2) v(T1) v(T0)
.end
