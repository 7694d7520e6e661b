.subckt biasgen_mux A B S SB Y VDD VSS
XM1 Y SB A VSS sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ L = 0.5u keeps the gate on at mid-rail, ss cold
XM2 Y S A VDD sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice the NMOS width for a balanced on-resistance
XM3 Y S B VSS sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XM1
XM4 Y SB B VDD sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XM2
.ends biasgen_mux

.subckt biasgen TRIM3 TRIM2 TRIM1 TRIM0 VCMI VOCM IB1 IB2 VDD VSS

* BETA-MULTIPLIER CORE
XM1 vbn vbn VSS VSS sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ unit NMOS, long for low offset
XM2 vbp vbn degen VSS sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ one of four units, K = 4
XM3 vbp vbn degen VSS sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ one of four units, K = 4
XM4 vbp vbn degen VSS sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ one of four units, K = 4
XM5 vbp vbn degen VSS sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ one of four units, K = 4
XR1 degen VSS VSS rppd w=1u l=60u $ sets the core unit, 5 uA at tt
XM6 vbn vbp VDD VDD sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ unit PMOS, 5 uA
XM7 vbp vbp VDD VDD sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ unit PMOS diode

* START-UP
XM8 kick VSS VDD VDD sg13_lv_pmos w=0.3u l=40u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak pull-up, a few hundred nA
XM9 kick vbn VSS VSS sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ unit copy of the core, overpowers the pull-up once running
XM10 vbp kick vbn VSS sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ injects current while the core is off

* CASCODE BIAS
XM11 vbpc vbn VSS VSS sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ unit sink, 5 uA
XM12 vbpc vbpc VDD VDD sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ an eighth of the unit W/L, leaves 0.2 V or more on the mirrors

* OUTPUT REFERENCE
* The core current alone moves by -40% to +60% over the corners. Adding Vgs/R of XM14, which falls with
* temperature and tracks the NMOS corner, holds the outputs within about 10%.
XM13 ctat_gate vbp VDD VDD sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ unit PMOS biases the Vgs reference
XM14 ctat_gate ctat_ref VSS VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ its Vgs falls with temperature and tracks the process
XM15 vbs ctat_gate ctat_ref VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ follower, puts that Vgs across XR2
XR2 ctat_ref VSS VSS rppd w=0.5u l=125u $ CTAT share, about 4.5 uA at tt
XM16 vbs vbn VSS VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ PTAT share, an eighth of a unit
XM17 vbs vbs VDD VDD sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ sums both shares, reference for the outputs

* CURRENT OUTPUTS
* Mirrors and cascodes are repeated 8u units, because the kit models one 32u finger far below four 8u ones.
XM18 ib1_tail vbs VDD VDD sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ one of four units, 20 uA
XM19 ib1_tail vbs VDD VDD sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ one of four units, 20 uA
XM20 ib1_tail vbs VDD VDD sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ one of four units, 20 uA
XM21 ib1_tail vbs VDD VDD sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ one of four units, 20 uA
XM22 IB1 vbpc ib1_tail VDD sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ cascode, one of two
XM23 IB1 vbpc ib1_tail VDD sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ cascode, one of two
XM24 ib2_tail vbs VDD VDD sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ one unit, 5 uA for stage two
XM26 IB2 vbpc ib2_tail VDD sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ cascode

* TRIM INVERTERS
XM27 trim0_b TRIM0 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static, minimum size
XM28 trim0_b TRIM0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static, minimum size
XM29 trim1_b TRIM1 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static, minimum size
XM30 trim1_b TRIM1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static, minimum size
XM31 trim2_b TRIM2 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static, minimum size
XM32 trim2_b TRIM2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static, minimum size
XM33 trim3_b TRIM3 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static, minimum size
XM34 trim3_b TRIM3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static, minimum size

