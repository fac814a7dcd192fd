* zamreg core gain: open-loop gain of the core from FB to PG at the operating point of regulation
.include ../cells/ea.spice
.include ../cells/second_stage.spice
.include ../cells/dfc.spice
.include ../cells/core.spice
.param iload=10m

* supply, reference, and the controls of regulation: mux on FB, Cm1 on, equaliser open
VVIN VIN 0 {vdd}
VREF VREF 0 0.4
VCAL CAL 0 0
VCALB CALB VIN 0
VEQ EQ 0 0
VEQB EQB VIN 0

* bias: the three 5 uA sinks of cells/bias.spice (XMEA, XMSS, XMDFC)
IEA IB_EA 0 5u
ISS IB_SS 0 5u
IDFC IB_DFC 0 5u

* Cm1's switch side (the core's VOUT port) is held at the regulated 1.2 V: the Miller loop through
* Cm1 stays open, so the figure is the core's own gain, with Cm1 loading N1 as from a quiet output.
XCORE VIN 0 VREF FB VOUTH PG N1 N1D CAL CALB EQ EQB IB_EA IB_SS IB_DFC core
VHOLD VOUTH 0 1.2

* PG loaded by the pass device of cells/pass.spice, carrying iload into VOUT with 100 pF there
XMP VOUT PG VIN VIN sg13_hv_pmos w=4000u l=0.45u ng=200
ILOAD VOUT 0 {iload}
CLOAD VOUT 0 100p

* The divider closes the loop at DC alone, so the core sits where it regulates VOUT at 1.2 V: the
* inductor carries the DC feedback to FB, the capacitor the test signal. At 10 Hz the path through
* the inductor is 1e-10 of the one through the capacitor, and the core's first pole is at kHz.
EDIV FBDC 0 VOUT 0 {1/3}
LDC FBDC FB 1meg
CAC FB FBAC 1
VAC FBAC 0 dc 0 ac 1

.control
save FB PG VOUT
op
print v(PG) v(VOUT)
ac dec 10 1 1k
let gain = db(v(PG)/v(FB))
meas ac gain_db find gain at=10
.endc
.end
