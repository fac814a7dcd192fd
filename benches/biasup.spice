biasup: bias start-up from rail and enable, currents, supply monitor thresholds

* timeline: rail ramp with EN tied to it, EN off and on, slow rail sweep, rail dip
.param ramp_start=1u ramp_end=11u
.param en_low=20u en_high=30u
.param sweep_start=42u slew=1e4
.param low_end={sweep_start+(vdd-1.25)/slew}
.param rise_start={low_end+3u}
.param rise_end={rise_start+0.35/slew}
.param back_end={rise_end+2u}
.param dip_start={back_end+8u}
.param stop_time={dip_start+10u}

* rail, 1 ohm source
VVIN vin_src 0 pwl(0 0 {ramp_start} 0 {ramp_end} {vdd} {sweep_start} {vdd} {low_end} 1.25 {rise_start} 1.25
+ {rise_end} 1.6 {back_end} {vdd} {dip_start} {vdd} {dip_start+100n} 1.0 {dip_start+1.1u} 1.0
+ {dip_start+1.2u} {vdd})
RVIN vin_src vin 1
VIQ vin vin_block 0

* reference, 1 kOhm source
VREFS vref_src 0 0.4
RREF vref_src vref 1k

* logic supply
VVDDL vddl_src 0 {vddl}
RVDDL vddl_src vddl 10

* enable: tied to the rail, then a 10 ns pulse from a level shifter
VEN en_src 0 pwl(0 0 {ramp_start} 0 {ramp_end} {vdd} {en_low} {vdd} {en_low+10n} 0 {en_high} 0
+ {en_high+10n} {vdd} {sweep_start} {vdd} {low_end} 1.25 {rise_start} 1.25
+ {rise_end} 1.6 {back_end} {vdd} {dip_start} {vdd} {dip_start+100n} 1.0 {dip_start+1.1u} 1.0
+ {dip_start+1.2u} {vdd})
REN en_src en 5k

XDUT vin_block 0 vddl vref en ib_ea ib_ss ib_dfc ib_dac aok force_off bias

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
CFORCE force_off 0 20f

VRAIL rail_level 0 {vdd}
VLOGIC vddl_level 0 {vddl}
.save v(rail_level) v(vddl_level) v(vin) v(en) v(aok) i(VIQ) i(VEA) i(VSS) i(VDFC) i(VDAC)
.tran 5n {stop_time} 0 10n

.control
run
let vdd = v(rail_level)[0]
let vddl = v(vddl_level)[0]
let half_rail = vdd / 2
let half_logic = vddl / 2
let dip_level = vdd - 0.05

* final currents after the rail ramp, and after the enable
meas tran ea_ramp avg i(vea) from=17u to=19.9u
meas tran ss_ramp avg i(vss) from=17u to=19.9u
meas tran dfc_ramp avg i(vdfc) from=17u to=19.9u
meas tran dac_ramp avg i(vdac) from=17u to=19.9u
meas tran ea_final avg i(vea) from=38u to=41.9u
meas tran ss_final avg i(vss) from=38u to=41.9u
meas tran dfc_final avg i(vdfc) from=38u to=41.9u
meas tran dac_final avg i(vdac) from=38u to=41.9u
meas tran iq_final avg i(viq) from=38u to=41.9u
meas tran iq_disabled avg i(viq) from=25u to=29.9u

* references in time; the ones that may fail start at zero and are guarded below
let t_ready = 0
let t_dip_low = 0
meas tran t_rail when v(vin)=1.45 rise=1
meas tran t_enable when v(en)=$&half_rail rise=1 td=29u
meas tran t_ready when v(aok)=$&half_logic rise=1 td=30u

* monitor thresholds from the sweep, then the dip
meas tran aok_fall_v find v(vin) when v(aok)=$&half_logic fall=1 td=42u
meas tran t_low_end when v(vin)=1.26 fall=1 td=42u
meas tran aok_rise_v find v(vin) when v(aok)=$&half_logic rise=1 td=$&t_low_end
meas tran t_sweep_end when v(vin)=1.59 rise=1 td=$&t_low_end
meas tran t_dip_edge when v(vin)=$&dip_level fall=1 td=$&t_sweep_end
meas tran t_dip_low when v(aok)=$&half_logic fall=1 td=$&t_sweep_end

* last time outside the 5 % band, rail ramp window then enable window
let outside_ramp = (abs(i(vea)-ea_ramp) gt 0.05*ea_ramp) + (abs(i(vss)-ss_ramp) gt 0.05*ss_ramp) + (abs(i(vdfc)-dfc_ramp) gt 0.05*dfc_ramp) + (abs(i(vdac)-dac_ramp) gt 0.05*dac_ramp)
let last_ramp = vecmax((outside_ramp gt 0) * (time lt 19.9e-6) * time)
let outside_enable = (abs(i(vea)-ea_final) gt 0.05*ea_final) + (abs(i(vss)-ss_final) gt 0.05*ss_final) + (abs(i(vdfc)-dfc_final) gt 0.05*dfc_final) + (abs(i(vdac)-dac_final) gt 0.05*dac_final)
let last_enable = vecmax((outside_enable gt 0) * (time lt 41.9e-6) * time)

* from EN, then from the rail; settled before 1.45 V counts as zero
let t_on_us = (last_enable - t_enable) * 1e6
print t_on_us
let t_from_rail = last_ramp - t_rail
let t_on_us = abs(t_from_rail * (t_from_rail gt 0)) * 1e6
print t_on_us

let ib_ea_ua = ea_final * 1e6
let ib_dac_ua = dac_final * 1e6
let iq_bias_ua = iq_final * 1e6
let iq_off_ua = iq_disabled * 1e6
print ib_ea_ua ib_dac_ua iq_bias_ua iq_off_ua
if t_ready > 0
  let t_aok_us = (t_ready - t_enable) * 1e6
  print t_aok_us
end
if t_dip_low > 0
  let t_dip_us = (t_dip_low - t_dip_edge) * 1e6
  print t_dip_us
end
.endc

.end
