* COMPLEMENTARY OUTPUT DRIVER
* The true output takes three stages and the complement two. The weak
* cross-coupled pair on the predriver nodes pulls both paths into step.
.subckt clockgen_driver IN OUT OUTB VDD VSS
XP1 first IN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small first stage, light load on IN
XN1 first IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small first stage
XP2 true first VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ predriver, fanout about 4
XN2 true first VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ predriver, fanout about 4
XP3 OUT true VDD VDD sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ 300 fF load, edges near 150 ps at tt
XN3 OUT true VSS VSS sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 300 fF load, edges near 150 ps at tt

XP4 inverse IN VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ one stage, weaker, to match two stages
XN4 inverse IN VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one stage, weaker, to match two stages
XP5 OUTB inverse VDD VDD sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ same as XP3 so edges match
XN5 OUTB inverse VSS VSS sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ same as XN3 so edges match

XP6 inverse true VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ weak alignment pair
XN6 inverse true VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak alignment pair
XP7 true inverse VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ weak alignment pair
XN7 true inverse VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak alignment pair
.ends clockgen_driver

* ONE PHASE
* The phase rises only once the other phase's delayed copy has fallen. The
* long-channel inverters set the non-overlap gap and the P to PD delay.
.subckt clockgen_phase CLOCK OTHERB P PB PD PDB VDD VSS
XPA start CLOCK VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ gate input NAND
XPB start OTHERB VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ gate input NAND
XNA start CLOCK stack VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series pair
XNB stack OTHERB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series pair

* gap delay
XPG1 gap1 start VDD VDD sg13_lv_pmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long channel sets gap, 0.65 ns at ff_hot
XNG1 gap1 start VSS VSS sg13_lv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long channel sets gap
XPG2 gap2 gap1 VDD VDD sg13_lv_pmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long channel sets gap
XNG2 gap2 gap1 VSS VSS sg13_lv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long channel sets gap
XPHASE gap2 P PB VDD VSS clockgen_driver

* bottom-plate delay
XPD1 late1 P VDD VDD sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long channel, PD lags P by 0.68 ns at ff_hot
XND1 late1 P VSS VSS sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long channel sets delay
XPD2 late2 late1 VDD VDD sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long channel sets delay
XND2 late2 late1 VSS VSS sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long channel sets delay
XPD3 late3 late2 VDD VDD sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long channel sets delay
XND3 late3 late2 VSS VSS sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long channel sets delay
XDELAYED late3 PD PDB VDD VSS clockgen_driver
.ends clockgen_phase

.subckt clockgen CLK RST P1 P1B P1D P1DB P2 P2B P2D P2DB EVEN STROBE VDD VSS
* CLOCK INPUT
XPC1 clock_low CLK VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ input buffer, fast edges into both NANDs
XNC1 clock_low CLK VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ input buffer
XPC2 clock_high clock_low VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ restores CLK polarity
XNC2 clock_high clock_low VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ restores CLK polarity

* PHASES
XPHASE1 clock_high P2DB P1 P1B P1D P1DB VDD VSS clockgen_phase
XPHASE2 clock_low P1DB P2 P2B P2D P2DB VDD VSS clockgen_phase

* STROBE
XPS1 strobe_low P1 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small tap on P1
XNS1 strobe_low P1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small tap on P1
XPS2 STROBE strobe_low VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 100 fF comparator clock load
XNS2 STROBE strobe_low VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 100 fF comparator clock load

* DIVIDER
* A flip-flop clocked by P1 toggles EVEN just after P1 rises. RST holds the
* master at "toggle off" and the slave at zero, so EVEN stays low through reset
* and makes its first rise on the first full P1 after release.
XPR reset_low RST VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ reset inverter
XNR reset_low RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ reset inverter

XNT1 even_low P1B master VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ master input gate, open while P1 low
XPT1 even_low P1 master VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ master input gate, open while P1 low
XPM1 master_low master VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ master NAND, reset forces high
XPM2 master_low reset_low VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ master NAND reset leg
XNM1 master_low master master_stack VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ master NAND
XNM2 master_stack reset_low VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ master NAND reset leg
XPM3 master_hold master_low VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak master keeper
XNM3 master_hold master_low VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak master keeper
XNT2 master_hold P1 master VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ master loop closed while P1 high
XPT2 master_hold P1B master VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ master loop closed while P1 high

XNT3 master_low P1 slave VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ slave input gate, open while P1 high
XPT3 master_low P1B slave VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ slave input gate, open while P1 high
XPS3 slave_or slave VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ slave NOR
XPS4 even_high RST slave_or VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ slave NOR reset leg
XNS3 even_high slave VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ slave NOR
XNS4 even_high RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ slave NOR reset leg, forces EVEN low
XPS5 even_low even_high VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ toggle feedback and slave keeper
XNS5 even_low even_high VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ toggle feedback and slave keeper
XNT4 even_low P1B slave VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ slave loop closed while P1 low
XPT4 even_low P1 slave VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ slave loop closed while P1 low

XPE EVEN even_low VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 100 fF load
XNE EVEN even_low VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 100 fF load
.ends clockgen
