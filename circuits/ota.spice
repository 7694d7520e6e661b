* RBP and RBN take the two bias references, an rppd from VDD and one to VSS, placed with each
* integrator. They carry IREF/2, so a stage run at a quarter of the current uses four times the
* length to keep the sinks and top sources at 0.12 V, and one drawn OTA serves both stages.
.subckt ota INP INN OUTP OUTN VOCM P1 P1B P2 P2B RST IREF RBP RBN VDD VSS
Xcore INP INN OUTP OUTN CMC VBN IREF RBP RBN VDD VSS ota_core
Xcmfb OUTP OUTN CMC VOCM VBN P1 P1B P2 P2B RST VDD VSS ota_cmfb
.ends ota

* Folded cascode, PMOS input, with gain-boosted cascodes. Currents below are for IREF = 20 uA and
* scale with it. Every PMOS source at VBP runs at 1 uA/um (L 0.3 um) and every NMOS sink at VBN at
* 1.2 uA/um (L 0.5 um), so both stay saturated at 0.12 V at ss_hot. Every cascode runs at its main
* cascode's density (L 0.13 um). Mirrors share a finger width of about 10 um, because the kit's
* models give a single wide finger far less current per um than the same width in narrow fingers.
.subckt ota_core INP INN OUTP OUTN CMC VBN IREF RBP RBN VDD VSS
Xbias IREF VBP VBPC VBNC VBN VRN VRP RBP RBN VDD VSS ota_bias
Xmain INP INN OUTP OUTN CMC VBN VBP GN1 GN2 GP1 GP2 FN FP TN TP VDD VSS ota_main
XBN1 FN VRN GN1 VBP VBN VBNC VDD VSS ota_boostn
XBN2 FP VRN GN2 VBP VBN VBNC VDD VSS ota_boostn
XBP1 TN VRP GP1 VBP VBN VBPC VDD VSS ota_boostp
XBP2 TP VRP GP2 VBP VBN VBPC VDD VSS ota_boostp
.ends ota_core

.subckt ota_bias IREF VBP VBPC VBNC VBN VRN VRP RBP RBN VDD VSS
XMR IREF IREF VSS VSS sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ IREF diode
XMB1 VBP IREF VSS VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 10 uA into VBP
XMB4 VBPC IREF VSS VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB5 RBP VBPC VBPC VDD sg13_lv_pmos w=8.4u l=0.13u as=2.86p ad=2.86p ps=17.48u pd=17.48u $ PMOS cascode density

* MB2 and MB3 are a wide-swing replica of a top source and its cascode, so VRP sits exactly where
* the boosters must hold the top sources' drains for them to copy MB2. MB7 and MB7C do the same
* for the sinks and VRN.
XMB2 VRP VBP VDD VDD sg13_lv_pmos w=10u l=0.3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMB3 VBP VBPC VRP VDD sg13_lv_pmos w=8.4u l=0.13u as=2.86p ad=2.86p ps=17.48u pd=17.48u
XMB8 VBNC VBP VDD VDD sg13_lv_pmos w=10u l=0.3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMB9 VBNC VBNC RBN VSS sg13_lv_nmos w=4.2u l=0.13u as=1.43p ad=1.43p ps=9.08u pd=9.08u $ NMOS cascode density
XMB6 VBN VBP VDD VDD sg13_lv_pmos w=10u l=0.3u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ about 13 uA at Vsd 0.8 V, as the tail runs high
XMB7C VBN VBNC VRN VSS sg13_lv_nmos w=8.4u l=0.13u as=2.86p ad=2.86p ps=17.48u pd=17.48u $ twice MB9, lifts VRN to about 0.16 to 0.18 V for less sink conductance
XMB7 VRN VBN VSS VSS sg13_lv_nmos w=10.7u l=0.5u as=3.64p ad=3.64p ps=22.08u pd=22.08u $ one sink finger

* DECOUPLING
* Bias lines carry the kick of every phase edge; the booster-driven cascode gates get none.
XCDN VBN VSS cap_cmim w=36.5u l=36.5u $ 2 pF
XCDRN VRN VSS cap_cmim w=36.5u l=36.5u
XCDP VDD VBP cap_cmim w=36.5u l=36.5u
XCDRP VDD VRP cap_cmim w=36.5u l=36.5u

