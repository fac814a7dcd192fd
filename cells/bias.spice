* bias: constant-gm reference, PTAT and flat sinks, rail monitor, logic-supply detector

* The core's K-side gates and the follower's sense gate each come in two halves, so that the loop
* bench can open either loop; bias joins them.
.subckt bias_split VIN VSS VDDL VREF EN_HV IB_EA IB_SS IB_DFC IB_DAC AOK_L FORCE_OFF NMOS_GATE CORE_GATE
+ CTAT_NODE CTAT_GATE

* enable buffers
XMEN1P enable_bar EN_HV VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1
XMEN1N enable_bar EN_HV VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMEN2P enable enable_bar VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1
XMEN2N enable enable_bar VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

* beta multiplier, 1 uA a branch, K = 8
* 20u/1u units sit deep in weak inversion so the current is PTAT; XRCORE holds n*UT*ln8, 59 mV at 27 C
XMP1 pmos_gate pmos_gate VIN VIN sg13_hv_pmos w=8u l=2u ng=1
XMP2 nmos_gate pmos_gate VIN VIN sg13_hv_pmos w=8u l=2u ng=1
XMN1 nmos_gate nmos_gate VSS VSS sg13_hv_nmos w=20u l=1u ng=2
XMN2A pmos_gate core_gate core_source VSS sg13_hv_nmos w=20u l=1u ng=2
XMN2B pmos_gate core_gate core_source VSS sg13_hv_nmos w=20u l=1u ng=2
XMN2C pmos_gate core_gate core_source VSS sg13_hv_nmos w=20u l=1u ng=2
XMN2D pmos_gate core_gate core_source VSS sg13_hv_nmos w=20u l=1u ng=2
XMN2E pmos_gate core_gate core_source VSS sg13_hv_nmos w=20u l=1u ng=2
XMN2F pmos_gate core_gate core_source VSS sg13_hv_nmos w=20u l=1u ng=2
XMN2G pmos_gate core_gate core_source VSS sg13_hv_nmos w=20u l=1u ng=2
XMN2H pmos_gate core_gate core_source VSS sg13_hv_nmos w=20u l=1u ng=2
XRCORE core_source VSS VSS rppd w=1u l=56.6u b=3
XCWPG pmos_gate VSS cparasitic c=5f
XCWNG nmos_gate VSS cparasitic c=5f

* start-up
* the long pull-up gives about 0.1 uA, so the wide pull-down wins well before nmos_gate is final
* start is clamped while disabled: left floating, it lets XMSI leak 0.5 uA at 105 C
XMSU start enable_bar VIN VIN sg13_hv_pmos w=0.5u l=20u ng=1
XMSD start nmos_gate VSS VSS sg13_hv_nmos w=20u l=1u ng=2
XMSI pmos_gate start nmos_gate VSS sg13_hv_nmos w=1u l=1u ng=1
XMOFFS start enable_bar VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

* disable clamps
XMOFFP pmos_gate enable VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1
XMOFFN nmos_gate enable_bar VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* PTAT sinks, 1 uA a 2u/4u finger
* L = 4u holds each sink within about 2.5 % from 0.4 V to VIN
XMP3 out_gate pmos_gate VIN VIN sg13_hv_pmos w=8u l=2u ng=1
XMNO out_gate out_gate VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMOFFO out_gate enable_bar VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XCWOG out_gate VSS cparasitic c=5f
XMEA IB_EA out_gate VSS VSS sg13_hv_nmos w=10u l=4u ng=5
XMSS IB_SS out_gate VSS VSS sg13_hv_nmos w=10u l=4u ng=5
XMDFC IB_DFC out_gate VSS VSS sg13_hv_nmos w=10u l=4u ng=5

* VSG/R current, PMOS flipped follower
* the stack is two VSG, which fits 1.5 V at -40 C; an NMOS follower's body effect does not
* sense device biased at a quarter of the core current, deep in weak inversion for a steep VSG
* ctat_drive is the dominant pole; ctat_node, loaded by XMC1 and XMCK, sits near the crossover
XRCTAT VIN ctat_node VSS rppd w=0.5u l=189u b=7
XMC1 ctat_drive ctat_gate VIN VIN sg13_hv_pmos w=40u l=1u ng=4
XMCS ctat_drive nmos_gate VSS VSS sg13_hv_nmos w=5u l=1u ng=1
XMC2 ctat_sink ctat_drive ctat_node ctat_node sg13_hv_pmos w=40u l=0.5u ng=4
XMOFFC ctat_drive enable VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1
XMZ ctat_sink ctat_sink VSS VSS sg13_hv_nmos w=20u l=1u ng=2
XMOFFZ ctat_sink enable_bar VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XCWCN ctat_node VSS cparasitic c=5f
XCC ctat_drive ctat_node cap_cmim w=20u l=20u  ; 0.6 pF: a zero under ctat_node's pole, 58 deg

