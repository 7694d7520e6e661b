OTA loop gain in both integrators, common-mode loops and output swing
.include ../circuits/ota.spice

* Each loop is broken at the OTA input (or at the CMFB node) and measured by double injection
* (Middlebrook), so the loading of both sides is kept. The integrator networks below repeat the
* capacitor and switch sizes of the first and second integrator. Inductors of 1e12 H only set the
* DC point of nodes that are floating in the real circuit and are open at every AC frequency used. The
* controlled sources that close those DC loops are clamped to a sane range, because with the boosted
* OTA's gain an unclamped loop let the operating point wander to rail states and fail.
* The three differential loops use the whole ota cell with its clocks held, so they take the drawn
* OTA once it is extracted. Their CMC node is reached inside the cell. The common-mode, booster and
* swing copies are built from the OTA's subcircuits, because their loops open inside the cell, so
* they stay on the schematic.

.param vcmi=0.30
vdd vdd 0 {vdd}
vcm vcmi 0 {vcmi}
vocm vocm 0 {0.5*vdd}
vrefn vrefn 0 0
von on 0 {vdd}
vof off 0 0

* INT1, INTEGRATE PHASE (P2), DIFFERENTIAL LOOP
vdd1 vdd1 0 {vdd}
ir1 vdd1 ir1 20u
xo1 a1xn a1xp a1op a1on vocm off on on off off ir1 o1rbp o1rbn vdd1 0 ota
xro1p vdd1 o1rbp 0 rppd w=0.5u l=27u
xro1n o1rbn 0 0 rppd w=0.5u l=27u
via1p a1xp a1yp dc 0 ac 0.5
via1n a1xn a1yn dc 0 ac -0.5
iia1p 0 a1xp dc 0 ac 0
iia1n 0 a1xn dc 0 ac 0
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

* INT1, OFFSET-STORAGE PHASE (P1), DIFFERENTIAL LOOP
vdd3 vdd3 0 {vdd}
ir3 vdd3 ir3 20u
xo3 a3xn a3xp a3op a3on vocm on off off on off ir3 o3rbp o3rbn vdd3 0 ota
xro3p vdd3 o3rbp 0 rppd w=0.5u l=27u
xro3n o3rbn 0 0 rppd w=0.5u l=27u
via3p a3xp a3yp dc 0 ac 0.5
via3n a3xn a3yn dc 0 ac -0.5
iia3p 0 a3xp dc 0 ac 0
iia3n 0 a3xn dc 0 ac 0
ex3p a3dp 0 vol='min(max(0.30+0.5*(v(a3op)-v(a3on)), 0), 0.6)'
ex3n a3dn 0 vol='min(max(0.30-0.5*(v(a3op)-v(a3on)), 0), 0.6)'
lx3p a3dp a3xp 1e12
lx3n a3dn a3xn 1e12
em3 a3md 0 vol='min(max(v(xo3.vbn)+5*((v(a3op)+v(a3on))/2-0.5*{vdd}), 0), {vdd})'
lm3 a3md xo3.cmc 1e12
lf3p a3fp vcmi 1e12
lf3n a3fn vcmi 1e12
lc3p a3cp vcmi 1e12
lc3n a3cn vcmi 1e12
xcoff3p a3sp a3yp cap_cmim w=28.2u l=28.2u
xcoff3n a3sn a3yn cap_cmim w=28.2u l=28.2u
xhs3p a3sp vdd vcmi 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xhs3n a3sn vdd vcmi 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcs3p a3sp vocm cap_cmim w=25.8u l=25.8u
xcs3n a3sn vocm cap_cmim w=25.8u l=25.8u
xfl3p a3sp 0 a3fp 0 sg13_lv_nmos w=24u l=0.13u ng=4 as=8.16p ad=8.16p ps=50.7u pd=50.7u
xfl3n a3sn 0 a3fn 0 sg13_lv_nmos w=24u l=0.13u ng=4 as=8.16p ad=8.16p ps=50.7u pd=50.7u
xcf3p a3fp a3op cap_cmim w=57.6u l=57.6u
xcf3n a3fn a3on cap_cmim w=57.6u l=57.6u
xlx3p a3yp vdd a3cp 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlx3n a3yn vdd a3cn 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcls3p a3cp a3lp cap_cmim w=28.2u l=28.2u
xcls3n a3cn a3ln cap_cmim w=28.2u l=28.2u
xln3p a3lp vdd a3op 0 sg13_lv_nmos w=16u l=0.5u ng=2 as=5.44p ad=5.44p ps=33.4u pd=33.4u
xlp3p a3lp 0 a3op vdd sg13_lv_pmos w=32u l=0.5u ng=4 as=10.9p ad=10.9p ps=66.7u pd=66.7u
xln3n a3ln vdd a3on 0 sg13_lv_nmos w=16u l=0.5u ng=2 as=5.44p ad=5.44p ps=33.4u pd=33.4u
xlp3n a3ln 0 a3on vdd sg13_lv_pmos w=32u l=0.5u ng=4 as=10.9p ad=10.9p ps=66.7u pd=66.7u
xw3p a3op 0 cap_cmim w=3.7u l=3.7u
xw3n a3on 0 cap_cmim w=3.7u l=3.7u

