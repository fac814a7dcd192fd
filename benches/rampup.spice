* zamreg rampup: calibration while the rail ramps or dips, with enable and the logic supply up
.include ../cells/zamreg.spice
.include cal_logic.spice
.include load.spice
.include plant.spice
.param scenario=1

* scenario 1: 10 us ramp; 2: 10 us ramp and a 1 us dip to 1.0 V in the middle of the search;
* 3: 100 us ramp; 4: the rail stops 20 mV above the rising analog-ready threshold, then eases to
* 10 mV above the falling one and stays there through the whole search, with 8 mV planted on the
* input pair, then rises to its value; 5: 10 us ramp and the dip once regulating, which the held code
* rides through; 6: 10 us ramp, then a dip of 100 mV for 0.5 us once regulating, which stays above the
* analog-ready threshold, so the code is kept; 7: 100 us ramp with the rail monitor planted 30 mV high;
* 8: 10 us ramp, enable raised 1 us after it, the monitor planted 30 mV high.
.param ramp={scenario == 3 || scenario == 7 ? 100u : 10u}
.param dip={scenario == 2 || scenario == 5 ? 1.0 - vdd : (scenario == 6 ? -0.1 : 0)}
.param tdip={scenario == 2 ? ramp + 4u : ramp + 30u}
.param dipfall={scenario == 6 ? 50n : 0.2u}
.param dipwidth={scenario == 6 ? 0.5u : 1u}
.param peak={scenario == 4 ? 1.46 : vdd}
.param plateau={scenario == 4 ? 1.415 : vdd}
.param planted={scenario == 4 ? 0.008 : 0}
.param monitor_shift={scenario == 7 || scenario == 8 ? 0.03 : 0}
.param enable_at={scenario == 8 ? ramp + 1u : 0}
.param stop={scenario == 5 || scenario == 6 ? ramp + 50u : ramp + 40u}
* Scenarios 7 and 8 read only the settled output, so their steps may reach 50 ns
.param tmax={scenario >= 7 ? 50n : 5n}

* supplies and reference
VVIN RAIL 0 PWL(0 0 {ramp} {peak} {ramp + 1u} {plateau} {ramp + 20u} {plateau} {ramp + 25u} {vdd})
VDIP VIN RAIL PWL(0 0 {tdip} 0 {tdip + dipfall} {dip} {tdip + dipwidth} {dip} {tdip + dipwidth + dipfall} 0)
VVDDL VDDL 0 {vddl}
VREFS VREFS 0 0.4
RREF VREFS VREF 1k

* clock at VDDL level; enable already high, or raised 1 us after the rail in scenario 8
VCLK CLKS 0 PULSE(0 {vddl} 0.2u 1n 1n 124n 250n)
RCLK CLKS CLK 100
VEN ENS 0 PWL(0 {enable_at > 0 ? 0 : vddl} {enable_at + 1n} {enable_at > 0 ? 0 : vddl} {enable_at + 3n} {vddl})
REN ENS EN 1k

XREG VIN 0 VDDL VREF VOUT EN CAL EQ CKC T4 T3 T2 T1 T0 AOK CMP zamreg
XCAL VDDL 0 CLK EN AOK CMP CAL EQ CKC T4 T3 T2 T1 T0 READY cal_logic
XLOAD VOUT 0 load iload=1m cload=100p

* the planted offset of scenario 4 (benches/plant.spice)
XPLANT VREF xreg.xreg.xcore.xea_inb planted_offset planted={planted}

* the planted monitor threshold of scenarios 7 and 8 (benches/plant.spice)
XSHIFT xreg.xreg.xbias.xsplit.rail_tap planted_threshold shift={monitor_shift}
VSTOP STOP 0 {stop}
RSTOP STOP 0 1meg
VTMAX TMAX 0 {tmax}
RTMAX TMAX 0 1meg
VTDIP TDIP 0 {tdip}
RTDIP TDIP 0 1meg

.control
save VOUT VREF xreg.fb VDDL T4 T3 T2 T1 T0 STOP TDIP TMAX
op
let tstop = v(STOP)
let tdip = v(TDIP)
let tmax = v(TMAX)
tran 5n $&tstop 0 $&tmax
* output and code around the dip time, from 1 us before it to 10 us after it (each scenario has the
* window; only scenario 6 dips there while regulating). This comes before the measure named vout,
* which would shadow v(VOUT).
let before = op1.tdip - 1u
let window_end = op1.tdip + 10u
let inside = (time ge before) * (time le window_end)
let dip_vout_min = vecmin(v(VOUT) + 10*(1 - inside))
let dip_vout_max = vecmax(v(VOUT)*inside)
print dip_vout_min dip_vout_max
let half = v(VDDL)[0]/2
let code = 16*(v(T4) gt half) + 8*(v(T3) gt half) + 4*(v(T2) gt half) + 2*(v(T1) gt half) + (v(T0) gt half)
meas tran code_before find code at=$&before
let code_end = op1.tstop - 0.1u
meas tran code_after find code at=$&code_end
let code_changes = abs(code_after - code_before)
print code_changes

let from = op1.tstop - 5u
let until = op1.tstop
meas tran vout avg v(VOUT) from=$&from to=$&until
meas tran fb avg v(xreg.fb) from=$&from to=$&until
meas tran vref avg v(VREF) from=$&from to=$&until
let residue_mv = abs(1000*(fb - vref))
print residue_mv

.endc
.end
