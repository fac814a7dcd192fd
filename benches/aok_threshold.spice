aok_threshold: rail thresholds of the analog-ready flag, slow rail sweep up and down with enable high

* rail: up to 1.3 V while the bias starts, then 1.3 to 1.65 V and back at 5 mV/us
.param start_level=1.3 top_level=1.65 slew=5e3
.param sweep_start=10u
.param sweep_top={sweep_start+(top_level-start_level)/slew}
.param sweep_end={sweep_top+(top_level-start_level)/slew}

* rail, 1 ohm source
VVIN vin_src 0 pwl(0 0 5u {start_level} {sweep_start} {start_level} {sweep_top} {top_level} {sweep_end} {start_level})
RVIN vin_src vin 1

* reference and logic supply
VREFS vref_src 0 0.4
RREF vref_src vref 1k
VVDDL vddl_src 0 {vddl}
RVDDL vddl_src vddl 10

* enable tied to the rail through the level shifter's output resistance
REN vin en 5k

XDUT vin 0 vddl vref en ib_ea ib_ss ib_dfc ib_dac aok force_off bias

* diode loads at VIN
XLEA ea_load ea_load vin vin sg13_hv_pmos w=10u l=2u ng=2
VEA ea_load ib_ea 0
XLSS ss_load ss_load vin vin sg13_hv_pmos w=10u l=2u ng=2
VSS ss_load ib_ss 0
XLDFC dfc_load dfc_load vin vin sg13_hv_pmos w=10u l=2u ng=2
VDFC dfc_load ib_dfc 0
XLDAC dac_load dac_load vin vin sg13_hv_pmos w=4u l=4u ng=1
VDAC dac_load ib_dac 0
CAOK aok 0 10f

VTOP top_time 0 {sweep_top}
RTOP top_time 0 1meg
VEND end_time 0 {sweep_end}
REND end_time 0 1meg
.save v(vin) v(vddl) v(aok) v(top_time) v(end_time)

.control
op
let t_top = v(top_time)
let t_end = v(end_time)
* 50 ns steps: at 200 ns, about 1 % of mismatch runs stopped with 'timestep too small' at the monitor's snap
tran 20n $&t_end 0 50n
let half_logic = v(vddl)[0] / 2
meas tran aok_rise_v find v(vin) when v(aok)=$&half_logic rise=1 td=10u
meas tran aok_fall_v find v(vin) when v(aok)=$&half_logic fall=1 td=$&op1.t_top
let hysteresis_mv = 1000 * (aok_rise_v - aok_fall_v)
print hysteresis_mv
.endc

.end
