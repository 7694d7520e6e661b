.subckt integrator1 INP INN VREFP VREFN OUTP OUTN P1 P1B P1D P1DB P2 P2B P2D P2DB V VB CAL RST VCMI VOCM IREF VDD VSS

* OTA
* Side P (Cs on INP) feeds the OTA's inverting input, so OUTP integrates INP - VDAC.
Xota XN XP OUTP OUTN VOCM P1 P1B P2 P2B RST IREF RBP RBN VDD VSS ota
XRBP VDD RBP VSS rppd w=0.5u l=27u $ 0.12 V top-source Vsd at IREF/2
XRBN RBN VSS VSS rppd w=0.5u l=27u $ 0.12 V sink Vds

* SWITCH CONTROL
Xicb CAL CALB VDD VSS integrator1_inv
Xirb RST RSTB VDD VSS integrator1_inv
Xns1 P1D CALB SAMPB VDD VSS integrator1_nand
Xis1 SAMPB SAMP VDD VSS integrator1_inv
Xns2 P1D CAL SHORTB VDD VSS integrator1_nand
Xis2 SHORTB SHORT VDD VSS integrator1_inv
Xnd1 P2D V DPHB VDD VSS integrator1_nand $ P side to VREFP
Xnd2 P2D VB DPLB VDD VSS integrator1_nand
Xid2 DPLB DPL VDD VSS integrator1_inv $ P side to VREFN
Xnd3 P2D VB DNHB VDD VSS integrator1_nand $ N side to VREFP
Xnd4 P2D V DNLB VDD VSS integrator1_nand
Xid4 DNLB DNL VDD VSS integrator1_inv $ N side to VREFN

* INPUT SAMPLING
Xbsp INP BP SAMP SAMPB VDD VSS bootswitch
Xbsn INN BN SAMP SAMPB VDD VSS bootswitch
* CAL shorts the bottom plates in place of sampling, so both sit at the DAC midpoint
XMcln BP SHORT BN VSS sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=2.72p ps=17.4u pd=17.4u $ L 0.5 um TG, mid-rail at ss_cold
XMclp BP SHORTB BN VDD sg13_lv_pmos w=16u l=0.5u ng=2 as=5.44p ad=5.44p ps=33.4u pd=33.4u

* REFERENCE DAC
XMdph BP DPHB VREFP VDD sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=5.44p ps=33.4u pd=33.4u $ 0.15 ns with Cs
XMdpl BP DPL VREFN VSS sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMdnh BN DNHB VREFP VDD sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=5.44p ps=33.4u pd=33.4u
XMdnl BN DNL VREFN VSS sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.7u pd=16.7u

* SAMPLING CAPACITORS, 5 UNITS
XCsp1 SP BP cap_cmim w=11.5u l=11.5u
XCsp2 SP BP cap_cmim w=11.5u l=11.5u
XCsp3 SP BP cap_cmim w=11.5u l=11.5u
XCsp4 SP BP cap_cmim w=11.5u l=11.5u
XCsp5 SP BP cap_cmim w=11.5u l=11.5u
XCsn1 SN BN cap_cmim w=11.5u l=11.5u
XCsn2 SN BN cap_cmim w=11.5u l=11.5u
XCsn3 SN BN cap_cmim w=11.5u l=11.5u
XCsn4 SN BN cap_cmim w=11.5u l=11.5u
XCsn5 SN BN cap_cmim w=11.5u l=11.5u

* SUMMING NODE
XMshp SP P1 VCMI VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ opens first, at VCMI level
XMshn SN P1 VCMI VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* Cf floats on its S side in P1; the switch sits in the integrate loop, so it is wide
XMflp SP P2 FP VSS sg13_lv_nmos w=24u l=0.13u ng=4 as=8.16p ad=8.16p ps=50.7u pd=50.7u $ about 60 ohm, pole far above crossover
XMfln SN P2 FN VSS sg13_lv_nmos w=24u l=0.13u ng=4 as=8.16p ad=8.16p ps=50.7u pd=50.7u

