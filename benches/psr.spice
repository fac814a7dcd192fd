* zamreg psr: supply rejection at 10 mA into a current sink
.include ../cells/zamreg.spice
.include load.spice
.include controls.spice
.param iload=10m cload=100p

* supplies and reference; ripple on the rail only
VVIN VIN 0 dc {vdd} ac 1
VVDDL VDDL 0 {vddl}
VREFS VREFS 0 0.4
RREF VREFS VREF 1k

* controls held as levels: enabled, regulating, mid-scale code
REN VDDL EN 10k
XHOLD VDDL 0 CAL EQ CKC T4 T3 T2 T1 T0 held_controls

XREG VIN 0 VDDL VREF VOUT EN CAL EQ CKC T4 T3 T2 T1 T0 AOK CMP zamreg
XLOAD VOUT 0 load iload={iload} cload={cload}

.control
save VOUT
* Operating point: ngspice's gmin and source stepping fail at ss_cold, and with the core extracted at tt
* too, and a transient op stands in (signoff notes it). Where checked (psr at 10 mA and loop at 50 uA,
* ss_cold) that point is a true one: from it, Newton converges at once. Without the 10 GOhm node shunt in
* the sign-off's options not even the fallback found a point at tt. See doc/design-notes.md.
ac dec 20 1 100meg
let rejection = -db(v(VOUT))
meas ac dc_db find rejection at=1
meas ac at_100k_db find rejection at=100k
meas ac at_1m_db find rejection at=1meg

* rejection curve for the datasheet
set wr_singlescale
set wr_vecnames
wrdata psr_curve.txt rejection
.endc
.end