* INT2, INTEGRATE PHASE (P2), DIFFERENTIAL LOOP
vdd2 vdd2 0 {vdd}
ir2 vdd2 ir2 5u
xo2 a2xn a2xp a2op a2on vocm off on on off off ir2 o2rbp o2rbn vdd2 0 ota
xro2p vdd2 o2rbp 0 rppd w=0.5u l=108u
xro2n o2rbn 0 0 rppd w=0.5u l=108u
via2p a2xp a2yp dc 0 ac 0.5
via2n a2xn a2yn dc 0 ac -0.5
iia2p 0 a2xp dc 0 ac 0
iia2n 0 a2xn dc 0 ac 0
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

* COMMON-MODE LOOPS, BROKEN AT THE CMFB NODE
* Each copy is the differential one above with its input pair held at VCMI and the CMC node opened.
vdd4 vdd4 0 {vdd}
ir4 vdd4 ir4 20u
xo4 vcmi vcmi c4op c4on c4x c4vbn ir4 o4rbp o4rbn vdd4 0 ota_core
xro4p vdd4 o4rbp 0 rppd w=0.5u l=27u
xro4n o4rbn 0 0 rppd w=0.5u l=27u
xc4 c4op c4on c4y vocm c4vbn off on on off off vdd 0 ota_cmfb
vic4 c4x c4y dc 0 ac 1
iic4 0 c4x dc 0 ac 0
ec4 c4d 0 vol='min(max(v(c4vbn)+5*((v(c4op)+v(c4on))/2-0.5*{vdd}), 0), {vdd})'
lc4 c4d c4x 1e12
xl4p c4op c4fp cap_cmim w=50.8u l=50.8u
xl4n c4on c4fn cap_cmim w=50.8u l=50.8u
xg4p c4fp 0 cap_cmim w=28.2u l=28.2u
xg4n c4fn 0 cap_cmim w=28.2u l=28.2u
lg4p c4fp 0 1e12
lg4n c4fn 0 1e12
xt4p c4op 0 cap_cmim w=11.5u l=11.5u
xt4n c4on 0 cap_cmim w=11.5u l=11.5u

vdd5 vdd5 0 {vdd}
ir5 vdd5 ir5 5u
xo5 vcmi vcmi c5op c5on c5x c5vbn ir5 o5rbp o5rbn vdd5 0 ota_core
xro5p vdd5 o5rbp 0 rppd w=0.5u l=108u
xro5n o5rbn 0 0 rppd w=0.5u l=108u
xc5 c5op c5on c5y vocm c5vbn off on on off off vdd 0 ota_cmfb
vic5 c5x c5y dc 0 ac 1
iic5 0 c5x dc 0 ac 0
ec5 c5d 0 vol='min(max(v(c5vbn)+5*((v(c5op)+v(c5on))/2-0.5*{vdd}), 0), {vdd})'
lc5 c5d c5x 1e12
xl5p c5op c5fp cap_cmim w=16.3u l=16.3u
xl5n c5on c5fn cap_cmim w=16.3u l=16.3u
xg5p c5fp 0 cap_cmim w=19.1u l=19.1u
xg5n c5fn 0 cap_cmim w=19.1u l=19.1u
lg5p c5fp 0 1e12
lg5n c5fn 0 1e12


