clockgen phases, delays, non-overlap and divider
.include ../circuits/clockgen.spice

* SUPPLY AND STIMULUS
vdd vdd 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} 0 100p 100p 24.9n 50n)
rclk clk_source clk 50
vrst rst 0 pwl(0 {vdd} 60n {vdd} 60.1n 0)

xdut clk rst p1 p1b p1d p1db p2 p2b p2d p2db even strobe vdd 0 clockgen

* LOADS
cp1 p1 0 300f
cp1b p1b 0 300f
cp1d p1d 0 300f
cp1db p1db 0 300f
cp2 p2 0 300f
cp2b p2b 0 300f
cp2d p2d 0 300f
cp2db p2db 0 300f
ceven even 0 100f
cstrobe strobe 0 100f

* Seed the phase loop with the CLK-low state. At ss_cold the operating point
* otherwise diverges to NaN from the all-zero guess and the run stops.
.nodeset v(p1)=0 v(p1d)=0 v(p1b)={vdd} v(p1db)={vdd} v(p2)={vdd} v(p2d)={vdd} v(p2b)=0 v(p2db)=0

.control
set num_threads=1
save clk p1 p1b p1d p1db p2 p2b p2d p2db even strobe vdd vdd#branch

* STEP CONTROL
* With no tmax given, ngspice sets the largest step to tstep, or to a fiftieth of the run under
* nostepsizelimit, each time the analysis starts or resumes. So the 20 ps step holds over the ninth
* clock alone, where every edge is measured. Against 20 ps over the whole run, the gaps and delays
* moved by less than 0.1 ps at tt and ff_hot.
set nostepsizelimit
stop when time > 385n
tran 20p 520n
delete all
unset nostepsizelimit
stop when time > 460n
resume
delete all
set nostepsizelimit
resume
let half = 0.5*v(vdd)[0]

* GAPS AND DELAYS ON THE NINTH CLOCK
meas tran gap1 trig v(p1d) val=$&half fall=1 td=410n targ v(p2) val=$&half rise=1 td=410n
meas tran gap2 trig v(p2d) val=$&half fall=1 td=435n targ v(p1) val=$&half rise=1 td=435n
meas tran delay1 trig v(p1) val=$&half fall=1 td=410n targ v(p1d) val=$&half fall=1 td=410n
meas tran delay2 trig v(p2) val=$&half fall=1 td=435n targ v(p2d) val=$&half fall=1 td=435n
meas tran width1 trig v(p1) val=$&half rise=1 td=390n targ v(p1) val=$&half fall=1 td=410n
meas tran width2 trig v(p2) val=$&half rise=1 td=410n targ v(p2) val=$&half fall=1 td=435n

* COMPLEMENT SKEW
meas tran skew1 trig v(p1) val=$&half rise=1 td=390n targ v(p1b) val=$&half fall=1 td=390n
meas tran skew2 trig v(p1) val=$&half fall=1 td=410n targ v(p1b) val=$&half rise=1 td=410n
meas tran skew3 trig v(p1d) val=$&half rise=1 td=390n targ v(p1db) val=$&half fall=1 td=390n
meas tran skew4 trig v(p1d) val=$&half fall=1 td=410n targ v(p1db) val=$&half rise=1 td=410n
meas tran skew5 trig v(p2) val=$&half rise=1 td=410n targ v(p2b) val=$&half fall=1 td=410n
meas tran skew6 trig v(p2) val=$&half fall=1 td=435n targ v(p2b) val=$&half rise=1 td=435n
meas tran skew7 trig v(p2d) val=$&half rise=1 td=410n targ v(p2db) val=$&half fall=1 td=410n
meas tran skew8 trig v(p2d) val=$&half fall=1 td=435n targ v(p2db) val=$&half rise=1 td=435n

* DIVIDER AND SUPPLY
meas tran even_period trig v(even) val=$&half rise=1 td=250n targ v(even) val=$&half rise=2 td=250n
meas tran supply avg vdd#branch from=200n to=500n

* FIGURES
let gaps = vector(2)
let gaps[0] = gap1
let gaps[1] = gap2
let nonoverlap_ns = vecmin(gaps)*1e9
let delays = vector(2)
let delays[0] = delay1
let delays[1] = delay2
let delay_ns = vecmin(delays)*1e9
let p1_ns = width1*1e9
let p2_ns = width2*1e9
let skews = vector(8)
let skews[0] = abs(skew1)
let skews[1] = abs(skew2)
let skews[2] = abs(skew3)
let skews[3] = abs(skew4)
let skews[4] = abs(skew5)
let skews[5] = abs(skew6)
let skews[6] = abs(skew7)
let skews[7] = abs(skew8)
let skew_ps = vecmax(skews)*1e12
let even_period_ns = even_period*1e9
let idd_ua = -supply*1e6
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "delay_ns = $&delay_ns"
echo "p1_ns = $&p1_ns"
echo "p2_ns = $&p2_ns"
echo "skew_ps = $&skew_ps"
echo "even_period_ns = $&even_period_ns"
echo "idd_ua = $&idd_ua"
.endc
.end