* follower slew boost
* XCC drags ctat_node along with ctat_drive, so XMCS alone would slew both for 2 us at enable
* a sink of four times XMCS helps until the CTAT monitor sees the follower's current
XMBI ctat_low ctat_compare VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1
XMBIN ctat_low ctat_compare VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMBB ctat_drive nmos_gate boost_mid VSS sg13_hv_nmos w=20u l=1u ng=2
XMBS boost_mid ctat_low VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1

* CTAT turned up to VIN
XMZ2 ctat_up ctat_sink VSS VSS sg13_hv_nmos w=20u l=1u ng=2
XMPZ ctat_up ctat_up VIN VIN sg13_hv_pmos w=8u l=2u ng=1

* flat sum for IB_DAC, 1:2 mirror
* widths give about 45 % PTAT and 55 % CTAT, flat within 2.5 % from -40 to 105 C
XMP5 dac_gate pmos_gate VIN VIN sg13_hv_pmos w=3.7u l=2u ng=1
XMPZ2 dac_gate ctat_up VIN VIN sg13_hv_pmos w=7u l=2u ng=1
XMND dac_gate dac_gate VSS VSS sg13_hv_nmos w=4u l=4u ng=2
XMOFFD dac_gate enable_bar VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMDAC IB_DAC dac_gate VSS VSS sg13_hv_nmos w=8u l=4u ng=4

* rail monitor
* trips where the divided rail meets VREF, VIN = VREF * 18/5 = 1.44 V, by unit ratio alone
* XMHYST shorts XRH while the rail is low, for about 30 mV of hysteresis
* 114 kOhm units, 0.73 uA at 1.5 V; the tap's 0.4 MOhm answers a dip to 1.0 V in 0.12 us
XRT1 VIN rail_t1 VSS rppd w=0.5u l=27u b=7
XRT2 rail_t1 rail_t2 VSS rppd w=0.5u l=27u b=7
XRT3 rail_t2 rail_t3 VSS rppd w=0.5u l=27u b=7
XRT4 rail_t3 rail_t4 VSS rppd w=0.5u l=27u b=7
XRT5 rail_t4 rail_t5 VSS rppd w=0.5u l=27u b=7
XRT6 rail_t5 rail_t6 VSS rppd w=0.5u l=27u b=7
XRT7 rail_t6 rail_t7 VSS rppd w=0.5u l=27u b=7
XRT8 rail_t7 rail_t8 VSS rppd w=0.5u l=27u b=7
XRT9 rail_t8 rail_t9 VSS rppd w=0.5u l=27u b=7
XRT10 rail_t9 rail_t10 VSS rppd w=0.5u l=27u b=7
XRT11 rail_t10 rail_t11 VSS rppd w=0.5u l=27u b=7
XRT12 rail_t11 rail_t12 VSS rppd w=0.5u l=27u b=7
XRT13 rail_t12 rail_tap VSS rppd w=0.5u l=27u b=7
XRB1 rail_tap rail_b1 VSS rppd w=0.5u l=27u b=7
XRB2 rail_b1 rail_b2 VSS rppd w=0.5u l=27u b=7
XRB3 rail_b2 rail_b3 VSS rppd w=0.5u l=27u b=7
XRB4 rail_b3 rail_b4 VSS rppd w=0.5u l=27u b=7
XRB5 rail_b4 rail_mid VSS rppd w=0.5u l=27u b=7
XRH rail_mid rail_foot VSS rppd w=0.5u l=32u b=0
XMHYST rail_mid vin_ok_bar rail_foot VSS sg13_hv_nmos w=4u l=0.45u ng=1
XMSEN rail_foot enable VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2

* comparator: PMOS pair on the tap and VREF, own well, 1 uA tail
* a low rail holds the tap under VREF, so a starved pair still reads low
* 10u/4u pair, 2u/16u loads in strong inversion: the threshold's sigma is 4.8 mV over mismatch
XMMT rail_tail pmos_gate VIN VIN sg13_hv_pmos w=8u l=2u ng=1
XMMA rail_diode rail_tap rail_tail rail_tail sg13_hv_pmos w=10u l=4u ng=1
XMMB vin_compare VREF rail_tail rail_tail sg13_hv_pmos w=10u l=4u ng=1
XMLA rail_diode rail_diode VSS VSS sg13_hv_nmos w=2u l=16u ng=1
XMLB vin_compare rail_diode VSS VSS sg13_hv_nmos w=2u l=16u ng=1
XMOFFV vin_compare enable_bar VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMVI1P vin_ok_bar vin_compare VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1
XMVI1N vin_ok_bar vin_compare VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMVI2P vin_ok vin_ok_bar VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1
XMVI2N vin_ok vin_ok_bar VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