* BOOSTER LOOPS, EACH BROKEN AT ONE BOOSTER OUTPUT
* The OTA is built here from its own bias, main and booster subcircuits, so that the loop of one
* booster on side 1 can be opened at the cascode gate. Each copy's main loop is closed by the clamped
* 0.5 V/V source that sets X, with Cf and the wire load on the outputs, not by the whole integrator
* network, so these margins approximate the booster loops in the integrators.
xbk1 ir7 k1vbp k1vbpc k1vbnc k1vbn k1vrn k1vrp bk1rbp bk1rbn vdd7 0 ota_bias
xrbk1p vdd7 bk1rbp 0 rppd w=0.5u l=27u
xrbk1n bk1rbn 0 0 rppd w=0.5u l=27u
xmk1 k1xn k1xp k1op k1on k1cmc k1vbn k1vbp k1gn1 k1gn2 k1gp1 k1gp2 k1fn k1fp k1tn k1tp vdd7 0 ota_main
xn1k1 k1fn k1vrn k1bo k1vbp k1vbn k1vbnc vdd7 0 ota_boostn
xn2k1 k1fp k1vrn k1gn2 k1vbp k1vbn k1vbnc vdd7 0 ota_boostn
xp1k1 k1tn k1vrp k1gp1 k1vbp k1vbn k1vbpc vdd7 0 ota_boostp
xp2k1 k1tp k1vrp k1gp2 k1vbp k1vbn k1vbpc vdd7 0 ota_boostp
vkk1 k1gn1 k1bo dc 0 ac 1
ikk1 0 k1gn1 dc 0 ac 0
vddk1 vdd7 0 {vdd}
irk1 vdd7 ir7 20u
xck1 k1op k1on k1cmc vocm k1vbn off on on off off vdd 0 ota_cmfb
ek1p k1xp 0 vol='min(max(0.30+0.5*(v(k1op)-v(k1on)), 0), 0.6)'
ek1n k1xn 0 vol='min(max(0.30-0.5*(v(k1op)-v(k1on)), 0), 0.6)'
ek1m k1md 0 vol='min(max(v(k1vbn)+5*((v(k1op)+v(k1on))/2-0.5*{vdd}), 0), {vdd})'
lk1m k1md k1cmc 1e12
xcfk1p k1xp k1op cap_cmim w=57.6u l=57.6u
xcfk1n k1xn k1on cap_cmim w=57.6u l=57.6u
xwk1p k1op 0 cap_cmim w=3.7u l=3.7u
xwk1n k1on 0 cap_cmim w=3.7u l=3.7u

xbk2 ir8 k2vbp k2vbpc k2vbnc k2vbn k2vrn k2vrp bk2rbp bk2rbn vdd8 0 ota_bias
xrbk2p vdd8 bk2rbp 0 rppd w=0.5u l=27u
xrbk2n bk2rbn 0 0 rppd w=0.5u l=27u
xmk2 k2xn k2xp k2op k2on k2cmc k2vbn k2vbp k2gn1 k2gn2 k2gp1 k2gp2 k2fn k2fp k2tn k2tp vdd8 0 ota_main
xn1k2 k2fn k2vrn k2gn1 k2vbp k2vbn k2vbnc vdd8 0 ota_boostn
xn2k2 k2fp k2vrn k2gn2 k2vbp k2vbn k2vbnc vdd8 0 ota_boostn
xp1k2 k2tn k2vrp k2bo k2vbp k2vbn k2vbpc vdd8 0 ota_boostp
xp2k2 k2tp k2vrp k2gp2 k2vbp k2vbn k2vbpc vdd8 0 ota_boostp
vkk2 k2gp1 k2bo dc 0 ac 1
ikk2 0 k2gp1 dc 0 ac 0
vddk2 vdd8 0 {vdd}
irk2 vdd8 ir8 20u
xck2 k2op k2on k2cmc vocm k2vbn off on on off off vdd 0 ota_cmfb
ek2p k2xp 0 vol='min(max(0.30+0.5*(v(k2op)-v(k2on)), 0), 0.6)'
ek2n k2xn 0 vol='min(max(0.30-0.5*(v(k2op)-v(k2on)), 0), 0.6)'
ek2m k2md 0 vol='min(max(v(k2vbn)+5*((v(k2op)+v(k2on))/2-0.5*{vdd}), 0), {vdd})'
lk2m k2md k2cmc 1e12
xcfk2p k2xp k2op cap_cmim w=57.6u l=57.6u
xcfk2n k2xn k2on cap_cmim w=57.6u l=57.6u
xwk2p k2op 0 cap_cmim w=3.7u l=3.7u
xwk2n k2on 0 cap_cmim w=3.7u l=3.7u

