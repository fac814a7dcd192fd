* zamreg bench: an offset planted on the input pair
* The reference-side gate (INB) is held at VREF - planted through 1 S, which gives the pair the same
* differential input as a threshold shift of +planted on its feedback-side device (positive makes N1 read
* high), flat in temperature as a mismatch is. Benches connect INB by net name (xreg.xreg.xcore.xea_inb),
* which the extracted core keeps where it renumbers its devices. The same current is drawn back out of
* VREF, so that the current through the reference-side switch does not move the reference. With planted = 0
* the element is off and INB is the circuit's own.
.subckt planted_offset VREF INB planted=0
BPLANT 0 PLF I = {sgn(abs(planted))}*(v(VREF) - {planted} - v(PLF))
VPLF PLF INB 0
FPLANT VREF 0 VPLF 1
.ends planted_offset

* zamreg bench: the rail monitor's thresholds lifted by a planted shift
* A current of shift/Rt drawn out of the monitor's tap lifts the rail at which the tap meets VREF by
* shift, as a mismatch of its pair or divider does; Rt is the divider's upper 13 units, 1.48 MOhm.
.subckt planted_threshold TAP shift=0
ISHIFT TAP 0 {shift/1.48meg}
.ends planted_threshold
