First integrator full-scale step after a real P1
.include ../circuits/integrator1.spice
.include ../circuits/ota.spice
.include ../circuits/bootswitch.spice
.include ../circuits/clockgen.spice
.include ../circuits/biasgen.spice

* Six clocks under reset and fourteen with u = 0 and v alternating, which bring x1 back to zero and
* let the common-mode loop settle. Then one real P1 samples u = +1 V and CLK stays low for 265 ns,
* so P2 is long enough to give the final value. The DAC gives v = -1 there, so Cs sees 2 V.

vdd vdd 0 {vdd}
vhalf half 0 {0.5*vdd}
vrefp refp 0 {vref}
rrefp refp vrefp 20
vrefn refn 0 0
rrefn refn vrefn 20
vinp inp0 0 pwl(0 0.5 1000n 0.5 1000.1n 1.0)
rinp inp0 inp 100
vinn inn0 0 pwl(0 0.5 1000n 0.5 1000.1n 0)
rinn inn0 inn 100

vclkrun clkrun 0 pulse(0 {vdd} 10n 100p 100p 24.9n 50n)
bclk clk0 0 v=(time < 1035n) ? v(clkrun) : 0
rclk clk0 clk 50
vrst rst0 0 pwl(0 {vdd} 305n {vdd} 305.1n 0)
rrst rst0 rst 50
* v changes 5 ns into P1, as the comparator's does
vvrun vrun 0 pulse(0 {vdd} 315n 100p 100p 49.9n 100n)
bv v 0 v=(time < 1015n) ? v(vrun) : 0
bvb vb 0 v={vdd}-v(v)
vcal cal 0 0
rtrim3 vdd trim3 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k

xbias trim3 trim2 trim1 trim0 vcmi vocm ib1 ib2 vdd 0 biasgen
xclk clk rst p1 p1b p1d p1db p2 p2b p2d p2db even strobe vdd 0 clockgen
xint inp inn vrefp vrefn x1p x1n p1 p1b p1d p1db p2 p2b p2d p2db v vb cal rst vcmi vocm ib1 vdd 0 integrator1
xload2 ib2 ib2 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* SECOND-STAGE LOAD
* Stage two samples x1 on 0.2 pF through an L 0.5 um gate in every P2.
xsn x1p vdd s2p 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsp x1p 0 s2p vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcs2p s2p vcmi cap_cmim w=11.5u l=11.5u
xsnn x1n vdd s2n 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xspn x1n 0 s2n vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcs2n s2n vcmi cap_cmim w=11.5u l=11.5u

* Seed the clock generator's phase loop with the CLK-low state; at ss_cold its operating point
* otherwise diverges from the all-zero guess.
.nodeset v(p1)=0 v(p1d)=0 v(p1b)={vdd} v(p1db)={vdd} v(p2)={vdd} v(p2d)={vdd} v(p2b)=0 v(p2db)=0

.control
set num_threads=1
save v(x1p) v(x1n) v(p2) v(half) v(xint.xota.xcore.tail) i(vdd)
tran 20p 1300n 0 20p
let x1 = v(x1p)-v(x1n)
meas tran t2 when v(p2)=v(half) rise=1 td=1020n
meas tran xstart find x1 at=1008n
meas tran xfinal find x1 at=1290n
let step = xfinal-xstart
let err = abs(x1-xfinal)/abs(step)
meas tran tsettle when err=5e-4 fall=last
let settle_ns = (tsettle-t2)*1e9

* slew segment, from the phase start to 90% of the step
let frac = (x1-xstart)/step
meas tran t10 when frac=0.1 rise=1 td=1036n
meas tran t90 when frac=0.9 rise=1 td=1036n
let slew_ns = (t90-t2)*1e9
let slew_v_per_us = 0.8*step/(t90-t10)/2*1e-6
let step_v = step
print settle_ns slew_ns slew_v_per_us step_v
.endc
.end