* LADDER
* Every segment is the same unit, so contact resistance and corner shifts cancel in the ratios.
XRL1 tap01 VSS VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD
XRL2 tap02 tap01 VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD
XRL3 tap03 tap02 VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD
XRL4 tap04 tap03 VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD
XRL5 tap05 tap04 VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD
XRL6 tap06 tap05 VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD
XRL7 tap07 tap06 VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD
XRL8 tap08 tap07 VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD
XRL9 tap09 tap08 VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD
XRL10 tap10 tap09 VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD
XRL11 tap11 tap10 VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD
XRL12 tap12 tap11 VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD
XRL13 tap13 tap12 VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD
XRL14 tap14 tap13 VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD
XRL15 tap15 tap14 VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD
XRL16 tap16 tap15 VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD
XRL17 tap17 tap16 VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD
XRL18 tap18 tap17 VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD
XRL19 tap19 tap18 VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD
XRL20 tap20 tap19 VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD
XRL21 tap21 tap20 VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD
XRL22 tap22 tap21 VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD
XRL23 tap23 tap22 VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD
XRL24 tap24 tap23 VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD
XRL25 vcmi_ref tap24 VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD
XRL26 tap26 vcmi_ref VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD
XRL27 tap27 tap26 VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD
XRL28 tap28 tap27 VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD
XRL29 tap29 tap28 VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD
XRL30 tap30 tap29 VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD
XRL31 tap31 tap30 VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD
XRL32 tap32 tap31 VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD
XRL33 tap33 tap32 VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD
XRL34 tap34 tap33 VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD
XRL35 tap35 tap34 VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD
XRL36 tap36 tap35 VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD
XRL37 tap37 tap36 VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD
XRL38 tap38 tap37 VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD
XRL39 tap39 tap38 VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD
XRL40 tap40 tap39 VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD
XRL41 tap41 tap40 VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD
XRL42 tap42 tap41 VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD
XRL43 tap43 tap42 VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD
XRL44 tap44 tap43 VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD
XRL45 tap45 tap44 VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD
XRL46 tap46 tap45 VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD
XRL47 tap47 tap46 VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD
XRL48 tap48 tap47 VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD
XRL49 tap49 tap48 VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD
XRL50 tap50 tap49 VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD
XRL51 tap51 tap50 VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD
XRL52 tap52 tap51 VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD
XRL53 tap53 tap52 VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD
XRL54 tap54 tap53 VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD
XRL55 tap55 tap54 VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD
XRL56 tap56 tap55 VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD
XRL57 tap57 tap56 VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD
XRL58 tap58 tap57 VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD
XRL59 tap59 tap58 VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD
XRL60 tap60 tap59 VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD
XRL61 tap61 tap60 VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD
XRL62 tap62 tap61 VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD
XRL63 tap63 tap62 VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD
XRL64 tap64 tap63 VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD
XRL65 tap65 tap64 VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD
XRL66 tap66 tap65 VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD
XRL67 tap67 tap66 VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD
XRL68 tap68 tap67 VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD
XRL69 tap69 tap68 VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD
XRL70 tap70 tap69 VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD
XRL71 tap71 tap70 VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD
XRL72 tap72 tap71 VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD
XRL73 tap73 tap72 VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD
XRL74 tap74 tap73 VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD
XRL75 tap75 tap74 VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD
XRL76 tap76 tap75 VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD
XRL77 tap77 tap76 VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD
XRL78 tap78 tap77 VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD
XRL79 tap79 tap78 VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD
XRL80 tap80 tap79 VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD
XRL81 tap81 tap80 VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD
XRL82 tap82 tap81 VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD
XRL83 tap83 tap82 VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD
XRL84 tap84 tap83 VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD
XRL85 tap85 tap84 VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD
XRL86 tap86 tap85 VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD
XRL87 tap87 tap86 VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD
XRL88 tap88 tap87 VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD
XRL89 tap89 tap88 VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD
XRL90 tap90 tap89 VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD
XRL91 tap91 tap90 VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD
XRL92 tap92 tap91 VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD
XRL93 tap93 tap92 VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD
XRL94 tap94 tap93 VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD
XRL95 tap95 tap94 VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD
XRL96 tap96 tap95 VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD
XRL97 tap97 tap96 VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD
XRL98 tap98 tap97 VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD
XRL99 tap99 tap98 VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD
XRL100 VDD tap99 VSS rhigh w=2u l=0.6u $ unit step, 1% of VDD

