* zamreg model bench: the transistors on the locked load step (1 to 10 mA, 1 us edges, 100 pF)
* tools/zamreg_model.py runs this in the bench's folder, where preamble.spice holds the corner's
* header, the netlist signoff gives (core extracted) and the top, and params.spice the fitted values.
.include preamble.spice
.include params.spice
.param cload=100p

VVIN VIN 0 {vdd}
VVDDL VDDL 0 {vddl}
VREFS VREFS 0 0.4
RREF VREFS VREF 1k

* controls held as levels: regulating, mid-scale code (as benches/lstep.spice), but enabled from the
* start, so that the step starts from the operating point, as the model's does: the damping stage's gate
* recovers slowly (f4 near 20 kHz at tt), and after an enable at 0.5 us N1 still sat 46 mV below its
* operating point at 20 us (tt). Where ngspice finds no operating point (ss_cold) the project's transient
* one (60 us, signoff's [spice] init) stands in; tools/zamreg_model.py notes it, and N1's drift before the step.
VEN ENS 0 {vddl}
REN ENS EN 10k
XHOLD VDDL 0 CAL EQ CKC T4 T3 T2 T1 T0 held_controls

XREG VIN 0 VDDL VREF VOUT EN CAL EQ CKC T4 T3 T2 T1 T0 AOK CMP zamreg

* the locked step: 1 mA, up to 10 mA in 1 us at 20 us, back at 30 us
VPROG PROGRAM 0 PWL(0 1m 20u 1m 21u 10m 30u 10m 31u 1m 40u 1m)
XLOAD VOUT 0 PROGRAM load_step cload={cload}

.control
save VOUT PROGRAM xreg.xreg.n1 xreg.pg xreg.fb
* steps of at most 2 ns, in both load-step decks: the loop may ring near 10 MHz during the step, and at
* 5 ns the transistors' undershoot at tt read 189 mV against 223 mV at 2 ns and 234 mV at 1 ns
tran 2n 40u
* the operating point at 1 mA that the block benches are held at
meas tran n1_op avg v(xreg.xreg.n1) from=18u to=20u
meas tran n1_early avg v(xreg.xreg.n1) from=14u to=16u
meas tran pg_op avg v(xreg.pg) from=18u to=20u
meas tran fb_op avg v(xreg.fb) from=18u to=20u
meas tran vout_op avg v(VOUT) from=18u to=20u
meas tran low min v(VOUT) from=20u to=30u
let undershoot_mv = 1000*(vout_op - low)
print undershoot_mv
wrdata lstep_transistor.txt v(VOUT) v(PROGRAM)
.endc
.end
