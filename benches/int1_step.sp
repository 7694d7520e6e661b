Stage one P1 with a 1.5 V step on Cs, offset storage undisturbed
.include ../circuits/integrator1.spice
.include ../circuits/ota.spice
.include ../circuits/bootswitch.spice
.include ../circuits/clockgen.spice
.include ../circuits/biasgen.spice

* Every P1 samples u = +0.5 V after a P2 with v = -1, or u = -0.5 V after v = +1, so Cs's bottom
* plates step by u - v Vref = +1.5 V and -1.5 V in turn while x1 stays within 0.1 V. With S held at
* VCMI the step must reach neither the output nor X. The offset is the mean of X over both signs.
* Reading starts on an even clock, so nrst + nlead stays even and nread too.
.param tclk=50n tfirst=10n nrst=6 nlead=6 nread=8
.csparam tread={tfirst+(nrst+nlead)*tclk+tclk/2-0.5n}
.csparam nread={nread}
.csparam tclk={tclk}

* X at the end of P1 still grows with the time since reset (first OTA at ss_cold, by 3 to 4% a
* clock), so x_error_mv depends on where the reading sits, and the reset, lead-in and read clocks
* stay as they were. Two reset, two lead-in and four read clocks moved it by 0.021 mV at ss_cold.

* This option follows the configuration's method=gear and wins. Against gear at 50 ps, trapezoidal
* integration and the 0.5 ns step limit moved x_error_mv by 0.0008 mV at ss_cold.
* A charge tolerance of 0.1 fC in place of 0.01 fC and the KLU solver take 40% off the CPU time
* and moved x_error_mv by 0.0011 mV at ss_cold and 0.0002 mV at tt.
.option method=trap klu chgtol=1e-13

vdd vdd 0 {vdd}
vrefp refp 0 {vref}
rrefp refp vrefp 20
vrefn refn 0 0
rrefn refn vrefn 20
vinp inp0 0 pulse({vref/2-0.25} {vref/2+0.25} 47.5n 100p 100p 49.9n 100n)
rinp inp0 inp 100
vinn inn0 0 pulse({vref/2+0.25} {vref/2-0.25} 47.5n 100p 100p 49.9n 100n)
rinn inn0 inn 100

vclk clk0 0 pulse(0 {vdd} 10n 100p 100p 24.9n 50n)
rclk clk0 clk 50
vrst rst0 0 pwl(0 {vdd} {tfirst+nrst*tclk-5n} {vdd} {tfirst+nrst*tclk-4.9n} 0)
rrst rst0 rst 50
* v changes 5 ns into P1, as the comparator's does; at the CLK edge it would reach the DAC before
* the Cf switch opens
vv v0 0 pulse(0 {vdd} 65n 100p 100p 49.9n 100n)
rv v0 v 50
vvb vb0 0 pulse({vdd} 0 65n 100p 100p 49.9n 100n)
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
save v(x1p) v(x1n) v(xint.xp) v(xint.xn)
let tstop = tread + (nread-1)*tclk + 1e-9
tran 50p $&tstop 0 0.5n

* end of P1 of the read clocks, which start on an even one; the even ones follow a P2 with v = +1
let out = v(x1p)-v(x1n)
let x = v(xint.xp)-v(xint.xn)
let outmax = 0
let xeven = 0
let xodd = 0
let k = 0
while k < nread
  let t = tread + k*tclk
  meas tran outk find out at=$&t
  meas tran xk find x at=$&t
  let outmax = max(outmax, abs(outk))
  if k/2 = floor(k/2)
    let xeven = xeven + xk/(nread/2)
  else
    let xodd = xodd + xk/(nread/2)
  end
  let k = k + 1
end
let p1_out_mv = outmax*1e3
let x_error_mv = abs(xeven-xodd)/2*1e3
let x_offset_mv = (xeven+xodd)/2*1e3
print p1_out_mv x_error_mv x_offset_mv
.endc
.end