* INTEGRATING CAPACITORS, 25 UNITS
XCfp1 FP OUTP cap_cmim w=11.5u l=11.5u
XCfp2 FP OUTP cap_cmim w=11.5u l=11.5u
XCfp3 FP OUTP cap_cmim w=11.5u l=11.5u
XCfp4 FP OUTP cap_cmim w=11.5u l=11.5u
XCfp5 FP OUTP cap_cmim w=11.5u l=11.5u
XCfp6 FP OUTP cap_cmim w=11.5u l=11.5u
XCfp7 FP OUTP cap_cmim w=11.5u l=11.5u
XCfp8 FP OUTP cap_cmim w=11.5u l=11.5u
XCfp9 FP OUTP cap_cmim w=11.5u l=11.5u
XCfp10 FP OUTP cap_cmim w=11.5u l=11.5u
XCfp11 FP OUTP cap_cmim w=11.5u l=11.5u
XCfp12 FP OUTP cap_cmim w=11.5u l=11.5u
XCfp13 FP OUTP cap_cmim w=11.5u l=11.5u
XCfp14 FP OUTP cap_cmim w=11.5u l=11.5u
XCfp15 FP OUTP cap_cmim w=11.5u l=11.5u
XCfp16 FP OUTP cap_cmim w=11.5u l=11.5u
XCfp17 FP OUTP cap_cmim w=11.5u l=11.5u
XCfp18 FP OUTP cap_cmim w=11.5u l=11.5u
XCfp19 FP OUTP cap_cmim w=11.5u l=11.5u
XCfp20 FP OUTP cap_cmim w=11.5u l=11.5u
XCfp21 FP OUTP cap_cmim w=11.5u l=11.5u
XCfp22 FP OUTP cap_cmim w=11.5u l=11.5u
XCfp23 FP OUTP cap_cmim w=11.5u l=11.5u
XCfp24 FP OUTP cap_cmim w=11.5u l=11.5u
XCfp25 FP OUTP cap_cmim w=11.5u l=11.5u
XCfn1 FN OUTN cap_cmim w=11.5u l=11.5u
XCfn2 FN OUTN cap_cmim w=11.5u l=11.5u
XCfn3 FN OUTN cap_cmim w=11.5u l=11.5u
XCfn4 FN OUTN cap_cmim w=11.5u l=11.5u
XCfn5 FN OUTN cap_cmim w=11.5u l=11.5u
XCfn6 FN OUTN cap_cmim w=11.5u l=11.5u
XCfn7 FN OUTN cap_cmim w=11.5u l=11.5u
XCfn8 FN OUTN cap_cmim w=11.5u l=11.5u
XCfn9 FN OUTN cap_cmim w=11.5u l=11.5u
XCfn10 FN OUTN cap_cmim w=11.5u l=11.5u
XCfn11 FN OUTN cap_cmim w=11.5u l=11.5u
XCfn12 FN OUTN cap_cmim w=11.5u l=11.5u
XCfn13 FN OUTN cap_cmim w=11.5u l=11.5u
XCfn14 FN OUTN cap_cmim w=11.5u l=11.5u
XCfn15 FN OUTN cap_cmim w=11.5u l=11.5u
XCfn16 FN OUTN cap_cmim w=11.5u l=11.5u
XCfn17 FN OUTN cap_cmim w=11.5u l=11.5u
XCfn18 FN OUTN cap_cmim w=11.5u l=11.5u
XCfn19 FN OUTN cap_cmim w=11.5u l=11.5u
XCfn20 FN OUTN cap_cmim w=11.5u l=11.5u
XCfn21 FN OUTN cap_cmim w=11.5u l=11.5u
XCfn22 FN OUTN cap_cmim w=11.5u l=11.5u
XCfn23 FN OUTN cap_cmim w=11.5u l=11.5u
XCfn24 FN OUTN cap_cmim w=11.5u l=11.5u
XCfn25 FN OUTN cap_cmim w=11.5u l=11.5u