xbk3 ir9 k3vbp k3vbpc k3vbnc k3vbn k3vrn k3vrp bk3rbp bk3rbn vdd9 0 ota_bias
xrbk3p vdd9 bk3rbp 0 rppd w=0.5u l=108u
xrbk3n bk3rbn 0 0 rppd w=0.5u l=108u
xmk3 k3xn k3xp k3op k3on k3cmc k3vbn k3vbp k3gn1 k3gn2 k3gp1 k3gp2 k3fn k3fp k3tn k3tp vdd9 0 ota_main
xn1k3 k3fn k3vrn k3bo k3vbp k3vbn k3vbnc vdd9 0 ota_boostn
xn2k3 k3fp k3vrn k3gn2 k3vbp k3vbn k3vbnc vdd9 0 ota_boostn
xp1k3 k3tn k3vrp k3gp1 k3vbp k3vbn k3vbpc vdd9 0 ota_boostp
xp2k3 k3tp k3vrp k3gp2 k3vbp k3vbn k3vbpc vdd9 0 ota_boostp
vkk3 k3gn1 k3bo dc 0 ac 1
ikk3 0 k3gn1 dc 0 ac 0
vddk3 vdd9 0 {vdd}
irk3 vdd9 ir9 5u
xck3 k3op k3on k3cmc vocm k3vbn off on on off off vdd 0 ota_cmfb
ek3p k3xp 0 vol='min(max(0.30+0.5*(v(k3op)-v(k3on)), 0), 0.6)'
ek3n k3xn 0 vol='min(max(0.30-0.5*(v(k3op)-v(k3on)), 0), 0.6)'
ek3m k3md 0 vol='min(max(v(k3vbn)+5*((v(k3op)+v(k3on))/2-0.5*{vdd}), 0), {vdd})'
lk3m k3md k3cmc 1e12
xcfk3p k3xp k3op cap_cmim w=16.3u l=16.3u
xcfk3n k3xn k3on cap_cmim w=16.3u l=16.3u
xcmpk3p 0 k3op 0 0 sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcmpk3n 0 k3on 0 0 sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xwk3p k3op 0 cap_cmim w=3.7u l=3.7u
xwk3n k3on 0 cap_cmim w=3.7u l=3.7u

xbk4 ir10 k4vbp k4vbpc k4vbnc k4vbn k4vrn k4vrp bk4rbp bk4rbn vdd10 0 ota_bias
xrbk4p vdd10 bk4rbp 0 rppd w=0.5u l=108u
xrbk4n bk4rbn 0 0 rppd w=0.5u l=108u
xmk4 k4xn k4xp k4op k4on k4cmc k4vbn k4vbp k4gn1 k4gn2 k4gp1 k4gp2 k4fn k4fp k4tn k4tp vdd10 0 ota_main
xn1k4 k4fn k4vrn k4gn1 k4vbp k4vbn k4vbnc vdd10 0 ota_boostn
xn2k4 k4fp k4vrn k4gn2 k4vbp k4vbn k4vbnc vdd10 0 ota_boostn
xp1k4 k4tn k4vrp k4bo k4vbp k4vbn k4vbpc vdd10 0 ota_boostp
xp2k4 k4tp k4vrp k4gp2 k4vbp k4vbn k4vbpc vdd10 0 ota_boostp
vkk4 k4gp1 k4bo dc 0 ac 1
ikk4 0 k4gp1 dc 0 ac 0
vddk4 vdd10 0 {vdd}
irk4 vdd10 ir10 5u
xck4 k4op k4on k4cmc vocm k4vbn off on on off off vdd 0 ota_cmfb
ek4p k4xp 0 vol='min(max(0.30+0.5*(v(k4op)-v(k4on)), 0), 0.6)'
ek4n k4xn 0 vol='min(max(0.30-0.5*(v(k4op)-v(k4on)), 0), 0.6)'
ek4m k4md 0 vol='min(max(v(k4vbn)+5*((v(k4op)+v(k4on))/2-0.5*{vdd}), 0), {vdd})'
lk4m k4md k4cmc 1e12
xcfk4p k4xp k4op cap_cmim w=16.3u l=16.3u
xcfk4n k4xn k4on cap_cmim w=16.3u l=16.3u
xcmpk4p 0 k4op 0 0 sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcmpk4n 0 k4on 0 0 sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xwk4p k4op 0 cap_cmim w=3.7u l=3.7u
xwk4n k4on 0 cap_cmim w=3.7u l=3.7u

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
op
let ota1_ua = -i(vdd1)*1e6
let ota2_ua = -i(vdd2)*1e6
echo "ota1_current_ua = $&ota1_ua"
echo "ota2_current_ua = $&ota2_ua"

