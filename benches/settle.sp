First integrator full-scale step after a real P1
.include ../circuits/integrator1.spice
.include ../circuits/ota.spice
.include ../circuits/bootswitch.spice
.include ../circuits/clockgen.spice
.include ../circuits/biasgen.spice

* One clock under reset and eight lead-in clocks with u = 0 and v alternating bring x1 back to zero
* and let the common-mode loop settle. Against the first lead-in of 6 and 14 clocks, this one moved
* settle_ns by 0.014 ns at tt on the first OTA, and six lead-in clocks moved it by 0.15 ns. Then one
* real P1 samples u = +1 V at tsample and CLK stays low for 265 ns, so P2 is long enough to give the
* final value. The DAC gives v = -1 there, so Cs sees 2 V.
.param tclk=50n tfirst=10n nrst=1 nlead=8
.param tsample={tfirst+(nrst+nlead)*tclk}
.csparam tsample={tsample}
.csparam tfall={tsample+tclk/2}

* This option comes after the configuration's method=gear and wins. Trapezoidal integration takes a
* quarter off the CPU time and moved settle_ns by 0.001 ns at tt. A charge tolerance of 0.1 fC took a
* third more off on the schematic but stopped the extracted first integrator at ss_cold with a
* timestep too small, and the KLU solver stopped it at its first timepoint, so neither is used.
.option method=trap

vdd vdd 0 {vdd}
vhalf half 0 {0.5*vdd}
vrefp refp 0 {vref}
rrefp refp vrefp 20
vrefn refn 0 0
rrefn refn vrefn 20
vinp inp0 0 pwl(0 0.5 {tsample-10n} 0.5 {tsample-9.9n} 1.0)
rinp inp0 inp 100
vinn inn0 0 pwl(0 0.5 {tsample-10n} 0.5 {tsample-9.9n} 0)
rinn inn0 inn 100

vclkrun clkrun 0 pulse(0 {vdd} {tfirst} 100p 100p {tclk/2-100p} {tclk})
bclk clk0 0 v=(time < {tsample+tclk/2}) ? v(clkrun) : 0
rclk clk0 clk 50
vrst rst0 0 pwl(0 {vdd} {tsample-(nlead*tclk)-5n} {vdd} {tsample-(nlead*tclk)-4.9n} 0)
rrst rst0 rst 50
* v changes 5 ns into P1, as the comparator's does
vvrun vrun 0 pulse(0 {vdd} {tsample-nlead*tclk+5n} 100p 100p {tclk-100p} {2*tclk})
bv v 0 v=(time < {tsample+5n}) ? v(vrun) : 0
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
save v(x1p) v(x1n) v(p2) v(half) v(xint.xota.vbn)

* TIMING
* P2 of the step clock starts about 1 ns after CLK falls at tfall
let tfine = tfall - 2e-9
let tcoarse = tfall + 50e-9
let tfinal = tfall + 255e-9
let tstop = tfinal + 10e-9

* STEP CONTROL
* With no tmax given, ngspice sets the largest step to tstep, or to a fiftieth of the run under
* nostepsizelimit, each time the analysis starts or resumes. So the 20 ps step holds from tfine to
* tcoarse alone, and the lead-in and the flat end of P2 run on the truncation error's steps.
set nostepsizelimit
stop when time > $&tfine
tran 20p $&tstop
delete all
unset nostepsizelimit
stop when time > $&tcoarse
resume
delete all
set nostepsizelimit
resume

* SETTLING
let x1 = v(x1p)-v(x1n)
meas tran t2 when v(p2)=v(half) rise=1 td=$&tfine
let tprev = tsample - 2e-9
meas tran xstart find x1 at=$&tprev
meas tran xfinal find x1 at=$&tfinal
let step = xfinal-xstart
let err = abs(x1-xfinal)/abs(step)
meas tran tsettle when err=5e-4 fall=last
let settle_ns = (tsettle-t2)*1e9

* SLEW AND LINEAR PARTS
let frac = (x1-xstart)/step
meas tran t10 when frac=0.1 rise=1 td=$&t2
meas tran t90 when frac=0.9 rise=1 td=$&t2
let slew_ns = (t90-t2)*1e9
let linear_ns = settle_ns-slew_ns
let slew_v_per_us = 0.8*step/(t90-t10)/2*1e-6
let step_v = step

* ERROR FROM 15 AND 22 NS ON
* Each is the largest error from that time to the end of P2, so a ring that crosses zero near 15 ns
* cannot pass for a fast decay in the model's fit.
let errpct = 100*err
let t15 = t2 + 15e-9
let t22 = t2 + 22e-9
meas tran error15_pct max errpct from=$&t15 to=$&tfinal
meas tran error22_pct max errpct from=$&t22 to=$&tfinal

* OUTPUT COMMON MODE AT 15 NS
* Taken against its own settled value at tfinal, not against VOCM, because the switched-capacitor
* CMFB leaves a static offset of about 18 mV in the long P2 at ss_cold.
let cm = (v(x1p)+v(x1n))/2
meas tran cm15 find cm at=$&t15
meas tran cmfinal find cm at=$&tfinal
let cm_error15_mv = abs(cm15-cmfinal)*1e3

* VBN DURING THE STEP P2
meas tran vbn_start find v(xint.xota.vbn) at=$&t2
meas tran vbn_high max v(xint.xota.vbn) from=$&t2 to=$&tfinal
meas tran vbn_low min v(xint.xota.vbn) from=$&t2 to=$&tfinal
let vbn_kick_mv = max(vbn_high-vbn_start, vbn_start-vbn_low)*1e3

print settle_ns slew_ns linear_ns slew_v_per_us step_v error15_pct error22_pct cm_error15_mv vbn_kick_mv

* WAVEFORM FOR THE DATASHEET
let p2_start_ns = t2*1e9
print p2_start_ns
wrdata settle.txt x1 v(p2)
.endc
.end
