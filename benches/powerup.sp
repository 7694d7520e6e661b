Whole modulator powered up from 0 V with RST and CAL from the RTL
.include ../circuits/modulator.spice
.include ../circuits/integrator1.spice
.include ../circuits/integrator2.spice
.include ../circuits/ota.spice
.include ../circuits/bootswitch.spice
.include ../circuits/comparator.spice
.include ../circuits/clockgen.spice
.include ../circuits/biasgen.spice

* The logic's reset is released trst after VDD starts to rise, and the run ends ncal clocks after
* RST falls, so that the loop is seen converting in CAL.
.param tclk=50n tfirst=10n tramp=1u trst=2u ncal=40
.csparam tclk={tclk}
.csparam ncal={ncal}
.csparam vsupply={vdd}
.option reltol=1e-3 trtol=10

* SUPPLY, REFERENCE AND INPUT
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vrefp refp 0 {vref}
rrefp refp vrefp 20
vrefn refn 0 0
rrefn refn vrefn 20
vinp inp0 0 0.5
rinp inp0 inp 100
vinn inn0 0 0.5
rinn inn0 inn 100
rtrim3 vdd trim3 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k

* CLOCK AND LOGIC
* Every digital level is scaled by the ramping VDD, so that no gate sees more than its supply.
vclk clk1 0 pulse(0 1 {tfirst} 100p 100p {tclk/2-100p} {tclk})
bclk clk0 0 v=v(vdd)*v(clk1)
rclk clk0 clk 50
vrstn rstn 0 pwl(0 0 {trst} 0 {trst+100p} 1)
* One threshold for the logic's inputs: with a band between in_low and in_high, an edge that the
* solver resolves finely passes through the unknown state, and the logic counts 0 to X and X to 1
* as two rising edges.
.model tologic adc_bridge(in_low=0.5 in_high=0.5)
.model fromlogic dac_bridge(out_low=0 out_high=1 t_rise=100p t_fall=100p)
.model digital d_cosim simulation="ivlng" sim_args=["powerup_digital.vvp"]
aclk [clk1 rstn doutn] [clk_d rstn_d dout_d] tologic
alogic [clk_d rstn_d dout_d] [rst_d cal_d valid_d] digital
abridge [rst_d cal_d] [rst1 cal1] fromlogic
brst rst0 0 v=v(vdd)*v(rst1)
rrst rst0 rst 50
bcal cal0 0 v=v(vdd)*v(cal1)
rcal cal0 cal 50
bdout doutn 0 v=v(dout)/max(v(vdd), 0.1)

xdut inp inn vrefp vrefn clk rst cal trim3 trim2 trim1 trim0 dout vdd 0 modulator
cdout dout 0 50f

.control
set num_threads=1
save v(vdd) v(clk) v(rst) v(cal) v(dout) v(xdut.vcmi) v(xdut.vocm) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
tran 0.5n 17u

* RST FROM THE LOGIC
meas tran trst_fall when v(rst)=0.54 fall=1
let rst_fall_us = trst_fall*1e6

* BIAS AT THE END OF RST
* Each level is compared with its value at the end of the run.
let tend = trst_fall + ncal*tclk
meas tran vcmi_fall find v(xdut.vcmi) at=$&trst_fall
meas tran vcmi_end find v(xdut.vcmi) at=$&tend
meas tran vocm_fall find v(xdut.vocm) at=$&trst_fall
meas tran vocm_end find v(xdut.vocm) at=$&tend
let vcmi_error_mv = abs(vcmi_fall-vcmi_end)*1e3
let vocm_error_mv = abs(vocm_fall-vocm_end)*1e3

* LOOP IN CAL AFTER RST
let x1 = v(xdut.x1p)-v(xdut.x1n)
let x2 = v(xdut.x2p)-v(xdut.x2n)
meas tran x1_high max x1 from=$&trst_fall to=$&tend
meas tran x1_low min x1 from=$&trst_fall to=$&tend
meas tran x2_high max x2 from=$&trst_fall to=$&tend
meas tran x2_low min x2 from=$&trst_fall to=$&tend
let int1_peak_v = max(x1_high, -x1_low)
let int2_peak_v = max(x2_high, -x2_low)
meas tran cal_high min v(cal) from=$&trst_fall to=$&tend
meas tran ones_time integ v(dout) from=$&trst_fall to=$&tend
let cal_ones_density = ones_time/(ncal*tclk)/vsupply
let cal_high = cal_high/vsupply
print rst_fall_us vcmi_error_mv vocm_error_mv int1_peak_v int2_peak_v cal_high cal_ones_density
.endc
.end
