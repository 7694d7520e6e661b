Stage-one OTA boosters from a supply ramp
.include ../circuits/integrator1.spice
.include ../circuits/ota.spice
.include ../circuits/bootswitch.spice
.include ../circuits/clockgen.spice
.include ../circuits/biasgen.spice

* VDD rises from 0 V in 0.5 us with CLK held low and RST high. The clock starts at 0.55 us and
* reset ends at 0.8 us, with CAL asserted and v alternating, so x1 stays near zero. Each booster must then
* hold its folding node on its reference.

* This option follows the configuration's method=gear and wins. Trapezoidal integration and a 0.1 fC
* charge tolerance cut the CPU time from about 105 s to 44 s and moved boost_error_mv by 0.001 mV at
* ff_hot and 0.043 mV at ss_cold.
.option method=trap chgtol=1e-13

vsupply supply 0 pwl(0 0 0.5u {vdd})
rsupply supply vdd 10
vrefp refp 0 pwl(0 0 0.5u {vref})
rrefp refp vrefp 20
vrefn refn 0 0
rrefn refn vrefn 20
vinp inp0 0 pwl(0 0 0.5u 0.5)
rinp inp0 inp 100
vinn inn0 0 pwl(0 0 0.5u 0.5)
rinn inn0 inn 100

vclkrun clkrun 0 pulse(0 {vdd} 0.55u 100p 100p 24.9n 50n)
rclk clkrun clk 50
vrst rst0 0 pwl(0 0 0.5u {vdd} 0.8u {vdd} 0.8001u 0)
rrst rst0 rst 50
vv v0 0 pulse(0 {vdd} 0.555u 100p 100p 49.9n 100n)
rv v0 v 50
vvb vb0 0 pulse({vdd} 0 0.555u 100p 100p 49.9n 100n)
rvb vb0 vb 50
rcal vdd cal 1k
rtrim3 vdd trim3 10k
rtrim2 trim2 0 10k
rtrim1 trim1 0 10k
rtrim0 trim0 0 10k

xbias trim3 trim2 trim1 trim0 vcmi vocm ib1 ib2 vdd 0 biasgen
xclk clk rst p1 p1b p1d p1db p2 p2b p2d p2db even strobe vdd 0 clockgen
xint inp inn vrefp vrefn x1p x1n p1 p1b p1d p1db p2 p2b p2d p2db v vb cal rst vcmi vocm ib1 vdd 0 integrator1
xload2 ib2 ib2 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

.control
set num_threads=1
save v(vdd) v(x1p) v(x1n) v(xint.xota.xcore.fn) v(xint.xota.xcore.fp) v(xint.xota.xcore.tn) v(xint.xota.xcore.tp) v(xint.xota.xcore.vrn) v(xint.xota.xcore.vrp)
tran 1n 1.2u

* BOOSTER ERRORS AT THE END
let en1 = abs(v(xint.xota.xcore.fn)-v(xint.xota.xcore.vrn))
let en2 = abs(v(xint.xota.xcore.fp)-v(xint.xota.xcore.vrn))
let ep1 = abs(v(xint.xota.xcore.tn)-v(xint.xota.xcore.vrp))
let ep2 = abs(v(xint.xota.xcore.tp)-v(xint.xota.xcore.vrp))
let err = max(max(en1, en2), max(ep1, ep2))
meas tran err_end find err at=1.199u
let boost_error_mv = err_end*1e3

* TIME TO HOLD
* The last moment any folding node is 5 mV off its reference, measured from VDD at 90%.
meas tran vdd_end find v(vdd) at=1.199u
let vdd_90 = 0.9*vdd_end
meas tran t_supply when v(vdd)=vdd_90 rise=1
meas tran t_hold when err=5e-3 cross=last
let boost_start_us = (t_hold-t_supply)*1e6
meas tran x1_end find v(x1p) at=1.199u
meas tran x1n_end find v(x1n) at=1.199u
let x1_cm_v = (x1_end+x1n_end)/2
print boost_error_mv boost_start_us x1_cm_v
.endc
.end