* START POINT
* With both cascodes boosted the operating point found no path from the all-zero guess, so it starts
* from the intended bias. The nodeset only seeds the solver; the start-up itself is simulated apart.
.nodeset v(IREF)=0.45 v(VBP)={vdd-0.55} v(VBPC)={vdd-0.6} v(VBNC)=0.65 v(VBN)=0.4 v(VRN)=0.17 v(VRP)={vdd-0.12}
.ends ota_bias

.subckt ota_main INP INN OUTP OUTN CMC VBN VBP GN1 GN2 GP1 GP2 FN FP TN TP VDD VSS

* INPUT PAIR
XMT TAIL VBP VDD VDD sg13_lv_pmos w=380u l=0.3u ng=38 as=129p ad=129p ps=785.8u pd=785.8u $ 380 uA, 0.2 V Vsd left at ss_cold
XM1 FN INP TAIL TAIL sg13_lv_pmos w=40u l=0.15u ng=4 as=13.6p ad=13.6p ps=82.72u pd=82.72u $ Cin about 60 fF; a wider pair pushes the main crossover past the boosters'
XM2 FP INN TAIL TAIL sg13_lv_pmos w=40u l=0.15u ng=4 as=13.6p ad=13.6p ps=82.72u pd=82.72u

* FOLDING SINKS
* Each sink is 30 fingers, 5 on VBN and 25 on the common-mode loop. With half on each, the output
* common mode came back from a full-scale step with a time constant of about 3.5 ns at ss_cold; the
* larger CMC share raises the loop's current per volt of CMC more than its gate load costs in the
* sense divider.
XMSA1 FN VBN VSS VSS sg13_lv_nmos w=53.35u l=0.5u ng=5 as=18.14p ad=18.14p ps=110.1u pd=110.1u $ 63 uA at Vds 0.12 V
XMSB1 FN CMC VSS VSS sg13_lv_nmos w=266.75u l=0.5u ng=25 as=90.7p ad=90.7p ps=550.5u pd=550.5u $ 317 uA
XMSA2 FP VBN VSS VSS sg13_lv_nmos w=53.35u l=0.5u ng=5 as=18.14p ad=18.14p ps=110.1u pd=110.1u
XMSB2 FP CMC VSS VSS sg13_lv_nmos w=266.75u l=0.5u ng=25 as=90.7p ad=90.7p ps=550.5u pd=550.5u

* OUTPUT STACK
* Short cascodes keep the gate load of each booster small.
XMC1 OUTN GN1 FN VSS sg13_lv_nmos w=80u l=0.13u ng=8 as=27.2p ad=27.2p ps=165.4u pd=165.4u $ 190 uA
XMC2 OUTP GN2 FP VSS sg13_lv_nmos w=80u l=0.13u ng=8 as=27.2p ad=27.2p ps=165.4u pd=165.4u
XMPC1 OUTN GP1 TN VDD sg13_lv_pmos w=160u l=0.13u ng=16 as=54.4p ad=54.4p ps=330.9u pd=330.9u
XMPC2 OUTP GP2 TP VDD sg13_lv_pmos w=160u l=0.13u ng=16 as=54.4p ad=54.4p ps=330.9u pd=330.9u
XMP1 TN VBP VDD VDD sg13_lv_pmos w=190u l=0.3u ng=19 as=64.6p ad=64.6p ps=392.9u pd=392.9u $ 190 uA
XMP2 TP VBP VDD VDD sg13_lv_pmos w=190u l=0.3u ng=19 as=64.6p ad=64.6p ps=392.9u pd=392.9u

.nodeset v(OUTP)={vdd/2} v(OUTN)={vdd/2} v(CMC)=0.4 v(FN)=0.12 v(FP)=0.12 v(TN)={vdd-0.12} v(TP)={vdd-0.12}
.nodeset v(TAIL)={vdd-0.45} v(GN1)=0.6 v(GN2)=0.6 v(GP1)={vdd-0.6} v(GP2)={vdd-0.6}
.ends ota_main

