.subckt ota INP INN OUTP OUTN VOCM P1 P1B P2 P2B RST IREF VDD VSS
Xcore INP INN OUTP OUTN CMC VBN IREF VDD VSS ota_core
Xcmfb OUTP OUTN CMC VOCM VBN P1 P1B P2 P2B RST VDD VSS ota_cmfb
.ends ota

* Folded cascode, PMOS input. Currents below are for IREF = 20 uA and scale with it.
.subckt ota_core INP INN OUTP OUTN CMC VBN IREF VDD VSS

* BIAS
XMR IREF IREF VSS VSS sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ IREF diode
XMB1 VBP IREF VSS VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ half of IREF into VBP
XMB2 BPT VBP VDD VDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ density of tail and top sources
XMB3 VBP VBPC BPT VDD sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.7u pd=16.7u $ holds MB2 at the Vsd of the top sources
XMB4 VBPC IREF VSS VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRBP VDD BPA VSS rppd w=0.5u l=39u $ about 200 mV at 10 uA, the top source Vsd
XMB5 BPA VBPC VBPC VDD sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.7u pd=16.7u $ density of the PMOS cascode
XMB6 VBN VBP VDD VDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB7 VBN VBN VSS VSS sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ fixed half a little under the sink share
XMB8 VBNC VBP VDD VDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB9 VBNC VBNC BNA VSS sg13_lv_nmos w=2.67u l=1u as=0.91p ad=0.91p ps=6.02u pd=6.02u $ density of the NMOS cascode
XRBN BNA VSS VSS rppd w=0.5u l=29u $ 0.15 V sink Vds, tracks Vdsat with the constant-gm current

* INPUT PAIR
XMT TAIL VBP VDD VDD sg13_lv_pmos w=120u l=0.5u ng=12 as=40.8p ad=40.8p ps=248.2u pd=248.2u $ 300 uA, Vsd 0.2 V left at ss_cold
XM1 FN INP TAIL TAIL sg13_lv_pmos w=60u l=0.5u ng=6 as=20.4p ad=20.4p ps=124.1u pd=124.1u $ weak inversion for gm, well at source for headroom
XM2 FP INN TAIL TAIL sg13_lv_pmos w=60u l=0.5u ng=6 as=20.4p ad=20.4p ps=124.1u pd=124.1u

* FOLDING SINKS
* Half of each sink is set by VBN and half by the common-mode loop, which keeps the CM loop gain moderate.
XMSA1 FN VBN VSS VSS sg13_lv_nmos w=48u l=1u ng=8 as=16.3p ad=16.3p ps=101.4u pd=101.4u $ 150 uA at Vds 0.15 V
XMSB1 FN CMC VSS VSS sg13_lv_nmos w=48u l=1u ng=8 as=16.3p ad=16.3p ps=101.4u pd=101.4u
XMSA2 FP VBN VSS VSS sg13_lv_nmos w=48u l=1u ng=8 as=16.3p ad=16.3p ps=101.4u pd=101.4u
XMSB2 FP CMC VSS VSS sg13_lv_nmos w=48u l=1u ng=8 as=16.3p ad=16.3p ps=101.4u pd=101.4u

* OUTPUT STACK
XMC1 OUTN VBNC FN VSS sg13_lv_nmos w=40u l=1u ng=4 as=13.6p ad=13.6p ps=82.7u pd=82.7u $ 150 uA
XMC2 OUTP VBNC FP VSS sg13_lv_nmos w=40u l=1u ng=4 as=13.6p ad=13.6p ps=82.7u pd=82.7u
XMPC1 OUTN VBPC TN VDD sg13_lv_pmos w=120u l=1u ng=12 as=40.8p ad=40.8p ps=248.2u pd=248.2u
XMPC2 OUTP VBPC TP VDD sg13_lv_pmos w=120u l=1u ng=12 as=40.8p ad=40.8p ps=248.2u pd=248.2u
XMP1 TN VBP VDD VDD sg13_lv_pmos w=60u l=0.5u ng=6 as=20.4p ad=20.4p ps=124.1u pd=124.1u $ 150 uA
XMP2 TP VBP VDD VDD sg13_lv_pmos w=60u l=0.5u ng=6 as=20.4p ad=20.4p ps=124.1u pd=124.1u

* WIRE LOADS
XCWO1 OUTP VSS cap_cmim w=2.6u l=2.6u $ 10 fF output route
XCWO2 OUTN VSS cap_cmim w=2.6u l=2.6u
.ends ota_core

* Switched-capacitor CMFB. Cr stores VOCM - VBN in P1 and is placed across Cc in P2.
.subckt ota_cmfb OUTP OUTN CMC VOCM VBN P1 P1B P2 P2B RST VDD VSS

* SENSE
XCCP OUTP CMC cap_cmim w=11.5u l=11.5u $ 0.2 pF, twice the sink gate load
XCCN OUTN CMC cap_cmim w=11.5u l=11.5u

* PRESET
* CMC floats at power-up, so it is set to its balance point during reset.
XMpre CMC RST VBN VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* REFRESH, POSITIVE SIDE
XCRP RAP RBP cap_cmim w=8.1u l=8.1u $ 0.1 pF, a quarter of the CM error per clock
XMRA1P RAP P1 VOCM VSS sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ L 0.5 um TG passes mid-rail at ss_cold
XMRA2P RAP P1B VOCM VDD sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRB1P RBP P1 VBN VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ near 0.4 V, NMOS alone
XMRA3P RAP P2 OUTP VSS sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRA4P RAP P2B OUTP VDD sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRB2P RBP P2 CMC VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* REFRESH, NEGATIVE SIDE
XCRN RAN RBN cap_cmim w=8.1u l=8.1u
XMRA1N RAN P1 VOCM VSS sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRA2N RAN P1B VOCM VDD sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRB1N RBN P1 VBN VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRA3N RAN P2 OUTN VSS sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRA4N RAN P2B OUTN VDD sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRB2N RBN P2 CMC VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends ota_cmfb
