* zamreg model bench: the fitted Verilog-A model on the locked load step (1 to 10 mA, 1 us edges, 100 pF)
* model.spice (written by tools/zamreg_model.py) holds the .model card of the fit at this corner.
.include preamble_model.spice
.include model.spice
.param cload=100p

VVIN VIN 0 {vdd}
VREFS VREFS 0 0.4
RREF VREFS VREF 1k
NREG VIN 0 VREF VOUT zamreg_fit

VPROG PROGRAM 0 PWL(0 1m 20u 1m 21u 10m 30u 10m 31u 1m 40u 1m)
XLOAD VOUT 0 PROGRAM load_step cload={cload}

.control
pre_osdi zamreg.osdi
save VOUT PROGRAM
* steps of at most 2 ns, in both load-step decks: the loop may ring near 10 MHz during the step, and at
* 5 ns the transistors' undershoot at tt read 189 mV against 223 mV at 2 ns and 234 mV at 1 ns
tran 2n 40u
meas tran vout_op avg v(VOUT) from=18u to=20u
meas tran low min v(VOUT) from=20u to=30u
let undershoot_mv = 1000*(vout_op - low)
print undershoot_mv
wrdata lstep_model.txt v(VOUT) v(PROGRAM)
.endc
.end