* monitor wire loads
XCWRT rail_tap VSS cparasitic c=5f
XCWRS rail_tail VSS cparasitic c=5f
XCWRD rail_diode VSS cparasitic c=5f
XCWRC vin_compare VSS cparasitic c=5f
XCWOB vin_ok_bar VSS cparasitic c=5f
XCWOK vin_ok VSS cparasitic c=5f
XCWRM rail_mid VSS cparasitic c=5f
XCWRF rail_foot VSS cparasitic c=5f

* core current monitor
* two K-side units over 1.79x the core resistor: they sink less than the half-size PMOS copy
* only above about 80 % of the final current (75 to 80 % over the corners)
XMP6 bias_compare pmos_gate VIN VIN sg13_hv_pmos w=4u l=2u ng=1
XMRA bias_compare nmos_gate replica_source VSS sg13_hv_nmos w=20u l=1u ng=2
XMRB bias_compare nmos_gate replica_source VSS sg13_hv_nmos w=20u l=1u ng=2
XRREP replica_source VSS VSS rppd w=1u l=102u b=3
XMOFFB bias_compare enable_bar VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

* CTAT monitor
* a sense copy beats a quarter of its bias only once the follower has settled
XMCK ctat_compare ctat_node VIN VIN sg13_hv_pmos w=40u l=1u ng=4
XMCKS ctat_compare nmos_gate VSS VSS sg13_hv_nmos w=1.25u l=1u ng=1
XMOFFK ctat_compare enable_bar VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

* start-up finished
* while the start-up injects, XMP1 carries its current and the monitors read a bias that is not there
* slow to rise: the monitors settle up to 0.6 us after the core snaps on at a low rail
XMSTP started_pull start VIN VIN sg13_hv_pmos w=0.5u l=0.5u ng=1
XMSTL started VSS started_pull VIN sg13_hv_pmos w=0.5u l=10u ng=1  ; 1.1 us or more into XCST, off start's gate
XMSTN started start VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XCST started VSS cap_cmim w=20u l=20u

* ready: enable, start-up finished, rail, core and CTAT currents
XMNAP ok_bar enable VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1
XMNEP ok_bar started VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1
XMNBP ok_bar vin_ok VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1
XMNCP ok_bar bias_compare VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1
XMNDP ok_bar ctat_compare VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1
XMNAN ok_bar enable nand_top VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMNEN nand_top started nand_upper VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMNBN nand_upper vin_ok nand_middle VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMNCN nand_middle bias_compare nand_lower VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMNDN nand_lower ctat_compare VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMOKP ok_high ok_bar VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1
XMOKN ok_high ok_bar VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

* down-shift to VDDL
* two stages, so AOK_L stays low while VIN is absent
XMDL1P aok_bar ok_high VDDL VDDL sg13_hv_pmos w=1u l=0.4u ng=1
XMDL1N aok_bar ok_high VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMDL2P AOK_L aok_bar VDDL VDDL sg13_hv_pmos w=2u l=0.4u ng=1
XMDL2N AOK_L aok_bar VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* logic-supply detector, never gated
* 1u/1u pair trips at VDDL 0.68 to 0.77 V; with VDDL at 1.2 V its PMOS leaks about 1 nA
XMFD1P force_first VDDL VIN VIN sg13_hv_pmos w=1u l=1u ng=1
XMFD1N force_first VDDL VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XMFD2P force_second force_first VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1
XMFD2N force_second force_first VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMFD3P FORCE_OFF force_second VIN VIN sg13_hv_pmos w=4u l=0.4u ng=1
XMFD3N FORCE_OFF force_second VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1

.ends bias_split

.subckt bias VIN VSS VDDL VREF EN_HV IB_EA IB_SS IB_DFC IB_DAC AOK_L FORCE_OFF
XSPLIT VIN VSS VDDL VREF EN_HV IB_EA IB_SS IB_DFC IB_DAC AOK_L FORCE_OFF nmos_gate nmos_gate ctat_node
+ ctat_node bias_split
.ends bias