* voltage injection
ac dec 40 1k 10g
* current injection
alter via1p acmag=0
alter via1n acmag=0
alter via3p acmag=0
alter via3n acmag=0
alter via2p acmag=0
alter via2n acmag=0
alter vic4 acmag=0
alter vic5 acmag=0
alter vkk1 acmag=0
alter vkk2 acmag=0
alter vkk3 acmag=0
alter vkk4 acmag=0
alter iia1p acmag=0.5
alter iia1n acmag=-0.5
alter iia3p acmag=0.5
alter iia3n acmag=-0.5
alter iia2p acmag=0.5
alter iia2n acmag=-0.5
alter iic4 acmag=1
alter iic5 acmag=1
alter ikk1 acmag=1
alter ikk2 acmag=1
alter ikk3 acmag=1
alter ikk4 acmag=1
ac dec 40 1k 10g

* loop gain T = (Tv - k)/(1 + k), k = (1 + Tv)/(1 + r)
let tv1 = -(ac1.v(a1yp)-ac1.v(a1yn))/(ac1.v(a1xp)-ac1.v(a1xn))
let r1 = (i(via1p)-i(via1n))/(1-(i(via1p)-i(via1n)))
let k1 = (1+tv1)/(1+r1)
let t1 = (tv1-k1)/(1+k1)
let tv3 = -(ac1.v(a3yp)-ac1.v(a3yn))/(ac1.v(a3xp)-ac1.v(a3xn))
let r3 = (i(via3p)-i(via3n))/(1-(i(via3p)-i(via3n)))
let k3 = (1+tv3)/(1+r3)
let t3 = (tv3-k3)/(1+k3)
let tv2 = -(ac1.v(a2yp)-ac1.v(a2yn))/(ac1.v(a2xp)-ac1.v(a2xn))
let r2 = (i(via2p)-i(via2n))/(1-(i(via2p)-i(via2n)))
let k2 = (1+tv2)/(1+r2)
let t2 = (tv2-k2)/(1+k2)
let tv4 = -ac1.v(c4y)/ac1.v(c4x)
let r4 = i(vic4)/(1-i(vic4))
let k4 = (1+tv4)/(1+r4)
let t4 = (tv4-k4)/(1+k4)
let tv5 = -ac1.v(c5y)/ac1.v(c5x)
let r5 = i(vic5)/(1-i(vic5))
let k5 = (1+tv5)/(1+r5)
let t5 = (tv5-k5)/(1+k5)

let tvk1 = -ac1.v(k1bo)/ac1.v(k1gn1)
let rk1 = i(vkk1)/(1-i(vkk1))
let kkk1 = (1+tvk1)/(1+rk1)
let tk1 = (tvk1-kkk1)/(1+kkk1)
let tvk2 = -ac1.v(k2bo)/ac1.v(k2gp1)
let rk2 = i(vkk2)/(1-i(vkk2))
let kkk2 = (1+tvk2)/(1+rk2)
let tk2 = (tvk2-kkk2)/(1+kkk2)
let tvk3 = -ac1.v(k3bo)/ac1.v(k3gn1)
let rk3 = i(vkk3)/(1-i(vkk3))
let kkk3 = (1+tvk3)/(1+rk3)
let tk3 = (tvk3-kkk3)/(1+kkk3)
let tvk4 = -ac1.v(k4bo)/ac1.v(k4gp1)
let rk4 = i(vkk4)/(1-i(vkk4))
let kkk4 = (1+tvk4)/(1+rk4)
let tk4 = (tvk4-kkk4)/(1+kkk4)

* OTA gain under load, from the voltage-injection run
let a1 = db((ac1.v(a1op)-ac1.v(a1on))/(ac1.v(a1xp)-ac1.v(a1xn)))
let a2 = db((ac1.v(a2op)-ac1.v(a2on))/(ac1.v(a2xp)-ac1.v(a2xn)))
meas ac gain_int1_db find a1 at=1e3
meas ac gain_int2_db find a2 at=1e3

