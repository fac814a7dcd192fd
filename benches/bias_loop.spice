bias_loop: loop gain of the bias's flipped follower and of its constant-gm core, follower step response
.include ../cells/bias.spice

* supplies, enabled
VVIN vin 0 {vdd}
VVDDL vddl 0 {vddl}
REN vin en 5k

* reference, 1 kOhm source
VREFS vref_src 0 0.4
RREF vref_src vref 1k

* bias opened at the follower's sense gate and at the core's K-side gates
XDUT vin 0 vddl vref en ib_ea ib_ss ib_dfc ib_dac aok force_off ngate kgate cnode cgate bias_split
VPC cgate cnode dc 0 ac 0
IPC 0 cnode dc 0 ac 0
VPK kgate ngate dc 0 ac 0
IPK 0 ngate dc 0 ac 0

* current step into the follower's node for the transient
ISTEP 0 cnode pwl(0 0 2u 0 2.01u 20n)

* diode loads at VIN
XLEA ib_ea ib_ea vin vin sg13_hv_pmos w=10u l=2u ng=2
XLSS ib_ss ib_ss vin vin sg13_hv_pmos w=10u l=2u ng=2
XLDFC ib_dfc ib_dfc vin vin sg13_hv_pmos w=10u l=2u ng=2
XLDAC ib_dac ib_dac vin vin sg13_hv_pmos w=4u l=4u ng=1
CAOK aok 0 10f

.control
save cnode cgate ngate kgate vpc#branch vpk#branch xdut.ctat_drive @n.xdut.xmc2.nsg13_hv_pmos[ids]
op

* follower break: voltage, then current injection
alter VPC acmag=1
ac dec 40 10 10g
let tv = -v(cnode)/v(cgate)
alter VPC acmag=0
alter IPC acmag=1
ac dec 40 10 10g
let forward = -i(VPC)
let ti = (1 - forward)/forward
let t_follower = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
alter IPC acmag=0

* core break: voltage, then current injection
alter VPK acmag=1
ac dec 40 10 10g
let tv = -v(ngate)/v(kgate)
alter VPK acmag=0
alter IPK acmag=1
ac dec 40 10 10g
let forward = -i(VPK)
let ti = (1 - forward)/forward
let t_core = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
alter IPK acmag=0

* follower: phase margin at its crossover
let follower_db = db(ac2.t_follower)
let follower_deg = 180/pi*cph(ac2.t_follower)
meas ac follower_dc_db find follower_db at=10
meas ac follower_ugf_hz when follower_db=0 fall=1
meas ac follower_phase find follower_deg when follower_db=0 fall=1
let follower_pm_deg = follower_phase + 180
print follower_pm_deg

* core: positive feedback below unity, so its margin is how far its peak stays under 0 dB
let core_db = db(t_core)
let core_deg = 180/pi*cph(t_core)
meas ac core_dc_db find core_db at=10
let core_margin_db = -vecmax(core_db)
print core_margin_db
wrdata bias_loop_bode.txt follower_db follower_deg core_db core_deg

* follower step: 20 nA into its node, about 3 % of its current, which the follower takes up
tran 2n 6u
let i_follower = @n.xdut.xmc2.nsg13_hv_pmos[ids]
meas tran i_before avg i_follower from=1.5u to=2u
meas tran i_after avg i_follower from=5.5u to=6u
let taken = i_after - i_before
let follower_taken_pct = 100 * taken / 20n
print follower_taken_pct
let follower_overshoot_pct = 100 * (vecmax(i_follower) - i_after) / taken
print follower_overshoot_pct
wrdata bias_loop_step.txt i_follower v(xdut.ctat_drive) v(cnode)
.endc
.end
