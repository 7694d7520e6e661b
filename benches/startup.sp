biasgen start-up from a supply ramp
.include ../circuits/biasgen.spice

* SUPPLY RAMP
vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply vdd 10

* TRIM CODE 8
rtrim3 vdd trim3 10k
rtrim2 trim2 0 10k
rtrim1 trim1 0 10k
rtrim0 trim0 0 10k

xdut trim3 trim2 trim1 trim0 vcmi vocm ib1 ib2 vdd 0 biasgen

* OTA INPUT DIODES
vsense1 ib1 ib1_load 0
vsense2 ib2 ib2_load 0
xload1 ib1_load ib1_load 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xload2 ib2_load ib2_load 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.control
set num_threads=1
save v(supply) v(vdd) v(vcmi) v(vocm) i(vsense1) i(vsense2) i(vsupply)
tran 10n 20u

* FINAL VALUES
let ib1_trace = i(vsense1)*1e6
let ib2_trace = i(vsense2)*1e6
let idd_trace = -i(vsupply)*1e6
meas tran ib1_ua find ib1_trace at=20u
meas tran ib2_ua find ib2_trace at=20u
meas tran vcmi_v find v(vcmi) at=20u
meas tran vocm_v find v(vocm) at=20u
meas tran idd_ua find idd_trace at=20u
meas tran vdd_end find v(supply) at=20u

* START-UP TIME
* A core that never starts ends near zero current, which would pass trivially, so the level is held at 1 uA or more.
let vdd_90 = 0.9*vdd_end
let ib1_90 = 0.9*ib1_ua
if ib1_90 < 1
  let ib1_90 = 1
end
meas tran t_supply when v(vdd)=vdd_90 rise=1
meas tran t_bias when ib1_trace=ib1_90 cross=last
* The current can settle before the supply does, which counts as zero.
let time_us = (t_bias - t_supply)*1e6
if time_us < 0
  let time_us = 0
end
print time_us
.endc
.end
