Stage one in CAL with the pins apart, OTA input common mode and tail headroom
.include ../circuits/integrator1.spice
.include ../circuits/ota.spice
.include ../circuits/bootswitch.spice
.include ../circuits/clockgen.spice
.include ../circuits/biasgen.spice

* CAL shorts the two Cs bottom plates in place of sampling, so the pins at 0.75 V and 0.25 V must
* not move X's common mode. v alternates every clock as the loop would at zero input.
.param tclk=50n tfirst=10n nrst=4 nlead=8 nread=2
.csparam tread={tfirst+(nrst+nlead)*tclk+tclk/2-1n}
.csparam nread={nread}
.csparam tclk={tclk}

* X's common mode is still settling when reading starts, eight clocks after reset, and falls for
* about ten clocks more (first OTA at ss_cold, from 0.308 V to about 0.284 V, while the tail Vsd
* rises from 0.193 V to about 0.215 V). So reset and lead-in stay as they were, because a reset two
* clocks shorter moved tail_vsd_v by 3 mV. The first reading is the worst, so two read clocks stand
* in for the first cut's eight.

* This option follows the configuration's method=gear and wins. With the 0.5 ns step limit it moved
* both figures by 0.03 mV at ss_cold against gear at 50 ps. A charge tolerance of 0.1 fC and the
* KLU solver halve the CPU time and moved both figures by 0.2 mV at most at ss_cold and tt.
.option method=trap klu chgtol=1e-13

vdd vdd 0 {vdd}
vrefp refp 0 {vref}
rrefp refp vrefp 20
vrefn refn 0 0
rrefn refn vrefn 20
vinp inp0 0 0.75
rinp inp0 inp 100
vinn inn0 0 0.25
rinn inn0 inn 100

vclk clk0 0 pulse(0 {vdd} 10n 100p 100p 24.9n 50n)
rclk clk0 clk 50
vrst rst0 0 pwl(0 {vdd} {tfirst+nrst*tclk-5n} {vdd} {tfirst+nrst*tclk-4.9n} 0)
rrst rst0 rst 50
* v changes 5 ns into P1, as the comparator's does; at the CLK edge it would reach the DAC before
* the Cf switch opens
vv v0 0 pulse(0 {vdd} 15n 100p 100p 49.9n 100n)
rv v0 v 50
vvb vb0 0 pulse({vdd} 0 15n 100p 100p 49.9n 100n)
rvb vb0 vb 50
vcal cal 0 {vdd}
rtrim3 vdd trim3 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k

xbias trim3 trim2 trim1 trim0 vcmi vocm ib1 ib2 vdd 0 biasgen
xclk clk rst p1 p1b p1d p1db p2 p2b p2d p2db even strobe vdd 0 clockgen
xint inp inn vrefp vrefn x1p x1n p1 p1b p1d p1db p2 p2b p2d p2db v vb cal rst vcmi vocm ib1 vdd 0 integrator1
xload2 ib2 ib2 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* SECOND-STAGE LOAD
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
save v(xint.xp) v(xint.xn) v(xint.xota.xcore.xmain.tail) v(vdd)
let tstop = tread + (2*nread-1)*tclk/2 + 1e-9
tran 50p $&tstop 0 0.5n

* end of each phase of the read clocks
let xcm = (v(xint.xp)+v(xint.xn))/2
let vsd = v(vdd)-v(xint.xota.xcore.xmain.tail)
let xcm_max = 0
let vsd_min = 10
let k = 0
while k < 2*nread
  let t = tread + k*tclk/2
  meas tran xk find xcm at=$&t
  meas tran vk find vsd at=$&t
  let xcm_max = max(xcm_max, xk)
  let vsd_min = min(vsd_min, vk)
  let k = k + 1
end
let x_cm_v = xcm_max
let tail_vsd_v = vsd_min
print x_cm_v tail_vsd_v
.endc
.end
