.subckt bootswitch IN OUT CK CKB VDD VSS
* MAIN SWITCH
* XMsw and XMin share an isolated p-well at BOT, and XMcas has its own at MID (nBuLay, n-ring to VDD).
* With the bulk at VSS these gates would see Vin + VDD to bulk, up to 2.2 V at ff.
XMsw OUT GATE IN BOT sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ about 0.25 kohm at ss_cold, bulk rides on the boost plate

* BOOST CAPACITOR
XCb TOP BOT cap_cmim w=11.5u l=11.5u $ 0.2 pF, ten times the gate node
XMchg TOP GATE VDD TOP sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ recharge to VDD while off
XMbot BOT HOLD VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ bottom plate to ground while off

* BOTTOM PLATE RELEASE
* BOT is let go only once the gate is up. Released at the CK edge, the floating plate is dragged below ground
* by the charge that the gate draws, and PGATE with it.
XMholdn HOLD MID VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long channel for a low threshold at ss_cold, narrow to delay the release at ff
XMholdp HOLD MID VDD VDD sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak pull-up, so MID trips it well below VDD

* GATE DRIVE
XMin BOT GATE IN BOT sg13_lv_nmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak on purpose, a 2 ns boost ramp that OUT can follow
XMpass GATE PGATE TOP TOP sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ boost capacitor onto the gate
XMpu PGATE CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds the pass device off
XMpd PGATE CK BOT VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ turns the pass device on

* GATE PULL-DOWN
XMcas GATE VDD MID MID sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ cascode, wide so MID cannot fall far ahead of the gate
XMoff MID CKB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ gate discharge
.ends bootswitch
