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

* controls held as levels: enabled, regulating, mid-scale code (as benches/lstep.spice)
VEN ENS 0 PWL(0 0 0.5u 0 0.502u {vddl})
REN ENS EN 10k
XHOLD VDDL 0 CAL EQ CKC T4 T3 T2 T1 T0 held_controls

XREG VIN 0 VDDL VREF VOUT EN CAL EQ CKC T4 T3 T2 T1 T0 AOK CMP zamreg

* the locked step: 1 mA, up to 10 mA in 1 us at 20 us, back at 30 us
VPROG PROGRAM 0 PWL(0 1m 20u 1m 21u 10m 30u 10m 31u 1m 40u 1m)
XLOAD VOUT 0 PROGRAM load_step cload={cload}

.control
save VOUT PROGRAM xreg.xreg.n1 xreg.pg xreg.fb
tran 5n 40u
* the operating point at 1 mA that the block benches are held at
meas tran n1_op avg v(xreg.xreg.n1) from=18u to=20u
meas tran pg_op avg v(xreg.pg) from=18u to=20u
meas tran fb_op avg v(xreg.fb) from=18u to=20u
meas tran vout_op avg v(VOUT) from=18u to=20u
meas tran low min v(VOUT) from=20u to=30u
let undershoot_mv = 1000*(vout_op - low)
print undershoot_mv
wrdata lstep_transistor.txt v(VOUT) v(PROGRAM)
.endc
.end
