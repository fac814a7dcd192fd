* zamreg model bench: the transistors through 20 us of the rail record, 10 mA into 100 pF
* tools/zamreg_model.py runs this in the bench's folder, where preamble.spice holds the corner's header,
* the netlist signoff gives (core extracted) and the top, and rail_window.spice the rail: held for 60 us
* at its level at the window's start, then the record's points through the window (60 to 80 us here).
.include preamble.spice
.include rail_window.spice
.param cload=100p

VVDDL VDDL 0 {vddl}
VREFS VREFS 0 0.4
RREF VREFS VREF 1k

* controls held as levels, enabled from the start, as benches/model/tr_lstep.spice: the regulator starts
* at its operating point on the held rail, and the 60 us before the window let the damping stage's gate
* (f4 near 20 kHz at tt) settle. Where ngspice finds no operating point the project's transient one
* (60 us, signoff's [spice] init) stands in.
VEN ENS 0 {vddl}
REN ENS EN 10k
XHOLD VDDL 0 CAL EQ CKC T4 T3 T2 T1 T0 held_controls

XREG VIN 0 VDDL VREF VOUT EN CAL EQ CKC T4 T3 T2 T1 T0 AOK CMP zamreg
* 10 mA into 100 pF: the load of model_line
XLOAD VOUT 0 load iload=10m cload={cload}

.control
save VOUT VIN
* steps of at most 10 ns: the rail's source sets a breakpoint at each of the record's points, so every
* burst is followed at its own 0.5 ns whatever the longest step; at tt the figure read 31.535 mV at 10 ns,
* 31.536 at 2 ns and 31.532 at 1 ns, and 10 ns takes 6000 steps over the held rail where 2 ns take 30000
tran 10n 80u
wrdata window_transistor.txt v(VOUT) v(VIN)
.endc
.end
