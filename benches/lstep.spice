* zamreg lstep: load step 1 to 10 mA with 1 us edges into 100 pF, and a small step at 50 uA
.include ../cells/zamreg.spice
.include load.spice
.include controls.spice
.param cload=100p

* supplies and reference
VVIN VIN 0 {vdd}
VVDDL VDDL 0 {vddl}
VREFS VREFS 0 0.4
RREF VREFS VREF 1k

* controls held as levels: enabled, regulating, mid-scale code
VEN ENS 0 PWL(0 0 0.5u 0 0.502u {vddl})
REN ENS EN 10k
XHOLD VDDL 0 CAL EQ CKC T4 T3 T2 T1 T0 held_controls

XREG VIN 0 VDDL VREF VOUT EN CAL EQ CKC T4 T3 T2 T1 T0 AOK CMP zamreg

* load programme: 1 mA, up to 10 mA in 1 us at 20 us, back at 30 us, then 50 uA and a 10 uA step
VPROG PROGRAM 0 PWL(0 1m 20u 1m 21u 10m 30u 10m 31u 1m 40u 1m 41u 50u 50u 50u 50.01u 60u)
XLOAD VOUT 0 PROGRAM load_step cload={cload}

.control
save VOUT xreg.fb VREF @n.xreg.xreg.xcore.x0.nsg13_hv_pmos[ids]
* Operating point at ss_cold: ngspice's gmin and source stepping fail and a transient op stands in
* (signoff notes it). The point it reaches is a true one where checked (psr at 10 mA and loop at 50 uA).
* See doc/design-notes.md, operating points.
tran 5n 60u
meas tran before avg v(VOUT) from=18u to=20u
meas tran low min v(VOUT) from=20u to=30u
meas tran high max v(VOUT) from=30u to=40u
meas tran settled10 avg v(VOUT) from=28u to=30u
let undershoot_mv = 1000*(before - low)
let overshoot_mv = 1000*(high - settled10)
print undershoot_mv
print overshoot_mv

* beside the undershoot, at its lowest point: the amplifier's input error and M4's push into PG, which
* the pull-down must outrun (the extracted core holds M4 as 128 one-finger devices; x0 is one in
* the extraction of the core as drawn now, and a redrawn core renumbers them: tests/test_extracted_names.py checks)
meas tran t_low min_at v(VOUT) from=20u to=30u
let fb_err = 1000*(v(xreg.fb) - v(VREF))
let m4_push = 128e6*abs(@n.xreg.xreg.xcore.x0.nsg13_hv_pmos[ids])
meas tran fb_minus_vref_mv find fb_err at=$&t_low
meas tran m4_ua_at_low find m4_push at=$&t_low
meas tran m4_ua_before find m4_push at=19.9u

* small step: first dip, then the highest point after it against the new level
* The overshoot follows the dip within a few hundred ns, so its window starts at the dip itself.
meas tran small_before avg v(VOUT) from=48u to=50u
meas tran small_low min v(VOUT) from=50u to=55u
meas tran t_dip min_at v(VOUT) from=50u to=55u
meas tran small_after avg v(VOUT) from=58u to=60u
meas tran small_high max v(VOUT) from=$&t_dip to=58u
let small_dip_mv = 1000*(small_before - small_low)
let ring_pct = 100*(small_high - small_after)/(small_after - small_low)
print small_dip_mv
print ring_pct
.endc
.end
