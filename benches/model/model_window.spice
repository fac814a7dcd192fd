* zamreg model bench: the fitted Verilog-A model through the same 20 us of the rail record as
* benches/model/tr_window.spice, with the same 60 us of held rail before it, 10 mA into 100 pF.
* model.spice holds the .model card of the fit at this corner, rail_window.spice the rail (both written
* by tools/zamreg_model.py).
.include preamble_model.spice
.include model.spice
.include rail_window.spice
.param cload=100p

VREFS VREFS 0 0.4
RREF VREFS VREF 1k
NREG VIN 0 VREF VOUT zamreg_fit
XLOAD VOUT 0 load iload=10m cload={cload}

.control
pre_osdi zamreg.osdi
save VOUT VIN
* the transistors' steps (benches/model/tr_window.spice): at most 10 ns, a breakpoint at each of the
* record's points
tran 10n 80u
wrdata window_model.txt v(VOUT) v(VIN)
.endc
.end
