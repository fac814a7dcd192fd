* zamreg damping-factor-control stage on PG, from VIN
.subckt dfc VIN VSS PG IB_DFC

* bias: the 5 uA from the bias block turned round into an NMOS reference D8
* MN8 in 1 um fingers at 0.31 uA a square, the density of the replica sink MN4S below.
XMP8 IB_DFC IB_DFC VIN VIN sg13_hv_pmos w=16u l=1u ng=2
XMP9 D8 IB_DFC VIN VIN sg13_hv_pmos w=16u l=1u ng=2
XMN8 D8 D8 VSS VSS sg13_hv_nmos w=16u l=1u ng=16

* damping stage: M4, a PMOS from VIN into PG, with Cm2 from PG to its gate G4
* 128 fingers of 1u/1u at 0.31 uA each: 40 uA, moderate inversion, gm4 near 0.4 mS. Above f4 G4
* follows PG through Cm2 and PG sees gm4 to VIN, which damps the PG/VOUT pair and, being tied to the
* rail, keeps the supply rejection. Below f4 the stage is a Miller capacitance of about
* gm4/(2 pi f4) on PG: left alone, G4 follows every fast fall of PG and M4 pushes 4 to 6 times its
* quiescent current against the pull-down, so its push and its return are bounded below.
XM4 PG G4 VIN VIN sg13_hv_pmos w=128u l=1u ng=128
* Cm2: 52 um square, about 4 pF; 60 um changed neither margin nor floor by more than 1 deg
XCM2 PG G4 cap_cmim w=52u l=52u

