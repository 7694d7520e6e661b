First integrator input-referred offset with CDS, before calibration
.include ../circuits/integrator1.spice
.include ../circuits/ota.spice
.include ../circuits/bootswitch.spice
.include ../circuits/clockgen.spice
.include ../circuits/biasgen.spice

* Both pins sit at the DAC midpoint (u = 0) and v runs +1, -1, -1, +1 from the first clock after
* reset, so the reference charge cancels over every four clocks whatever the capacitor mismatch, and
* x1 steps through -0.2, 0, +0.2 and 0 V, which keeps integrator leak out of the reading. What x1
* gains over the ncount clocks after the lead-in is 0.2 ncount times the input-referred offset. Both
* counts stay multiples of four.
.param tclk=50n tfirst=10n nrst=2 nlead=4 ncount=16
.csparam tread={tfirst+(nrst+nlead)*tclk-1n}
.csparam ncount={ncount}
.csparam tclk={tclk}

* The reading still drifts slowly after reset, so it depends on where the window sits. Two reset
* clocks in place of four, trapezoidal integration (this option follows the configuration's gear
* and wins) and a 0.5 ns step limit moved offset_mv by at most 0.003 mV at tt, with and without
* mismatch. A count of eight moved single samples by up to 0.014 mV. A charge tolerance of 0.03 fC
* in place of 0.01 fC and the KLU solver take a fifth off the CPU time and moved four mismatch
* samples by 0.006 mV at most, while 0.1 fC moved one by 0.038 mV.
.option method=trap klu chgtol=3e-14

vdd vdd 0 {vdd}
vrefp refp 0 {vref}
rrefp refp vrefp 20
vrefn refn 0 0
rrefn refn vrefn 20
vinp inp0 0 {vref/2}
rinp inp0 inp 100
vinn inn0 0 {vref/2}
rinn inn0 inn 100

vclk clk0 0 pulse(0 {vdd} {tfirst} 100p 100p {tclk/2-100p} {tclk})
rclk clk0 clk 50
vrst rst0 0 pwl(0 {vdd} {tfirst+nrst*tclk-5n} {vdd} {tfirst+nrst*tclk-4.9n} 0)
rrst rst0 rst 50
* v changes 5 ns into P1, as the comparator's does; at the CLK edge it would reach the DAC before
* the Cf switch opens
vv v0 0 pulse(0 {vdd} {tfirst+(nrst-1)*tclk+5n} 100p 100p {2*tclk-100p} {4*tclk})
rv v0 v 50
vvb vb0 0 pulse({vdd} 0 {tfirst+(nrst-1)*tclk+5n} 100p 100p {2*tclk-100p} {4*tclk})
rvb vb0 vb 50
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
save v(x1p) v(x1n)
let tend = tread + ncount*tclk
let tstop = tend + 1e-9
tran 50p $&tstop 0 0.5n

* x1 at the end of P2, where it is nominally zero, before and after the counted clocks
let x1 = v(x1p)-v(x1n)
meas tran xa find x1 at=$&tread
meas tran xb find x1 at=$&tend
let offset_mv = (xb-xa)/(0.2*ncount)*1e3
let x1_end_mv = xb*1e3
print offset_mv x1_end_mv
.endc
.end
