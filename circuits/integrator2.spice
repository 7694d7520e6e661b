.subckt integrator2 INP INN VREFP VREFN OUTP OUTN P1 P1B P1D P1DB P2 P2B P2D P2DB EVEN V VB RST VCMI VOCM IREF VDD VSS

* OTA
* Side P feeds the OTA's inverting input, so OUTP integrates INP.
Xota XN XP OUTP OUTN VOCM P1 P1B P2 P2B RST IREF RBP RBN VDD VSS ota
XRBP VDD RBP VSS rppd w=0.5u l=108u $ 0.12 V top-source Vsd at IREF/2 of 5 uA
XRBN RBN VSS VSS rppd w=0.5u l=108u $ 0.12 V sink Vds

* SWITCH CONTROL
* EVEN changes in P1, while every ping-pong switch is open.
Xiev EVEN ODD VDD VSS integrator2_inv
Xirb RST RSTB VDD VSS integrator2_inv
Xna1 P2 EVEN AB VDD VSS integrator2_nand
Xia1 AB A VDD VSS integrator2_inv $ A samples, B integrates
Xna2 P2D EVEN ADB VDD VSS integrator2_nand
Xia2 ADB AD VDD VSS integrator2_inv
Xnb1 P2 ODD BB VDD VSS integrator2_nand
Xib1 BB B VDD VSS integrator2_inv $ B samples, A integrates
Xnb2 P2D ODD BDB VDD VSS integrator2_nand
Xib2 BDB BD VDD VSS integrator2_inv
Xnd1 P2D V DPHB VDD VSS integrator2_nand
Xnd2 P2D VB DPLB VDD VSS integrator2_nand
Xid2 DPLB DPL VDD VSS integrator2_inv
Xnd3 P2D VB DNHB VDD VSS integrator2_nand
Xnd4 P2D V DNLB VDD VSS integrator2_nand
Xid4 DNLB DNL VDD VSS integrator2_inv

* PING-PONG CAPACITOR A
XCap TAP BAP cap_cmim w=11.5u l=11.5u $ 0.2 pF, gain 0.5
XCan TAN BAN cap_cmim w=11.5u l=11.5u
XMtas TAP A VCMI VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ sampling, top plate opens first
XMtan TAN A VCMI VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbasn BAP AD INP VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ x1 is mid-rail, L 0.5 um TG
XMbasp BAP ADB INP VDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMbann BAN AD INN VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMbanp BAN ADB INN VDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMtai TAP B XP VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ integrating, onto the virtual ground
XMtain TAN B XN VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Shorting the two bottom plates moves only the differential charge
XMbain BAP BD BAN VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMbaip BAP BDB BAN VDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* PING-PONG CAPACITOR B
XCbp TBP BBP cap_cmim w=11.5u l=11.5u
XCbn TBN BBN cap_cmim w=11.5u l=11.5u
XMtbs TBP B VCMI VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMtbn TBN B VCMI VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbbsn BBP BD INP VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMbbsp BBP BDB INP VDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMbbnn BBN BD INN VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMbbnp BBN BDB INN VDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMtbi TBP A XP VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMtbin TBN A XN VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMbbin BBP AD BBN VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMbbip BBP ADB BBN VDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* REFERENCE CAPACITOR
* Bottom plates are shorted in P1, then go to VREFP or VREFN by v in P2.
XCrp TRP BRP cap_cmim w=8.1u l=8.1u $ 0.1 pF, gain 0.25
XCrn TRN BRN cap_cmim w=8.1u l=8.1u
XMtrs TRP P1 VCMI VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMtrsn TRN P1 VCMI VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMtri TRP P2 XP VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMtrin TRN P2 XN VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbrn BRP P1D BRN VSS sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbrp BRP P1DB BRN VDD sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMdph BRP DPHB VREFP VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMdpl BRP DPL VREFN VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdnh BRN DNHB VREFP VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMdnl BRN DNL VREFN VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* INTEGRATING CAPACITORS
XCfp1 XP OUTP cap_cmim w=11.5u l=11.5u $ 0.4 pF in two units
XCfp2 XP OUTP cap_cmim w=11.5u l=11.5u
XCfn1 XN OUTN cap_cmim w=11.5u l=11.5u
XCfn2 XN OUTN cap_cmim w=11.5u l=11.5u

* RESET
* Reset clears the differential charge on Cf2 and puts the OTA inputs at VCMI.
XMrxp XP RST VCMI VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrxn XN RST VCMI VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMron OUTP RST OUTN VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMrop OUTP RSTB OUTN VDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* WIRE LOADS
XCwop OUTP VSS cap_cmim w=3.7u l=3.7u $ 20 fF, route to the comparator
XCwon OUTN VSS cap_cmim w=3.7u l=3.7u
.ends integrator2

.subckt integrator2_inv A Y VDD VSS
XMn Y A VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMp Y A VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends integrator2_inv

.subckt integrator2_nand A B Y VDD VSS
XMna Y A MID VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMnb MID B VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMpa Y A VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMpb Y B VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends integrator2_nand
