OTA DC gain in both integrate loops and output swing, for the model
.include ../circuits/ota.spice

* These are the stage-one and stage-two integrate loops and the swing circuit of ota_ac.sp, without
* the loops that only set margins, and with the gain read at one frequency. Inductors of 1e12 H set
* the DC point of nodes that float in the real circuit, and the controlled sources that close those
* loops are clamped, as there.

.param vcmi=0.30
vdd vdd 0 {vdd}
vcm vcmi 0 {vcmi}
vocm vocm 0 {0.5*vdd}
vrefn vrefn 0 0
von on 0 {vdd}
vof off 0 0

* INT1, INTEGRATE PHASE (P2)
vdd1 vdd1 0 {vdd}
ir1 vdd1 ir1 20u
xo1 a1xn a1xp a1op a1on vocm off on on off off ir1 o1rbp o1rbn vdd1 0 ota
xro1p vdd1 o1rbp 0 rppd w=0.5u l=27u
xro1n o1rbn 0 0 rppd w=0.5u l=27u
via1p a1xp a1yp dc 0 ac 0.5
via1n a1xn a1yn dc 0 ac -0.5
ls1p a1sp vcmi 1e12
ls1n a1sn vcmi 1e12
ex1p a1dp 0 vol='min(max(0.30+0.5*(v(a1op)-v(a1on)), 0), 0.6)'
ex1n a1dn 0 vol='min(max(0.30-0.5*(v(a1op)-v(a1on)), 0), 0.6)'
lx1p a1dp a1xp 1e12
lx1n a1dn a1xn 1e12
em1 a1md 0 vol='min(max(v(xo1.vbn)+5*((v(a1op)+v(a1on))/2-0.5*{vdd}), 0), {vdd})'
lm1 a1md xo1.cmc 1e12
xcoff1p a1sp a1yp cap_cmim w=28.2u l=28.2u
xcoff1n a1sn a1yn cap_cmim w=28.2u l=28.2u
xcs1p a1sp a1bp cap_cmim w=25.8u l=25.8u
xcs1n a1sn a1bn cap_cmim w=25.8u l=25.8u
xdac1p a1bp vdd vrefn 0 sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.7u pd=16.7u
xdac1n a1bn vdd vrefn 0 sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.7u pd=16.7u
xfl1p a1sp vdd a1fp 0 sg13_lv_nmos w=24u l=0.13u ng=4 as=8.16p ad=8.16p ps=50.7u pd=50.7u
xfl1n a1sn vdd a1fn 0 sg13_lv_nmos w=24u l=0.13u ng=4 as=8.16p ad=8.16p ps=50.7u pd=50.7u
xcf1p a1fp a1op cap_cmim w=57.6u l=57.6u
xcf1n a1fn a1on cap_cmim w=57.6u l=57.6u
xtn1p a1op vdd a1tp 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtp1p a1op 0 a1tp vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtn1n a1on vdd a1tn 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtp1n a1on 0 a1tn vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsm1p a1tp a1up cap_cmim w=11.5u l=11.5u
xsm1n a1tn a1un cap_cmim w=11.5u l=11.5u
xst1p a1up vdd vcmi 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xst1n a1un vdd vcmi 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xw1p a1op 0 cap_cmim w=3.7u l=3.7u
xw1n a1on 0 cap_cmim w=3.7u l=3.7u

* INT2, INTEGRATE PHASE (P2)
vdd2 vdd2 0 {vdd}
ir2 vdd2 ir2 5u
xo2 a2xn a2xp a2op a2on vocm off on on off off ir2 o2rbp o2rbn vdd2 0 ota
xro2p vdd2 o2rbp 0 rppd w=0.5u l=108u
xro2n o2rbn 0 0 rppd w=0.5u l=108u
via2p a2xp a2yp dc 0 ac 0.5
via2n a2xn a2yn dc 0 ac -0.5
ex2p a2dp 0 vol='min(max(0.30+0.5*(v(a2op)-v(a2on)), 0), 0.6)'
ex2n a2dn 0 vol='min(max(0.30-0.5*(v(a2op)-v(a2on)), 0), 0.6)'
lx2p a2dp a2xp 1e12
lx2n a2dn a2xn 1e12
em2 a2md 0 vol='min(max(v(xo2.vbn)+5*((v(a2op)+v(a2on))/2-0.5*{vdd}), 0), {vdd})'
lm2 a2md xo2.cmc 1e12
xcf2p a2yp a2op cap_cmim w=16.3u l=16.3u
xcf2n a2yn a2on cap_cmim w=16.3u l=16.3u
xsi2p a2yp vdd a2tp 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsi2n a2yn vdd a2tn 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xci2p a2tp vocm cap_cmim w=11.5u l=11.5u
xci2n a2tn vocm cap_cmim w=11.5u l=11.5u
xsr2p a2yp vdd a2rp 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsr2n a2yn vdd a2rn 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcr2p a2rp vrefn cap_cmim w=8.1u l=8.1u
xcr2n a2rn vrefn cap_cmim w=8.1u l=8.1u
xcmp2p 0 a2op 0 0 sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcmp2n 0 a2on 0 0 sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xw2p a2op 0 cap_cmim w=3.7u l=3.7u
xw2n a2on 0 cap_cmim w=3.7u l=3.7u

* OUTPUT SWING, DC
vdd6 vdd6 0 {vdd}
ir6 vdd6 ir6 20u
vt vt 0 0
xo6 s6p s6n s6op s6on s6cmc s6vbn ir6 o6rbp o6rbn vdd6 0 ota_core
xro6p vdd6 o6rbp 0 rppd w=0.5u l=27u
xro6n o6rbn 0 0 rppd w=0.5u l=27u
es6c s6cmc 0 vol='min(max(v(s6vbn)+10*((v(s6op)+v(s6on))/2-0.5*{vdd}), 0), {vdd})'
es6p s6p 0 vol='min(max(0.30+10*(v(vt)-v(s6op)+v(s6on)), 0), 0.6)'
es6n s6n 0 vol='min(max(0.30-10*(v(vt)-v(s6op)+v(s6on)), 0), 0.6)'

.control
set num_threads=1

* GAIN
ac lin 1 1k 1k
let a1 = db((v(a1op)-v(a1on))/(v(a1xp)-v(a1xn)))
let a2 = db((v(a2op)-v(a2on))/(v(a2xp)-v(a2xn)))
let gain_int1_db = a1
let gain_int2_db = a2
print gain_int1_db gain_int2_db

* SWING
dc vt 0 1.0 0.005
let vod = v(s6op)-v(s6on)
let vid = v(s6p)-v(s6n)
let gdc = deriv(vod)/deriv(vid)
meas dc sw_hi find vod when gdc=100 fall=1
set swing_hi = "$&sw_hi"
dc vt 0 -1.0 -0.005
let vod = v(s6op)-v(s6on)
let vid = v(s6p)-v(s6n)
let gdc = deriv(vod)/deriv(vid)
meas dc sw_lo find vod when gdc=100 fall=1
let sw_hi = $swing_hi
let swing_v = min(-sw_lo, sw_hi)
print swing_v sw_lo sw_hi
.endc
.end
