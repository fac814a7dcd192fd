aok_low: analog-ready flag held low below its threshold, rail ramps of 100 and 10 us up from 0 and back

* slow rail 0 to {vdd} in 100 us, held, then back to 0 in 100 us; the logic supply stays up
.param t_rise=1u t_top=101u t_fall=121u t_zero=221u stop_time=231u

* rail, 1 ohm source; a 1 ohm branch a copy
VVIN vin 0 pwl(0 0 {t_rise} 0 {t_top} {vdd} {t_fall} {vdd} {t_zero} 0)
RVIN1 vin vin_rail 1
RVIN2 vin vin_logic 1
RVIN3 vin vin_shift 1

* fast rail: 0 to {vdd} in 10 us and back
VFAST vin_fast 0 pwl(0 0 {t_rise} 0 {t_rise+10u} {vdd} {t_fall} {vdd} {t_fall+10u} 0)

* reference, 1 kOhm source
VREFS vref_src 0 0.4
RREF vref_src vref 1k

* logic supply
VVDDL vddl_src 0 {vddl}
RVDDL vddl_src vddl 10

* enable tied to the rail through the level shifter's output resistance
REN vin_rail en_rail 5k
XRAIL vin_rail 0 vddl vref en_rail rail_ea rail_ss rail_dfc rail_dac aok_rail force_rail bias

* enable tied to the fast rail
REF vin_fast en_fast 5k
XFAST vin_fast 0 vddl vref en_fast fast_ea fast_ss fast_dfc fast_dac aok_fast force_fast bias

* enable held at the logic supply's level
REL vddl en_logic 5k
XLOGIC vin_logic 0 vddl vref en_logic logic_ea logic_ss logic_dfc logic_dac aok_logic force_logic bias

* enable held high at VDDL through the top's level shifter
XLEN vin_shift 0 vddl force_shift vddl en_shift enb_shift ls
XSHIFT vin_shift 0 vddl vref en_shift shift_ea shift_ss shift_dfc shift_dac aok_shift force_shift bias

* diode loads at VIN, one set a copy
XLEA1 rail_ea rail_ea vin_rail vin_rail sg13_hv_pmos w=10u l=2u ng=2
XLSS1 rail_ss rail_ss vin_rail vin_rail sg13_hv_pmos w=10u l=2u ng=2
XLDF1 rail_dfc rail_dfc vin_rail vin_rail sg13_hv_pmos w=10u l=2u ng=2
XLDA1 rail_dac rail_dac vin_rail vin_rail sg13_hv_pmos w=4u l=4u ng=1
XLEA2 logic_ea logic_ea vin_logic vin_logic sg13_hv_pmos w=10u l=2u ng=2
XLSS2 logic_ss logic_ss vin_logic vin_logic sg13_hv_pmos w=10u l=2u ng=2
XLDF2 logic_dfc logic_dfc vin_logic vin_logic sg13_hv_pmos w=10u l=2u ng=2
XLDA2 logic_dac logic_dac vin_logic vin_logic sg13_hv_pmos w=4u l=4u ng=1
XLEA3 shift_ea shift_ea vin_shift vin_shift sg13_hv_pmos w=10u l=2u ng=2
XLSS3 shift_ss shift_ss vin_shift vin_shift sg13_hv_pmos w=10u l=2u ng=2
XLDF3 shift_dfc shift_dfc vin_shift vin_shift sg13_hv_pmos w=10u l=2u ng=2
XLDA3 shift_dac shift_dac vin_shift vin_shift sg13_hv_pmos w=4u l=4u ng=1
XLEA4 fast_ea fast_ea vin_fast vin_fast sg13_hv_pmos w=10u l=2u ng=2
XLSS4 fast_ss fast_ss vin_fast vin_fast sg13_hv_pmos w=10u l=2u ng=2
XLDF4 fast_dfc fast_dfc vin_fast vin_fast sg13_hv_pmos w=10u l=2u ng=2
XLDA4 fast_dac fast_dac vin_fast vin_fast sg13_hv_pmos w=4u l=4u ng=1

* flag loads: logic input and wire
CAOK1 aok_rail 0 10f
CAOK2 aok_logic 0 10f
CAOK3 aok_shift 0 10f
CAOK4 aok_fast 0 10f

* logic level for the measures
VLOGIC vddl_level 0 {vddl}
.save v(vin) v(vin_fast) v(vddl_level) v(aok_rail) v(aok_logic) v(aok_shift) v(aok_fast) v(en_shift)
.tran 10n {stop_time} 0 50n

.control
run
let vddl = v(vddl_level)[0]
let half_logic = vddl / 2
let low = v(vin) lt 1.25
let fast_low = v(vin_fast) lt 1.25
let up = time lt 111u
let down = time gt 111u

* highest flag below 1.25 V, rising then falling, for each enable
let aok_low_max_v = vecmax(v(aok_rail) * low * up)
print aok_low_max_v
let aok_low_max_v = vecmax(v(aok_logic) * low * up)
print aok_low_max_v
let aok_low_max_v = vecmax(v(aok_shift) * low * up)
print aok_low_max_v
let aok_low_max_v = vecmax(v(aok_fast) * fast_low * up)
print aok_low_max_v
let aok_low_max_v = vecmax(v(aok_rail) * low * down)
print aok_low_max_v
let aok_low_max_v = vecmax(v(aok_logic) * low * down)
print aok_low_max_v
let aok_low_max_v = vecmax(v(aok_shift) * low * down)
print aok_low_max_v
let aok_low_max_v = vecmax(v(aok_fast) * fast_low * down)
print aok_low_max_v

* thresholds on the slow ramp
meas tran slow_rise_v find v(vin) when v(aok_rail)=$&half_logic rise=last td=1u
meas tran slow_fall_v find v(vin) when v(aok_rail)=$&half_logic fall=last td=111u

wrdata aok_low.dat v(vin) v(aok_rail) v(aok_logic) v(aok_shift) v(en_shift) v(vin_fast) v(aok_fast)
.endc

.end
