* zamreg model bench: the fitted Verilog-A model through 1 ms of logic switching noise on the rail
* rail.txt (written by tools/zamreg_model.py from tests/cases/line_record.txt) holds the rail as time
* and voltage, read by XSPICE's filesource; model.spice holds the .model card of the fit at this corner.
* 10 mA into 100 pF: the load of the supply-rejection rows, and the domain's largest capacitance.
.include preamble_model.spice
.include model.spice
.param cload=100p

* the rail, straight between the record's points (0.5 ns apart inside bursts)
ARAIL %v([VIN]) railsrc
.model railsrc filesource (file="rail.txt" amploffset=[0] amplscale=[1] timeoffset=0 timescale=1
+ timerelative=false amplstep=false)

VREFS VREFS 0 0.4
RREF VREFS VREF 1k
NREG VIN 0 VREF VOUT zamreg_fit
XLOAD VOUT 0 load iload=10m cload={cload}

.control
pre_osdi zamreg.osdi
save VOUT VIN
* steps of at most 0.5 ns: the record's own spacing inside a burst
tran 0.5n 1m 0 0.5n
* the first 2 us are the model settling from its operating point, left out
meas tran vout_max max v(VOUT) from=2u to=1m
meas tran vout_min min v(VOUT) from=2u to=1m
meas tran t_max max_at v(VOUT) from=2u to=1m
meas tran t_min min_at v(VOUT) from=2u to=1m
meas tran rail_max max v(VIN) from=0 to=1m
meas tran rail_min min v(VIN) from=0 to=1m
.endc
.end
