* zamreg release: load from 20 mA to 50 uA and back, with 100 ns and with 1 us edges
.include ../cells/zamreg.spice
.include load.spice
.include controls.spice
.param cload=100p

* supplies and reference
VVIN VIN 0 {vdd}
VVDDL VDDL 0 {vddl}
VREFS VREFS 0 0.4
RREF VREFS VREF 1k

* controls held as levels: enabled, regulating, mid-scale code
VEN ENS 0 PWL(0 0 0.5u 0 0.502u {vddl})
REN ENS EN 10k
XHOLD VDDL 0 CAL EQ CKC T4 T3 T2 T1 T0 held_controls

XREG VIN 0 VDDL VREF VOUT EN CAL EQ CKC T4 T3 T2 T1 T0 AOK CMP zamreg

* load programme: 20 mA, released to 50 uA at 20 us and back at 50 us with 100 ns edges, then the
* same with 1 us edges at 80 and 110 us
VPROG PROGRAM 0 PWL(0 20m 20u 20m 20.1u 50u 50u 50u 50.1u 20m 80u 20m 81u 50u 110u 50u 111u 20m 140u 20m)
XLOAD VOUT 0 PROGRAM load_step cload={cload}

.control
save VOUT
tran 5n 140u

* Each window runs from 10 us after an edge to the next edge. The settled value is the mean of the
* window's last microsecond, and the figure is the largest distance from it, in per cent of it.
meas tran settled_1 avg v(VOUT) from=49u to=50u
meas tran high_1 max v(VOUT) from=30.1u to=50u
meas tran low_1 min v(VOUT) from=30.1u to=50u
meas tran settled_2 avg v(VOUT) from=79u to=80u
meas tran high_2 max v(VOUT) from=60.1u to=80u
meas tran low_2 min v(VOUT) from=60.1u to=80u
meas tran settled_3 avg v(VOUT) from=109u to=110u
meas tran high_3 max v(VOUT) from=91u to=110u
meas tran low_3 min v(VOUT) from=91u to=110u
meas tran settled_4 avg v(VOUT) from=139u to=140u
meas tran high_4 max v(VOUT) from=121u to=140u
meas tran low_4 min v(VOUT) from=121u to=140u
let release_fast_pct = 100*max(high_1 - settled_1, settled_1 - low_1)/settled_1
let return_fast_pct = 100*max(high_2 - settled_2, settled_2 - low_2)/settled_2
let release_slow_pct = 100*max(high_3 - settled_3, settled_3 - low_3)/settled_3
let return_slow_pct = 100*max(high_4 - settled_4, settled_4 - low_4)/settled_4
let excursion_pct = max(max(release_fast_pct, return_fast_pct), max(release_slow_pct, return_slow_pct))
print release_fast_pct return_fast_pct release_slow_pct return_slow_pct excursion_pct

* peaks right after each edge, printed beside the figure
meas tran peak_release_fast max v(VOUT) from=20.1u to=30.1u
meas tran dip_return_fast min v(VOUT) from=50.1u to=60.1u
meas tran peak_release_slow max v(VOUT) from=81u to=91u
meas tran dip_return_slow min v(VOUT) from=111u to=121u
wrdata release_wave.txt v(VOUT)
.endc
.end