* Booster for an NMOS cascode, 25 uA. The folding node sits near 0.12 V, so the pair is PMOS and is
* folded up to the cascode gate. Its input noise reaches the folding node and is turned into output
* current by the sinks' conductance; at 35 uA it was quieter but its loop kept only 40 to 53 degrees.
.subckt ota_boostn IN REF OUT VBP VBN VBNC VDD VSS
XMT TAIL VBP VDD VDD sg13_lv_pmos w=10u l=0.3u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 10 uA
XM1 F1 IN TAIL TAIL sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ weak inversion
XM2 F2 REF TAIL TAIL sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMS1 F1 VBN VSS VSS sg13_lv_nmos w=10.4u l=0.5u as=3.54p ad=3.54p ps=21.48u pd=21.48u $ 12.5 uA
XMS2 F2 VBN VSS VSS sg13_lv_nmos w=10.4u l=0.5u as=3.54p ad=3.54p ps=21.48u pd=21.48u
XMC1 OUT VBNC F1 VSS sg13_lv_nmos w=3.1u l=0.13u as=1.05p ad=1.05p ps=6.88u pd=6.88u $ 7.5 uA
XMC2 D2 VBNC F2 VSS sg13_lv_nmos w=3.1u l=0.13u as=1.05p ad=1.05p ps=6.88u pd=6.88u
XML1 OUT D2 VDD VDD sg13_lv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XML2 D2 D2 VDD VDD sg13_lv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
.ends ota_boostn

* Booster for a PMOS cascode, the mirror image: NMOS pair near VDD - 0.12 V folded down. It drives
* the larger PMOS cascode gate, so it runs at the same 35 uA to keep its crossover above the main loop's.
.subckt ota_boostp IN REF OUT VBP VBN VBPC VDD VSS
XMT TAIL VBN VSS VSS sg13_lv_nmos w=16.6u l=0.5u ng=2 as=5.64p ad=5.64p ps=34.56u pd=34.56u $ 20 uA
XM1 F1 IN TAIL VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ weak inversion
XM2 F2 REF TAIL VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMS1 F1 VBP VDD VDD sg13_lv_pmos w=17.5u l=0.3u ng=2 as=5.95p ad=5.95p ps=36.36u pd=36.36u $ 17.5 uA
XMS2 F2 VBP VDD VDD sg13_lv_pmos w=17.5u l=0.3u ng=2 as=5.95p ad=5.95p ps=36.36u pd=36.36u
XMC1 OUT VBPC F1 VDD sg13_lv_pmos w=6.3u l=0.13u as=2.14p ad=2.14p ps=13.28u pd=13.28u $ 7.5 uA
XMC2 D2 VBPC F2 VDD sg13_lv_pmos w=6.3u l=0.13u as=2.14p ad=2.14p ps=13.28u pd=13.28u
XML1 OUT D2 VSS VSS sg13_lv_nmos w=1.6u l=0.5u as=0.544p ad=0.544p ps=3.88u pd=3.88u
XML2 D2 D2 VSS VSS sg13_lv_nmos w=1.6u l=0.5u as=0.544p ad=0.544p ps=3.88u pd=3.88u
.ends ota_boostp

* Switched-capacitor CMFB. Cr stores VOCM - VBN in P1 and is placed across Cc in P2.
.subckt ota_cmfb OUTP OUTN CMC VOCM VBN P1 P1B P2 P2B RST VDD VSS

* SENSE
XCCP OUTP CMC cap_cmim w=11.5u l=11.5u $ 0.2 pF; larger sense capacitors load the outputs
XCCN OUTN CMC cap_cmim w=11.5u l=11.5u

* PRESET
* CMC floats at power-up, so it is set to its balance point during reset.
XMpre CMC RST VBN VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* REFRESH, POSITIVE SIDE
XCRP RAP RFP cap_cmim w=8.1u l=8.1u $ 0.1 pF, a quarter of the CM error per clock
XMRA1P RAP P1 VOCM VSS sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ L 0.5 um TG passes mid-rail at ss_cold
XMRA2P RAP P1B VOCM VDD sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRB1P RFP P1 VBN VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ near 0.4 V, NMOS alone
* The switches to the outputs are four times the VOCM side's. After a full-scale step at ss_cold one
* output sits near 0.8 V, where only the PMOS conducts, and with 1 um the two sides charged Cr at
* different rates, which left a differential tail in the integrator output.
XMRA3P RAP P2 OUTP VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMRA4P RAP P2B OUTP VDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMRB2P RFP P2 CMC VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* REFRESH, NEGATIVE SIDE
XCRN RAN RFN cap_cmim w=8.1u l=8.1u
XMRA1N RAN P1 VOCM VSS sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRA2N RAN P1B VOCM VDD sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRB1N RFN P1 VBN VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRA3N RAN P2 OUTN VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMRA4N RAN P2B OUTN VDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMRB2N RFN P2 CMC VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends ota_cmfb
