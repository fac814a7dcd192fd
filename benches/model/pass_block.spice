* zamreg model bench: pass device and divider, with VIN, PG and VOUT held
.include preamble.spice
.include params.spice

VVIN VIN 0 {vdd}
VPG PG 0 {pg_op} ac 0
VVOUT VOUT 0 {vout_op} ac 0
* enabled and regulating: both gate pull-ups off
VENH ENH 0 {vdd}
VCAL CAL_HV 0 0

* the gate clamp's bias, as the damping stage's diode gives it
XMPB IBD IBD VIN VIN sg13_hv_pmos w=16u l=1u ng=2
IBD IBD 0 5u

XPASS VIN 0 VOUT PG FBX ENH CAL_HV IBD pass

.control
let vdd0 = @vvin[dc]
let pg0 = @vpg[dc]
let vout0 = @vvout[dc]
* drain current against VSG at VSD from 0.05 to 0.75 V, from the rail's side
foreach vo 1.6 1.5 1.4 1.3 1.2 1.1 1.0 0.9
  alter VVOUT dc = $vo
  dc VPG 0.2 1.3 0.01
  wrdata pass_dc_$vo i(VVIN) v(VOUT)
end
* divider: the tap and the current at the operating point, the pass device off
alter VVOUT dc = $&vout0
alter VPG dc = $&vdd0
op
wrdata divider.txt v(FBX) i(VVOUT)
* capacitances at the operating point at 1 mA: drive PG, then VOUT
alter VPG dc = $&pg0
alter VPG ac = 1
ac lin 1 1meg 1meg
wrdata pass_ac_pg.txt i(VPG) i(VVOUT) i(VVIN)
alter VPG ac = 0
alter VVOUT ac = 1
ac lin 1 1meg 1meg
wrdata pass_ac_vout.txt i(VPG) i(VVOUT) i(VVIN)
* the divider's tap against VOUT: its own distributed capacitance to the substrate
ac dec 10 10k 300meg
wrdata divider_ac.txt v(FBX)
.endc
.end
