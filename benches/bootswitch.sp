bootswitch: bootstrapped input switch, oxide stress and tracking
.include ../circuits/bootswitch.spice

.param vin=1.0

* SUPPLY AND SOURCE
vdd vdd 0 {vdd}
vsrc src 0 {vin}
rsrc src in 100

* CLOCKS
* ck is high from 5.1 to 28.1 ns in every 50 ns period, and p2 stays 1 ns clear of it on both sides
vck ckd 0 pulse(0 {vdd} 5n 0.1n 0.1n 23n 50n)
vckb ckbd 0 pulse({vdd} 0 5n 0.1n 0.1n 23n 50n)
vp2 p2d 0 pulse({vdd} 0 3.9n 0.1n 0.1n 25.2n 50n)
rck ckd ck 50
rckb ckbd ckb 50
rp2 p2d p2 50

xdut in out ck ckb vdd 0 bootswitch

* SAMPLING CAPACITOR
xcs1 out s cap_cmim w=11.5u l=11.5u
xcs2 out s cap_cmim w=11.5u l=11.5u
xcs3 out s cap_cmim w=11.5u l=11.5u
xcs4 out s cap_cmim w=11.5u l=11.5u

* TOP PLATE AND REFERENCE SWITCHES
* The top plate switch is wide so that the plate holds while OUT slews.
* The top plate is also tied to 0.30 V during p2, standing in for the virtual ground, so it never swings below ground.
vcm cm 0 0.3
xmtop s ck cm 0 sg13_lv_nmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xmvg s p2 cm 0 sg13_lv_nmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xmref out p2 0 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* TRACKING ERROR
berror error 0 v=1000*abs(v(out)-v(in))

.save v(error) v(in) v(out) v(ck) v(ckb) v(vdd) v(xdut.gate) v(xdut.top) v(xdut.bot) v(xdut.pgate) v(xdut.mid) v(xdut.hold)

.control
set num_threads=1
tran 20p 155n

meas tran track_error_mv find v(error) at=128n

* MAIN SWITCH STRESS
let gate = v(xdut.gate)
let vlow = (v(in) + v(out) - abs(v(in) - v(out))) / 2
let vgd_in = vecmax(gate - v(in))
let vgd_out = vecmax(gate - v(out))
let vgd_max_v = (vgd_in + vgd_out + abs(vgd_in - vgd_out)) / 2
let vgs_max_v = vecmax(gate - vlow)
let vgb_max_v = vecmax(gate - v(xdut.bot))

* BOOTSTRAP DEVICE STRESS
* The two lists run in step and name every terminal pair of every bootstrap device, bulk included.
let top = v(xdut.top)
let bot = v(xdut.bot)
let pgate = v(xdut.pgate)
let mid = v(xdut.mid)
let hold = v(xdut.hold)
let supply = v(vdd)
let clock = v(ck)
let clockb = v(ckb)
let input = v(in)
let ground = 0 * v(in)
set first = ( top top gate bot bot hold hold mid hold mid bot bot gate gate pgate pgate pgate clock pgate pgate clock clock gate mid clockb )
set second = ( gate supply supply hold ground ground mid ground supply supply gate input input pgate top clock supply supply bot ground bot ground mid clockb ground )
let vpair_max_v = 0
let k = 1
repeat 25
  let stress = vecmax(abs({$first[$&k]} - {$second[$&k]}))
  let vpair_max_v = (vpair_max_v + stress + abs(vpair_max_v - stress)) / 2
  let k = k + 1
end

echo "vgd_max_v = $&vgd_max_v"
echo "vgs_max_v = $&vgs_max_v"
echo "vgb_max_v = $&vgb_max_v"
echo "vpair_max_v = $&vpair_max_v"
.endc
.end
