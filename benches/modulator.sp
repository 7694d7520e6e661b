Whole modulator on transistors, DC input, 16 lead-in and 256 counted clocks
.include ../circuits/modulator.spice
.include ../circuits/integrator1.spice
.include ../circuits/integrator2.spice
.include ../circuits/ota.spice
.include ../circuits/bootswitch.spice
.include ../circuits/comparator.spice
.include ../circuits/clockgen.spice
.include ../circuits/biasgen.spice

* The post-processing in renda.modulator samples with this same timing.
.param tclk=50n tfirst=10n nrst=10

* The whole loop runs with reltol 1e-3, which takes its CPU time from over 90 minutes to about
* 25; the ones count is read from the comparator's settled output, not from a small difference.
* A truncation-error factor of 10 in place of 7 and the KLU solver take 8 to 20% more off. The bit
* sequence then parts from the one with the defaults after some clocks. At vind = 0.5 V the ones
* count stayed at 192 at tt, ss_cold and ff_hot, at -0.5 V at 64 at tt, and at 0 V at tt it went
* from 129 to 127, the same 0.78% error on the other side. int1_swing moved by 6.1 mV at most. Do not
* raise chgtol, because 0.03 fC already stops the run with a timestep too small at VREFP.
.option reltol=1e-3 trtol=10 klu

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vrefp refp 0 {vref}
rrefp refp vrefp 20
vrefn refn 0 0
rrefn refn vrefn 20

* INPUT
vinp inp0 0 {0.5+vind/2}
rinp inp0 inp 100
vinn inn0 0 {0.5-vind/2}
rinn inn0 inn 100

* CLOCK AND CONTROL
vclk clk0 0 pulse(0 {vdd} {tfirst} 100p 100p {tclk/2-100p} {tclk})
rclk clk0 clk 50
vrst rst0 0 pwl(0 {vdd} {tfirst+(nrst-1)*tclk+tclk/2} {vdd} {tfirst+(nrst-1)*tclk+tclk/2+100p} 0)
rrst rst0 rst 50
vcal cal 0 0
rtrim3 vdd trim3 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k

xdut inp inn vrefp vrefn clk rst cal trim3 trim2 trim1 trim0 dout vdd 0 modulator
cdout dout 0 50f

* Seed the clock generator's phase loop with the CLK-low state; at ss_cold its operating point
* otherwise diverges from the all-zero guess.
.nodeset v(xdut.p1)=0 v(xdut.p1d)=0 v(xdut.p1b)={vdd} v(xdut.p1db)={vdd} v(xdut.p2)={vdd} v(xdut.p2d)={vdd} v(xdut.p2b)=0 v(xdut.p2db)=0

.control
set num_threads=1
save v(vdd) v(clk) v(dout) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) i(vdd) i(vrefp) i(vrefn) v(vrefp) v(vrefn)
tran 0.5n 14.12u

* POWER OVER THE COUNTED CLOCKS
let ptot = -v(vdd)*i(vdd) - v(vrefp)*i(vrefp) - v(vrefn)*i(vrefn)
meas tran pavg avg ptot from=1.31u to=14.11u
let power_mw = pavg*1e3
print power_mw

* WAVEFORMS FOR THE POST-PROCESSING
linearize v(clk) v(dout) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
wrdata modulator.txt v(clk) v(dout) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
.endc
.end
