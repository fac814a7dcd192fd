* zamreg loop: loop gain at the amplifier's feedback gate and at the pass gate, double injection
.include ../cells/zamreg.spice
.include load.spice
.include controls.spice
.param iload=1m cload=100p

* supplies and reference
VVIN VIN 0 {vdd}
VVDDL VDDL 0 {vddl}
VREFS VREFS 0 0.4
RREF VREFS VREF 1k

* controls held as levels: enabled, regulating, mid-scale code
REN VDDL EN 10k
XHOLD VDDL 0 CAL EQ CKC T4 T3 T2 T1 T0 held_controls

* regulator opened at the amplifier's input and at the pass gate
* The pass gate is the one node that every loop passes: the outer loop through the divider and the
* Miller loop through Cm1. The FB break alone leaves the Miller loop closed and hides it.
XREG VIN 0 VDDL VREF VOUT FB FBA PGC PGP EN CAL EQ CKC T4 T3 T2 T1 T0 AOK CMP zamreg_split
VPFB FBA FB dc 0 ac 0
IPFB 0 FB dc 0 ac 0
VPPG PGP PGC dc 0 ac 0
IPPG 0 PGC dc 0 ac 0
XLOAD VOUT 0 load iload={iload} cload={cload}

.control
save FB FBA PGC PGP VOUT VIN vpfb#branch vppg#branch @n.xreg.xcore.x0.nsg13_hv_pmos[ids] @n.xreg.xcore.x0.nsg13_hv_pmos[gm]
* Operating point: ngspice's gmin and source stepping fail at ss_cold, and with the core extracted at tt
* too, and a transient op stands in (signoff notes it). Where checked (psr at 10 mA and loop at 50 uA,
* ss_cold) that point is a true one: from it, Newton converges at once. Without the 10 GOhm node shunt in
* the sign-off's options not even the fallback found a point at tt. See doc/design-notes.md.
op

* the damping stage at this point (R16): M4's source-drain voltage, its current and its
* transconductance, the conductance PG sees to VIN above the stage's corner. The extracted core holds
* M4 as 128 one-finger devices at one VSG and VSD; x0 is one of them in the extraction of the core
* as drawn now (the schematic's is xdfc.xm4; a redrawn core renumbers them: tests/test_extracted_names.py checks).
let m4_vsd = v(VIN) - v(PGC)
let m4_ua = 128e6*abs(@n.xreg.xcore.x0.nsg13_hv_pmos[ids])
let m4_gm_us = 128e6*@n.xreg.xcore.x0.nsg13_hv_pmos[gm]
print m4_vsd m4_ua m4_gm_us

* Middlebrook's combination of voltage and current injection, and a phase taken into (-270, 90] deg
define middlebrook(tv, ti) (tv*ti - 1)/(tv + ti + 2)
define wrapped(deg) deg - 360*floor((deg + 270)/360)

* FB break: voltage, then current injection
alter VPFB acmag=1
ac dec 40 10 1g
let tv = -v(FB)/v(FBA)
alter VPFB acmag=0
alter IPFB acmag=1
ac dec 40 10 1g
let forward = -i(VPFB)
let ti = (1 - forward)/forward
let t_fb = middlebrook(ac1.tv, ti)
alter IPFB acmag=0

* pass-gate break: voltage, then current injection
alter VPPG acmag=1
ac dec 40 10 1g
let tv = -v(PGC)/v(PGP)
alter VPPG acmag=0
alter IPPG acmag=1
ac dec 40 10 1g
let forward = -i(VPPG)
let ti = (1 - forward)/forward
let t_pg = middlebrook(ac3.tv, ti)

* Middlebrook's combination at each break
let fb_db = db(ac2.t_fb)
let fb_deg = 180/pi*cph(ac2.t_fb)
let pg_db = db(t_pg)
let pg_deg = 180/pi*cph(t_pg)
meas ac ugf_fb_hz when fb_db=0 fall=1
meas ac phase_fb find fb_deg when fb_db=0 fall=1
meas ac dc_gain_fb_db find fb_db at=10
meas ac ugf_pg_hz when pg_db=0 fall=LAST
meas ac phase_pg find pg_deg when pg_db=0 fall=LAST
meas ac dc_gain_pg_db find pg_db at=10

* Phases are wrapped before they are read: a pole-zero doublet near 100 kHz at light load turns the
* pass-gate phase up through 0 deg, and cph carries it on past 180.
let pm_deg = wrapped(phase_fb) + 180
print pm_deg
let pm_deg = wrapped(phase_pg) + 180
print pm_deg

* least distance from -180 deg wherever the pass-gate loop still has gain: below zero, the loop
* is only conditionally stable
let pg_floor_deg = vecmin(wrapped(pg_deg) + 1000*(pg_db le 0)) + 180
print pg_floor_deg
wrdata loop_bode.txt fb_db fb_deg pg_db pg_deg
.endc
.end