* VOCM SELECT TREE
Xmux0_0 tap42 tap43 TRIM0 trim0_b stage1_0 VDD VSS biasgen_mux $ 2:1 on TRIM0
Xmux0_1 tap44 tap45 TRIM0 trim0_b stage1_1 VDD VSS biasgen_mux $ 2:1 on TRIM0
Xmux0_2 tap46 tap47 TRIM0 trim0_b stage1_2 VDD VSS biasgen_mux $ 2:1 on TRIM0
Xmux0_3 tap48 tap49 TRIM0 trim0_b stage1_3 VDD VSS biasgen_mux $ 2:1 on TRIM0
Xmux0_4 tap50 tap51 TRIM0 trim0_b stage1_4 VDD VSS biasgen_mux $ 2:1 on TRIM0
Xmux0_5 tap52 tap53 TRIM0 trim0_b stage1_5 VDD VSS biasgen_mux $ 2:1 on TRIM0
Xmux0_6 tap54 tap55 TRIM0 trim0_b stage1_6 VDD VSS biasgen_mux $ 2:1 on TRIM0
Xmux0_7 tap56 tap57 TRIM0 trim0_b stage1_7 VDD VSS biasgen_mux $ 2:1 on TRIM0
Xmux1_0 stage1_0 stage1_1 TRIM1 trim1_b stage2_0 VDD VSS biasgen_mux $ 2:1 on TRIM1
Xmux1_1 stage1_2 stage1_3 TRIM1 trim1_b stage2_1 VDD VSS biasgen_mux $ 2:1 on TRIM1
Xmux1_2 stage1_4 stage1_5 TRIM1 trim1_b stage2_2 VDD VSS biasgen_mux $ 2:1 on TRIM1
Xmux1_3 stage1_6 stage1_7 TRIM1 trim1_b stage2_3 VDD VSS biasgen_mux $ 2:1 on TRIM1
Xmux2_0 stage2_0 stage2_1 TRIM2 trim2_b stage3_0 VDD VSS biasgen_mux $ 2:1 on TRIM2
Xmux2_1 stage2_2 stage2_3 TRIM2 trim2_b stage3_1 VDD VSS biasgen_mux $ 2:1 on TRIM2
Xmux3_0 stage3_0 stage3_1 TRIM3 trim3_b vocm_ref VDD VSS biasgen_mux $ 2:1 on TRIM3

* VOCM AND VCMI BUFFERS
* The ladder tap behind the select tree is tens of kilohms. Unbuffered, the 1 pF level-shift
* capacitors of stage one pulled VOCM along with the OTA output common mode.
XMV1 vocm_tail vbn VSS VSS sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ tail, one of four units, 20 uA
XMV2 vocm_tail vbn VSS VSS sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMV3 vocm_tail vbn VSS VSS sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMV4 vocm_tail vbn VSS VSS sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMV5 vocm_mirror vocm_ref vocm_tail VSS sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.7u pd=16.7u $ NMOS pair, VOCM is above mid-rail
XMV6 VOCM VOCM vocm_tail VSS sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMV7 vocm_mirror vocm_mirror VDD VDD sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMV8 VOCM vocm_mirror VDD VDD sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMC1 vcmi_tail vbp VDD VDD sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ tail, one of four units, 20 uA
XMC2 vcmi_tail vbp VDD VDD sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMC3 vcmi_tail vbp VDD VDD sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMC4 vcmi_tail vbp VDD VDD sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMC5 vcmi_mirror vcmi_ref vcmi_tail vcmi_tail sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=5.44p ps=33.4u pd=33.4u $ PMOS pair for the 0.3 V input
XMC6 VCMI VCMI vcmi_tail vcmi_tail sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=5.44p ps=33.4u pd=33.4u
XMC7 vcmi_mirror vcmi_mirror VSS VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMC8 VCMI vcmi_mirror VSS VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* DECOUPLING
XC1 VCMI VSS cap_cmim w=39u l=39u $ 2.3 pF, holds the buffer output between clock edges
XC2 VOCM VSS cap_cmim w=39u l=39u $ 2.3 pF, holds the buffer output between clock edges
.ends biasgen
