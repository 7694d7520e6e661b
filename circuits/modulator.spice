.subckt modulator INP INN VREFP VREFN CLK RST CAL TRIM3 TRIM2 TRIM1 TRIM0 DOUT VDD VSS

* BIAS AND CLOCKS
Xbias TRIM3 TRIM2 TRIM1 TRIM0 VCMI VOCM IB1 IB2 VDD VSS biasgen
Xclk CLK RST P1 P1B P1D P1DB P2 P2B P2D P2DB EVEN STROBE VDD VSS clockgen

* LOOP
Xint1 INP INN VREFP VREFN X1P X1N P1 P1B P1D P1DB P2 P2B P2D P2DB V VB CAL RST VCMI VOCM IB1 VDD VSS integrator1
Xint2 X1P X1N VREFP VREFN X2P X2N P1 P1B P1D P1DB P2 P2B P2D P2DB EVEN V VB RST VCMI VOCM IB2 VDD VSS integrator2
Xcmp X2P X2N STROBE V VB VDD VSS comparator

* OUTPUT
XMo1 VOB V VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMo2 VOB V VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMo3 DOUT VOB VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ drives the logic and the pin
XMo4 DOUT VOB VDD VDD sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.7u pd=16.7u

* WIRE LOADS
* V and VB run to both DACs, the integrator outputs to the next stage.
XCwv V VSS cap_cmim w=4.5u l=4.5u $ 30 fF
XCwvb VB VSS cap_cmim w=4.5u l=4.5u
XCw1p X1P VSS cap_cmim w=3.7u l=3.7u $ 20 fF
XCw1n X1N VSS cap_cmim w=3.7u l=3.7u
XCw2p X2P VSS cap_cmim w=3.7u l=3.7u
XCw2n X2N VSS cap_cmim w=3.7u l=3.7u
XCwcm VCMI VSS cap_cmim w=3.7u l=3.7u
XCwoc VOCM VSS cap_cmim w=3.7u l=3.7u
.ends modulator