let t1db = db(t1)
let t1ph = 180/pi*cph(t1)
let t2db = db(t2)
let t2ph = 180/pi*cph(t2)
let t3db = db(t3)
let t3ph = 180/pi*cph(t3)
let t4db = db(t4)
let t4ph = 180/pi*cph(t4)
let t5db = db(t5)
let t5ph = 180/pi*cph(t5)
meas ac fc_int1 when t1db=0 fall=1
meas ac ph_int1 find t1ph when t1db=0 fall=1
meas ac fc_int2 when t2db=0 fall=1
meas ac ph_int2 find t2ph when t2db=0 fall=1
meas ac fc_cds when t3db=0 fall=1
meas ac ph_cds find t3ph when t3db=0 fall=1
meas ac fc_cm1 when t4db=0 fall=1
meas ac ph_cm1 find t4ph when t4db=0 fall=1
meas ac fc_cm2 when t5db=0 fall=1
meas ac ph_cm2 find t5ph when t5db=0 fall=1
let tk1db = db(tk1)
let tk1ph = 180/pi*cph(tk1)
meas ac fc_k1 when tk1db=0 fall=1
meas ac ph_k1 find tk1ph when tk1db=0 fall=1
let tk2db = db(tk2)
let tk2ph = 180/pi*cph(tk2)
meas ac fc_k2 when tk2db=0 fall=1
meas ac ph_k2 find tk2ph when tk2db=0 fall=1
let tk3db = db(tk3)
let tk3ph = 180/pi*cph(tk3)
meas ac fc_k3 when tk3db=0 fall=1
meas ac ph_k3 find tk3ph when tk3db=0 fall=1
let tk4db = db(tk4)
let tk4ph = 180/pi*cph(tk4)
meas ac fc_k4 when tk4db=0 fall=1
meas ac ph_k4 find tk4ph when tk4db=0 fall=1

* BOOSTER LOOPS
* Each booster must cross over above the main loop it sits in and stay well damped.
let pm_boost_n1_deg = 180+ph_k1
let pm_boost_p1_deg = 180+ph_k2
let pm_boost_n2_deg = 180+ph_k3
let pm_boost_p2_deg = 180+ph_k4
let pm_boost_deg = min(min(pm_boost_n1_deg, pm_boost_p1_deg), min(pm_boost_n2_deg, pm_boost_p2_deg))
let ugf_boost_n1_mhz = fc_k1/1e6
let ugf_boost_p1_mhz = fc_k2/1e6
let ugf_boost_n2_mhz = fc_k3/1e6
let ugf_boost_p2_mhz = fc_k4/1e6
let boost_ratio_1 = min(fc_k1, fc_k2)/fc_int1
let boost_ratio_2 = min(fc_k3, fc_k4)/fc_int2
let boost_ugf_ratio = min(boost_ratio_1, boost_ratio_2)
print pm_boost_n1_deg pm_boost_p1_deg pm_boost_n2_deg pm_boost_p2_deg pm_boost_deg
print ugf_boost_n1_mhz ugf_boost_p1_mhz ugf_boost_n2_mhz ugf_boost_p2_mhz boost_ugf_ratio

* INPUT CAPACITANCE AT X
* Taken from the stage-one integrate loop at 1 MHz, per side, for differential drive.
let yin = (ac1.i(via1p)-ac1.i(via1n))/(ac1.v(a1xp)-ac1.v(a1xn))
let cin = abs(imag(yin))/(2*pi*frequency)
meas ac cin_x find cin at=1e6
let cin_ff = cin_x*1e15
print cin_ff
let pm_int1_deg = 180+ph_int1
let pm_int2_deg = 180+ph_int2
let pm_cds_deg = 180+ph_cds
let pm_cm1 = 180+ph_cm1
let pm_cm2 = 180+ph_cm2
let pm_cmfb_deg = min(pm_cm1, pm_cm2)
let ugf_int1_mhz = fc_int1/1e6
let ugf_int2_mhz = fc_int2/1e6
let ugf_cds_mhz = fc_cds/1e6
print gain_int1_db gain_int2_db pm_int1_deg pm_int2_deg pm_cds_deg pm_cmfb_deg
print ugf_int1_mhz ugf_int2_mhz ugf_cds_mhz pm_cm1 pm_cm2

* swing: output range over which the incremental gain stays at 40 dB
* Both sweeps start from the balanced point, where the operating point is found.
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