* OFFSET STORAGE, 6 UNITS
XCop1 XP SP cap_cmim w=11.5u l=11.5u
XCop2 XP SP cap_cmim w=11.5u l=11.5u
XCop3 XP SP cap_cmim w=11.5u l=11.5u
XCop4 XP SP cap_cmim w=11.5u l=11.5u
XCop5 XP SP cap_cmim w=11.5u l=11.5u
XCop6 XP SP cap_cmim w=11.5u l=11.5u
XCon1 XN SN cap_cmim w=11.5u l=11.5u
XCon2 XN SN cap_cmim w=11.5u l=11.5u
XCon3 XN SN cap_cmim w=11.5u l=11.5u
XCon4 XN SN cap_cmim w=11.5u l=11.5u
XCon5 XN SN cap_cmim w=11.5u l=11.5u
XCon6 XN SN cap_cmim w=11.5u l=11.5u

* LEVEL SHIFT, 6 UNITS
* Cls closes the OTA around itself in P1 and holds VOCM - VCMI, so X sits at VCMI plus the offset.
XClp1 KP LP cap_cmim w=11.5u l=11.5u
XClp2 KP LP cap_cmim w=11.5u l=11.5u
XClp3 KP LP cap_cmim w=11.5u l=11.5u
XClp4 KP LP cap_cmim w=11.5u l=11.5u
XClp5 KP LP cap_cmim w=11.5u l=11.5u
XClp6 KP LP cap_cmim w=11.5u l=11.5u
XCln1 KN LN cap_cmim w=11.5u l=11.5u
XCln2 KN LN cap_cmim w=11.5u l=11.5u
XCln3 KN LN cap_cmim w=11.5u l=11.5u
XCln4 KN LN cap_cmim w=11.5u l=11.5u
XCln5 KN LN cap_cmim w=11.5u l=11.5u
XCln6 KN LN cap_cmim w=11.5u l=11.5u
XMkxp KP P1 XP VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ at VCMI level
XMkxn KN P1 XN VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMlon LP P1 OUTP VSS sg13_lv_nmos w=16u l=0.5u ng=2 as=5.44p ad=5.44p ps=33.4u pd=33.4u $ in the P1 loop, mid-rail at ss_cold
XMlop LP P1B OUTP VDD sg13_lv_pmos w=32u l=0.5u ng=4 as=10.9p ad=10.9p ps=66.7u pd=66.7u
XMlnn LN P1 OUTN VSS sg13_lv_nmos w=16u l=0.5u ng=2 as=5.44p ad=5.44p ps=33.4u pd=33.4u
XMlnp LN P1B OUTN VDD sg13_lv_pmos w=32u l=0.5u ng=4 as=10.9p ad=10.9p ps=66.7u pd=66.7u
XMkcp KP P2 VCMI VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ precharge, a full phase to settle
XMkcn KN P2 VCMI VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMlcpn LP P2 VOCM VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMlcpp LP P2B VOCM VDD sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMlcnn LN P2 VOCM VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMlcnp LN P2B VOCM VDD sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.7u pd=16.7u

* RESET
* Reset clears the differential charge on Cf and puts its S side at VCMI. X is pinned too, because
* X floats in P2 and the OTA would otherwise run open loop into the output short.
XMrxp XP RST VCMI VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrxn XN RST VCMI VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrfp FP RST VCMI VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMrfn FN RST VCMI VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMron OUTP RST OUTN VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMrop OUTP RSTB OUTN VDD sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.7u pd=16.7u
.ends integrator1

.subckt integrator1_inv A Y VDD VSS
XMn Y A VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMp Y A VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends integrator1_inv

.subckt integrator1_nand A B Y VDD VSS
XMna Y A MID VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives the 16 um DAC PMOS
XMnb MID B VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMpa Y A VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMpb Y B VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends integrator1_nand
