* zamreg top
.include bias.spice
.include ea.spice
.include second_stage.spice
.include dfc.spice
.include core.spice
.include pass.spice
.include trimdac.spice
.include cmp.spice
.include ls.spice

* The feedback node (divider tap and amplifier input) and the pass gate (core output and pass device)
* each come in two halves, so that the loop bench can open the loop at either; zamreg joins them.
.subckt zamreg_split VIN VSS VDDL VREF VOUT FB_DIV FB_EA PG_CORE PG_PASS EN_L CAL_L EQ_L CKC_L T4_L
+ T3_L T2_L T1_L T0_L AOK_L CMP_L

* bias
XBIAS VIN VSS VDDL VREF EN_HV IB_EA IB_SS IB_DFC IB_DAC AOK_L FORCE_OFF bias

* level shifters
XLEN VIN VSS VDDL FORCE_OFF EN_L EN_HV ENB_HV ls
XLCAL VIN VSS VDDL FORCE_OFF CAL_L CAL_HV CALB_HV ls
XLEQ VIN VSS VDDL FORCE_OFF EQ_L EQ_HV EQB_HV ls
XLCK VIN VSS VDDL FORCE_OFF CKC_L CK_HV CKB_HV ls
XLT4 VIN VSS VDDL FORCE_OFF T4_L T4_HV TB4_HV ls
XLT3 VIN VSS VDDL FORCE_OFF T3_L T3_HV TB3_HV ls
XLT2 VIN VSS VDDL FORCE_OFF T2_L T2_HV TB2_HV ls
XLT1 VIN VSS VDDL FORCE_OFF T1_L T1_HV TB1_HV ls
XLT0 VIN VSS VDDL FORCE_OFF T0_L T0_HV TB0_HV ls

* regulator
XCORE VIN VSS VREF FB_EA VOUT PG_CORE N1 N1D CAL_HV CALB_HV EQ_HV EQB_HV IB_EA IB_SS IB_DFC core
XPASS VIN VSS VOUT PG_PASS FB_DIV EN_HV CAL_HV IB_DFC pass

* trim
XDAC VIN VSS IB_DAC CAL_HV CALB_HV T4_HV T3_HV T2_HV T1_HV T0_HV TB4_HV TB3_HV TB2_HV TB1_HV TB0_HV
+ N1 N1D trimdac
XCMP VIN VSS VDDL CK_HV CKB_HV N1 N1D CMP_L cmp
.ends zamreg_split

.subckt zamreg VIN VSS VDDL VREF VOUT EN_L CAL_L EQ_L CKC_L T4_L T3_L T2_L T1_L T0_L AOK_L CMP_L
XREG VIN VSS VDDL VREF VOUT FB FB PG PG EN_L CAL_L EQ_L CKC_L T4_L T3_L T2_L T1_L T0_L AOK_L
+ CMP_L zamreg_split
.ends zamreg