* G4 held by a diode of two strings of twelve 1u/1u PMOS, a 1/768 copy of M4 (as six in series), at
* 0.05 uA. Its 1/gm with Cm2 sets f4, near 20 kHz in the model bench's fit of PG's admittance (tt). Four
* in series (f4 1.5 times higher) left the pass-gate loop's floor at 9.0 deg (ff_hot, 50 uA, 100 pF);
* six give 10.9 deg or more. Eight gave 11.4 deg but G4 came back so slowly after the calibration's
* release that one ss_cold mismatch sample was still 17 mV high 4 us later. Units of M4's own size in
* series keep the mirror ratio across corners (single 1u/4u devices gave M4 1.5 times its design
* current). Two strings of twelve, 4 times the area of one string of six, halve the mismatch of M4's
* quiescent current against the limits' thresholds below: with one string of six, 48 tt samples
* of this stage alone put the push limit's onset at 1.04 to 1.40 times M4's current at rest and the
* return limit's at 0.42 to 0.96 times (doc/design-notes.md), and in one sample of the trim
* bench the push limit was half on at rest. The push limit and the return limit below take over
* outside about 0.6 to 1.2 to 1.3 times M4's quiescent current, so the diode only sets the
* small-signal corner.
XMKDA1 G4 G4 MKDA_1 VIN sg13_hv_pmos w=1u l=1u ng=1
XMKDA2 MKDA_1 G4 MKDA_2 VIN sg13_hv_pmos w=1u l=1u ng=1
XMKDA3 MKDA_2 G4 MKDA_3 VIN sg13_hv_pmos w=1u l=1u ng=1
XMKDA4 MKDA_3 G4 MKDA_4 VIN sg13_hv_pmos w=1u l=1u ng=1
XMKDA5 MKDA_4 G4 MKDA_5 VIN sg13_hv_pmos w=1u l=1u ng=1
XMKDA6 MKDA_5 G4 MKDA_6 VIN sg13_hv_pmos w=1u l=1u ng=1
XMKDA7 MKDA_6 G4 MKDA_7 VIN sg13_hv_pmos w=1u l=1u ng=1
XMKDA8 MKDA_7 G4 MKDA_8 VIN sg13_hv_pmos w=1u l=1u ng=1
XMKDA9 MKDA_8 G4 MKDA_9 VIN sg13_hv_pmos w=1u l=1u ng=1
XMKDA10 MKDA_9 G4 MKDA_10 VIN sg13_hv_pmos w=1u l=1u ng=1
XMKDA11 MKDA_10 G4 MKDA_11 VIN sg13_hv_pmos w=1u l=1u ng=1
XMKDA12 MKDA_11 G4 VIN VIN sg13_hv_pmos w=1u l=1u ng=1
XMKDB1 G4 G4 MKDB_1 VIN sg13_hv_pmos w=1u l=1u ng=1
XMKDB2 MKDB_1 G4 MKDB_2 VIN sg13_hv_pmos w=1u l=1u ng=1
XMKDB3 MKDB_2 G4 MKDB_3 VIN sg13_hv_pmos w=1u l=1u ng=1
XMKDB4 MKDB_3 G4 MKDB_4 VIN sg13_hv_pmos w=1u l=1u ng=1
XMKDB5 MKDB_4 G4 MKDB_5 VIN sg13_hv_pmos w=1u l=1u ng=1
XMKDB6 MKDB_5 G4 MKDB_6 VIN sg13_hv_pmos w=1u l=1u ng=1
XMKDB7 MKDB_6 G4 MKDB_7 VIN sg13_hv_pmos w=1u l=1u ng=1
XMKDB8 MKDB_7 G4 MKDB_8 VIN sg13_hv_pmos w=1u l=1u ng=1
XMKDB9 MKDB_8 G4 MKDB_9 VIN sg13_hv_pmos w=1u l=1u ng=1
XMKDB10 MKDB_9 G4 MKDB_10 VIN sg13_hv_pmos w=1u l=1u ng=1
XMKDB11 MKDB_10 G4 MKDB_11 VIN sg13_hv_pmos w=1u l=1u ng=1
XMKDB12 MKDB_11 G4 VIN VIN sg13_hv_pmos w=1u l=1u ng=1
* the diode's current: two strings of twelve 1u/1u NMOS from D8, 1/6 of one MN8 finger
XMKSA1 G4 D8 MKSA_1 VSS sg13_hv_nmos w=1u l=1u ng=1
XMKSA2 MKSA_1 D8 MKSA_2 VSS sg13_hv_nmos w=1u l=1u ng=1
XMKSA3 MKSA_2 D8 MKSA_3 VSS sg13_hv_nmos w=1u l=1u ng=1
XMKSA4 MKSA_3 D8 MKSA_4 VSS sg13_hv_nmos w=1u l=1u ng=1
XMKSA5 MKSA_4 D8 MKSA_5 VSS sg13_hv_nmos w=1u l=1u ng=1
XMKSA6 MKSA_5 D8 MKSA_6 VSS sg13_hv_nmos w=1u l=1u ng=1
XMKSA7 MKSA_6 D8 MKSA_7 VSS sg13_hv_nmos w=1u l=1u ng=1
XMKSA8 MKSA_7 D8 MKSA_8 VSS sg13_hv_nmos w=1u l=1u ng=1
XMKSA9 MKSA_8 D8 MKSA_9 VSS sg13_hv_nmos w=1u l=1u ng=1
XMKSA10 MKSA_9 D8 MKSA_10 VSS sg13_hv_nmos w=1u l=1u ng=1
XMKSA11 MKSA_10 D8 MKSA_11 VSS sg13_hv_nmos w=1u l=1u ng=1
XMKSA12 MKSA_11 D8 VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XMKSB1 G4 D8 MKSB_1 VSS sg13_hv_nmos w=1u l=1u ng=1
XMKSB2 MKSB_1 D8 MKSB_2 VSS sg13_hv_nmos w=1u l=1u ng=1
XMKSB3 MKSB_2 D8 MKSB_3 VSS sg13_hv_nmos w=1u l=1u ng=1
XMKSB4 MKSB_3 D8 MKSB_4 VSS sg13_hv_nmos w=1u l=1u ng=1
XMKSB5 MKSB_4 D8 MKSB_5 VSS sg13_hv_nmos w=1u l=1u ng=1
XMKSB6 MKSB_5 D8 MKSB_6 VSS sg13_hv_nmos w=1u l=1u ng=1
XMKSB7 MKSB_6 D8 MKSB_7 VSS sg13_hv_nmos w=1u l=1u ng=1
XMKSB8 MKSB_7 D8 MKSB_8 VSS sg13_hv_nmos w=1u l=1u ng=1
XMKSB9 MKSB_8 D8 MKSB_9 VSS sg13_hv_nmos w=1u l=1u ng=1
XMKSB10 MKSB_9 D8 MKSB_10 VSS sg13_hv_nmos w=1u l=1u ng=1
XMKSB11 MKSB_10 D8 MKSB_11 VSS sg13_hv_nmos w=1u l=1u ng=1
XMKSB12 MKSB_11 D8 VSS VSS sg13_hv_nmos w=1u l=1u ng=1

