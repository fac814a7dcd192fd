* zamreg vddl_off: rail up with the logic supply absent
.include ../cells/zamreg.spice
.include load.spice

* rail up, logic supply and every control input down
VVIN VIN 0 PWL(0 0 10u {vdd})
VVDDL VDDL 0 0
VREFS VREFS 0 0.4
RREF VREFS VREF 1k
REN EN 0 1meg
RCAL CAL 0 1meg
REQ EQ 0 1meg
RCKC CKC 0 1meg
RT4 T4 0 1meg
RT3 T3 0 1meg
RT2 T2 0 1meg
RT1 T1 0 1meg
RT0 T0 0 1meg

XREG VIN 0 VDDL VREF VOUT EN CAL EQ CKC T4 T3 T2 T1 T0 AOK CMP zamreg
XLOAD VOUT 0 load iload=50u cload=100p

.tran 10n 30u
.meas tran i_rail avg par('-i(VVIN)') from=25u to=30u
.meas tran i_rail_ua param='1e6*i_rail'
.meas tran vout_max_v max v(VOUT) from=0 to=30u
.meas tran pg_low_v min v(xreg.pg) from=20u to=30u
.end
