OTA differential DC gain under the stage-one load, with its own switched-capacitor CMFB clocked
.include ../circuits/ota.spice

* The loop is closed by ideal sources that set X from the outputs with a gain of 0.5 and an offset
* vt, so the outputs follow vt and X carries vod/A. Both sides of X are computed from the outputs,
* so the gain rests on vod alone, which the tight tolerances below resolve to a few microvolts. The
* 100 ohm resistors keep the sources out of a loop with Cf, which stopped the extracted run.
.param tclk=50n
.option reltol=1e-5 vntol=1e-8 abstol=1e-12

vdd vdd 0 {vdd}
vocm vocm 0 {0.5*vdd}
iref vdd iref 20u
xrbp vdd rbp 0 rppd w=0.5u l=27u
xrbn rbn 0 0 rppd w=0.5u l=27u

* CLOCKS
* Non-overlapping 20 MHz phases with 1 ns gaps, reset for the first four clocks
vp1 p1 0 pulse(0 {vdd} 1n 100p 100p {tclk/2-2n} {tclk})
vp1b p1b 0 pulse({vdd} 0 1n 100p 100p {tclk/2-2n} {tclk})
vp2 p2 0 pulse(0 {vdd} {tclk/2+1n} 100p 100p {tclk/2-2n} {tclk})
vp2b p2b 0 pulse({vdd} 0 {tclk/2+1n} 100p 100p {tclk/2-2n} {tclk})
vrst rst 0 pwl(0 {vdd} {4*tclk} {vdd} {4*tclk+100p} 0)

* FEEDBACK
vt vt 0 pwl(0 -0.2 {20*tclk} -0.2 {20*tclk+1n} 0.2)
exp xp0 0 vol='0.30+0.25*(v(vt)-v(outp)+v(outn))'
exn xn0 0 vol='0.30-0.25*(v(vt)-v(outp)+v(outn))'
rxp xp0 xp 100
rxn xn0 xn 100

* STAGE-ONE LOAD
* Cf of 25 units, and the 20 fF route estimate of the integrator's output
xcfp xp outp cap_cmim w=57.6u l=57.6u
xcfn xn outn cap_cmim w=57.6u l=57.6u
xwp outp 0 cap_cmim w=3.7u l=3.7u
xwn outn 0 cap_cmim w=3.7u l=3.7u

xdut xp xn outp outn vocm p1 p1b p2 p2b rst iref rbp rbn vdd 0 ota

.control
set num_threads=1
save v(outp) v(outn) v(xp) v(xn)
tran 0.5n 2u

* Both readings 2 ns before the end of P2, in clocks 20 and 40
let vod = v(outp)-v(outn)
let vx = v(xp)-v(xn)
let vcm = (v(outp)+v(outn))/2
meas tran vod_lo find vod at=0.998u
meas tran vod_hi find vod at=1.998u
meas tran vx_lo find vx at=0.998u
meas tran vx_hi find vx at=1.998u
meas tran cm_hi find vcm at=1.998u
let gain_db = db((vod_hi-vod_lo)/(vx_hi-vx_lo))
print gain_db vod_lo vod_hi cm_hi
.endc
.end