* replica sink: M4's quiescent current taken from PG by 104 fingers of MN8 (13/16 of M4's 128), so the
* second stage carries only the difference. M4 carries 74 to 92 % of 128 MN8 fingers' current (MN4S's
* drain sits at PG, 0.4 to 1.5 V, where MN8's is at 0.64 V). With 128 fingers the push fed the 5 to
* 11 uA of difference at 50 uA, which starved the pull mirror's input MNX (0.18 uA at ff, -40 C, 1.8 V)
* and put its pole at X near the pass-gate loop's crossover: 38.4 deg of margin at 50 uA, 10 pF.
XMN4S PG D8 VSS VSS sg13_hv_nmos w=104u l=1u ng=104

* push limit: when M4 carries more than about 1.2 to 1.3 times its quiescent current, the excess is fed
* back into G4 with a gain of 4
* MLS, sixteen strings of two 1u/1u, is M4's 8-finger copy (2.3 uA at tt) on 32 um2; MLR, nineteen
* strings of two of MN8's fingers, sinks 1.19 times its share, and more of M4's own current since M4
* runs below its replica. At rest MLR holds S near VSS (40 to 100 mV) and the mirrors MLD-MLM and
* MLP-MLC are off. Above the threshold the excess flows into MLD, is mirrored 2 times onto P and 2
* times into G4, and holds G4 where M4 pushes no more than its limit. With MLS 8 and MLR 9 single
* fingers, the onset ranged 1.04 to 1.40 times M4's current at rest over 48 tt samples; in strings of
* two (4 times the area) with the diode's 4 times, 1.12 to 1.35 at tt, 1.14 to 1.45 at ss_cold and
* 1.11 to 1.28 at ff_hot (MLR 18 strings: 1.07, 1.09 and 1.06 at the low end). A gain of 16 (MLC 8
* fingers) or 8 gave the same load step (55 and 54 mV at ss_cold) but with the core extracted ngspice
* found no operating point at tt (its transient fallback diverged), and 4 gives 59 mV. With G4 held by
* an ideal source the step dips 22 mV at ss_cold; without the limit 914 mV. S must rise about 0.4 V on
* the excess before MLD conducts, so its capacitance is the limit's delay: drawn with 47 fF of wiring
* on S the step dipped 84 mV at ss_cold (extracted), with 19 fF 68 mV.
XMLSA1 S G4 MLSA_1 VIN sg13_hv_pmos w=1u l=1u ng=1
XMLSA2 MLSA_1 G4 VIN VIN sg13_hv_pmos w=1u l=1u ng=1
XMLSB1 S G4 MLSB_1 VIN sg13_hv_pmos w=1u l=1u ng=1
XMLSB2 MLSB_1 G4 VIN VIN sg13_hv_pmos w=1u l=1u ng=1
XMLSC1 S G4 MLSC_1 VIN sg13_hv_pmos w=1u l=1u ng=1
XMLSC2 MLSC_1 G4 VIN VIN sg13_hv_pmos w=1u l=1u ng=1
XMLSD1 S G4 MLSD_1 VIN sg13_hv_pmos w=1u l=1u ng=1
XMLSD2 MLSD_1 G4 VIN VIN sg13_hv_pmos w=1u l=1u ng=1
XMLSE1 S G4 MLSE_1 VIN sg13_hv_pmos w=1u l=1u ng=1
XMLSE2 MLSE_1 G4 VIN VIN sg13_hv_pmos w=1u l=1u ng=1
XMLSF1 S G4 MLSF_1 VIN sg13_hv_pmos w=1u l=1u ng=1
XMLSF2 MLSF_1 G4 VIN VIN sg13_hv_pmos w=1u l=1u ng=1
XMLSG1 S G4 MLSG_1 VIN sg13_hv_pmos w=1u l=1u ng=1
XMLSG2 MLSG_1 G4 VIN VIN sg13_hv_pmos w=1u l=1u ng=1
XMLSH1 S G4 MLSH_1 VIN sg13_hv_pmos w=1u l=1u ng=1
XMLSH2 MLSH_1 G4 VIN VIN sg13_hv_pmos w=1u l=1u ng=1
XMLSI1 S G4 MLSI_1 VIN sg13_hv_pmos w=1u l=1u ng=1
XMLSI2 MLSI_1 G4 VIN VIN sg13_hv_pmos w=1u l=1u ng=1
XMLSJ1 S G4 MLSJ_1 VIN sg13_hv_pmos w=1u l=1u ng=1
XMLSJ2 MLSJ_1 G4 VIN VIN sg13_hv_pmos w=1u l=1u ng=1
XMLSK1 S G4 MLSK_1 VIN sg13_hv_pmos w=1u l=1u ng=1
XMLSK2 MLSK_1 G4 VIN VIN sg13_hv_pmos w=1u l=1u ng=1
XMLSL1 S G4 MLSL_1 VIN sg13_hv_pmos w=1u l=1u ng=1
XMLSL2 MLSL_1 G4 VIN VIN sg13_hv_pmos w=1u l=1u ng=1
XMLSM1 S G4 MLSM_1 VIN sg13_hv_pmos w=1u l=1u ng=1
XMLSM2 MLSM_1 G4 VIN VIN sg13_hv_pmos w=1u l=1u ng=1
XMLSN1 S G4 MLSN_1 VIN sg13_hv_pmos w=1u l=1u ng=1
XMLSN2 MLSN_1 G4 VIN VIN sg13_hv_pmos w=1u l=1u ng=1
XMLSO1 S G4 MLSO_1 VIN sg13_hv_pmos w=1u l=1u ng=1
XMLSO2 MLSO_1 G4 VIN VIN sg13_hv_pmos w=1u l=1u ng=1
XMLSP1 S G4 MLSP_1 VIN sg13_hv_pmos w=1u l=1u ng=1
XMLSP2 MLSP_1 G4 VIN VIN sg13_hv_pmos w=1u l=1u ng=1
XMLRA1 S D8 MLRA_1 VSS sg13_hv_nmos w=1u l=1u ng=1
XMLRA2 MLRA_1 D8 VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XMLRB1 S D8 MLRB_1 VSS sg13_hv_nmos w=1u l=1u ng=1
XMLRB2 MLRB_1 D8 VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XMLRC1 S D8 MLRC_1 VSS sg13_hv_nmos w=1u l=1u ng=1
XMLRC2 MLRC_1 D8 VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XMLRD1 S D8 MLRD_1 VSS sg13_hv_nmos w=1u l=1u ng=1
XMLRD2 MLRD_1 D8 VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XMLRE1 S D8 MLRE_1 VSS sg13_hv_nmos w=1u l=1u ng=1
XMLRE2 MLRE_1 D8 VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XMLRF1 S D8 MLRF_1 VSS sg13_hv_nmos w=1u l=1u ng=1
XMLRF2 MLRF_1 D8 VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XMLRG1 S D8 MLRG_1 VSS sg13_hv_nmos w=1u l=1u ng=1
XMLRG2 MLRG_1 D8 VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XMLRH1 S D8 MLRH_1 VSS sg13_hv_nmos w=1u l=1u ng=1
XMLRH2 MLRH_1 D8 VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XMLRI1 S D8 MLRI_1 VSS sg13_hv_nmos w=1u l=1u ng=1
XMLRI2 MLRI_1 D8 VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XMLRJ1 S D8 MLRJ_1 VSS sg13_hv_nmos w=1u l=1u ng=1
XMLRJ2 MLRJ_1 D8 VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XMLRK1 S D8 MLRK_1 VSS sg13_hv_nmos w=1u l=1u ng=1
XMLRK2 MLRK_1 D8 VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XMLRL1 S D8 MLRL_1 VSS sg13_hv_nmos w=1u l=1u ng=1
XMLRL2 MLRL_1 D8 VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XMLRM1 S D8 MLRM_1 VSS sg13_hv_nmos w=1u l=1u ng=1
XMLRM2 MLRM_1 D8 VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XMLRN1 S D8 MLRN_1 VSS sg13_hv_nmos w=1u l=1u ng=1
XMLRN2 MLRN_1 D8 VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XMLRO1 S D8 MLRO_1 VSS sg13_hv_nmos w=1u l=1u ng=1
XMLRO2 MLRO_1 D8 VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XMLRP1 S D8 MLRP_1 VSS sg13_hv_nmos w=1u l=1u ng=1
XMLRP2 MLRP_1 D8 VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XMLRQ1 S D8 MLRQ_1 VSS sg13_hv_nmos w=1u l=1u ng=1
XMLRQ2 MLRQ_1 D8 VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XMLRR1 S D8 MLRR_1 VSS sg13_hv_nmos w=1u l=1u ng=1
XMLRR2 MLRR_1 D8 VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XMLRS1 S D8 MLRS_1 VSS sg13_hv_nmos w=1u l=1u ng=1
XMLRS2 MLRS_1 D8 VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XMLD S S VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XMLM P S VSS VSS sg13_hv_nmos w=2u l=1u ng=2
XMLP P P VIN VIN sg13_hv_pmos w=1u l=1u ng=1
XMLC G4 P VIN VIN sg13_hv_pmos w=2u l=1u ng=2

* return limit: when M4 carries less than about 0.6 times its quiescent current (G4 pushed up by a
* fast rise of PG), the shortfall pulls G4 down with a gain of 8
* MUS, 2 fingers of M4 (0.58 uA at tt), is mirrored 1:1 by MUD-MUM (4u/4u each) against MUR, a string
* of four 4u/1u, 1/16 of MP8 at its L (0.31 uA). At rest MUM wins and U sits near VSS; below the onset
* the difference flows into MUE and MUG pulls 8 times it from G4. With MUD, MUM and MUR single 1u/1u
* devices their mismatch put the onset anywhere from 0.42 to 0.96 times M4's current at rest (48 tt
* samples), at the top within reach of the push limit's band; at 16 times the area, 0.46 to 0.69 (tt),
* 0.48 to 0.78 (ss_cold). Without the limit G4 returned only through the diode and M4 stayed off for
* 20 to 46 us after a fast release; the small step that follows the 1 to 10 mA step's return rang by
* 233 % at ss_cold, and by under 3 % with it. A narrower band (onset at 0.8 times) let the two limits
* take turns after the calibration's release and left VOUT 0.2 V off.
XMUS T G4 VIN VIN sg13_hv_pmos w=2u l=1u ng=2
XMUD T T VSS VSS sg13_hv_nmos w=4u l=4u ng=1
XMUM U T VSS VSS sg13_hv_nmos w=4u l=4u ng=1
XMUR1 U IB_DFC MUR_1 VIN sg13_hv_pmos w=4u l=1u ng=1
XMUR2 MUR_1 IB_DFC MUR_2 VIN sg13_hv_pmos w=4u l=1u ng=1
XMUR3 MUR_2 IB_DFC MUR_3 VIN sg13_hv_pmos w=4u l=1u ng=1
XMUR4 MUR_3 IB_DFC VIN VIN sg13_hv_pmos w=4u l=1u ng=1
XMUE U U VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XMUG G4 U VSS VSS sg13_hv_nmos w=8u l=1u ng=8
.ends dfc
