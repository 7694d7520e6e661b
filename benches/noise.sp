First integrator thermal noise from .noise, an estimate
.include ../circuits/integrator1.spice
.include ../circuits/ota.spice
.include ../circuits/bootswitch.spice
.include ../circuits/biasgen.spice

* In P2 the S/F node and the X node are isolated, so Cf receives Cs[(B2 - B1) + k(X1 - X2)], with
* B the bottom plate of Cs and X the OTA input at the end of each phase, and
* k = 1 + Cin/Coff + Cin/Cs + (Cp/Cs)(1 + Cin/Coff). Cin is all of X's capacitance but Coff, and Cp
* all of the S/F node's but Cs, Coff and Cf. The S switch's noise is stored on Coff in P1 and comes
* back in P2, so it cancels. Each side has its own k, because the drawn sides differ at X and S.

* ngspice has no periodic noise analysis, so each phase is held with its switches frozen and the
* total noise of a node stands for its value at the end of that phase. Each sample is white over
* 0 to fs/2, so 1/64 of it is in band. Noise is integrated from 1 MHz, because CDS removes flicker
* noise, to 100 GHz. Inductors of 1e12 H only set the DC point of nodes that float in each phase.

* the capacitances of each side are measured on the held P2 copy and set before the noise runs
.param csp=1p coffp=1p cinp=0 cpp=0 csn=1p coffn=1p cinn=0 cpn=0 cdrive=1 chold=1
* Charge that one phase leaves on Cf, over Cs. It is the charge on the S side of Cs, Coff and Cp less
* the part that X holds there through the other phase, written out so that S shows its zero weight.
.func cfp(b, s, x) {(s - b) + coffp/csp*(s - x) + cpp/csp*s - (1 + coffp/csp + cpp/csp)*(s - (1 + cinp/coffp)*x)}
.func cfn(b, s, x) {(s - b) + coffn/csn*(s - x) + cpn/csn*s - (1 + coffn/csn + cpn/csn)*(s - (1 + cinn/coffn)*x)}

vdd vdd 0 {vdd}
von on 0 {vdd}
vof off 0 0
vrefp vrefp 0 {vref}
vrefn vrefn 0 0
vinp inp0 0 {vref/2} ac 1
rinp inp0 inp 100
vinn inn0 0 {vref/2}
rinn inn0 inn 100
vcal cal 0 0
rtrim3 vdd trim3 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k
xbias trim3 trim2 trim1 trim0 vcmi vocm ib1 ib2 vdd 0 biasgen
xload1 ib1 ib1 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xload2 ib2 ib2 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* every copy gets its own noiseless 20 uA, since they cannot share IB1
ira vdd ib1a 20u
irb vdd ib1b 20u

* PHASE 1 HELD
* vxap and vxan sit in series with the inductors that hold X at DC, and X is read on their far side.
* At AC both sides are one node. Without them the operating point failed at ss_cold.
xa inp inn vrefp vrefn a1p a1n on off on off off on off on off on cal off vcmia vocm ib1a vdd 0 integrator1
vsa vcmia vcmi 0
ela1 ela1 0 vol='v(xa.xota.vbn)+5*((v(a1p)+v(a1n))/2-v(vocm))'
lla1 ela1 xa.xota.cmc 1e12
lfa1 xa.fp vcmi 1e12
lfa2 xa.fn vcmi 1e12
exa1 exa1 0 vol='v(vcmi)+0.5*(v(a1p)-v(a1n))'
exa2 exa2 0 vol='v(vcmi)-0.5*(v(a1p)-v(a1n))'
lxa1 exa1 xap 1e12
lxa2 exa2 xan 1e12
vxap xap xa.xp 0
vxan xan xa.xn 0

* PHASE 2 HELD, V HIGH
* X and S are driven alike through cdrive, so Coff carries no current and X draws Cin alone. With
* S driven and X still, Cs is read from its own reference source, Coff at X and Cf at the held
* output, and Cp is what S draws beyond them. cdrive and chold then open.
xb inp inn vrefpb vrefnb b1p b1n off on off on on off on off on off cal off vcmi vocm ib1b vdd 0 integrator1
vrefpb vrefpb 0 {vref}
vrefnb vrefnb 0 0
elb1 elb1 0 vol='v(xb.xota.vbn)+5*((v(b1p)+v(b1n))/2-v(vocm))'
llb1 elb1 xb.xota.cmc 1e12
lsb1 xb.sp vcmi 1e12
lsb2 xb.sn vcmi 1e12
exb1 exb1 0 vol='v(vcmi)+0.5*(v(b1p)-v(b1n))'
exb2 exb2 0 vol='v(vcmi)-0.5*(v(b1p)-v(b1n))'
lxb1 exb1 xb.xp 1e12
lxb2 exb2 xb.xn 1e12
cdxp xb.xp dxp {cdrive}
cdxn xb.xn dxn {cdrive}
cdsp xb.sp dsp {cdrive}
cdsn xb.sn dsn {cdrive}
vdxp dxp 0 0 ac 1
vdxn dxn 0 0 ac 1 180
vdsp dsp 0 0 ac 1
vdsn dsn 0 0 ac 1 180
chp b1p hp {chold}
chn b1n hn {chold}
vhp hp 0 0
vhn hn 0 0

* The weight check drives the OTA from inside, as its input pair's own noise does: a differential
* current across the pair's drains, which the loop cancels by moving X and the gates together. A
* source in series with the gate would leave the gate charge out of X's node.
iwp xb.xota.xcore.fn xb.xota.xcore.fp 0 ac 0

* READOUTS
er1p r1p 0 vol='cfp(v(xa.bp), v(xa.sp), v(xap))'
er1 r1 0 vol='cfp(v(xa.bp), v(xa.sp), v(xap)) - cfn(v(xa.bn), v(xa.sn), v(xan))'
er2 r2 0 vol='cfn(v(xb.bn), v(xb.sn), v(xb.xn)) - cfp(v(xb.bp), v(xb.sp), v(xb.xp))'


* START POINT
* With most of each sink on CMC, the held copies found no operating point from the all-zero guess
* on the drawn cells at ss_cold, so the bias outputs and both copies' outputs are seeded.
.nodeset v(vcmi)=0.3 v(vocm)={vdd/2} v(a1p)={vdd/2} v(a1n)={vdd/2} v(b1p)={vdd/2} v(b1n)={vdd/2} v(ib1a)=0.45 v(ib1b)=0.45 v(ib1)=0.45 v(ib2)=0.45

.control
set num_threads=1

* CIN, CS, COFF, CF AND CP
* The outputs are held at AC through chold, so that the OTA does not move them while X is driven.
* Side N is driven at 180 degrees, so its currents are read with the opposite sign.
alter vinp acmag=0
ac lin 1 1e6 1e6
let w = 2*pi*frequency
let cinp = -imag(i(vdxp))/w
let cinn = imag(i(vdxn))/w
set cinp = "$&cinp"
set cinn = "$&cinn"
alter vdxp acmag=0
alter vdxn acmag=0
ac lin 1 1e6 1e6
let w = 2*pi*frequency
let csp = imag(i(vrefpb))/w
let coffp = imag(i(vdxp))/w
let cfp = imag(i(vhp))/w
let cpp = -imag(i(vdsp))/w - csp - coffp - cfp
let csn = -imag(i(vrefnb))/w
let coffn = -imag(i(vdxn))/w
let cfn = -imag(i(vhn))/w
let cpn = imag(i(vdsn))/w - csn - coffn - cfn
set csp = "$&csp"
set coffp = "$&coffp"
set cfp = "$&cfp"
set cpp = "$&cpp"
set csn = "$&csn"
set coffn = "$&coffn"
set cfn = "$&cfn"
set cpn = "$&cpn"
alter vdsp acmag=0
alter vdsn acmag=0
alterparam cinp = $cinp
alterparam csp = $csp
alterparam coffp = $coffp
alterparam cpp = $cpp
alterparam cinn = $cinn
alterparam csn = $csn
alterparam coffn = $coffn
alterparam cpn = $cpn
alterparam cdrive = 1e-21
alterparam chold = 1e-21
reset

* DRIVEN WEIGHT
* The charge on Cf is read as its voltage in each drive, and both drives together give Cs/Cf and
* the weight on X from charge = (Cs/Cf)(B - k X). reset restores every AC source of the deck, so
* the input is turned off again, because it reaches B through the open input switch.
alter vinp acmag=0
alter vdxp acmag=0
alter vdxn acmag=0
alter vdsp acmag=0
alter vdsn acmag=0
alter vrefpb acmag=1
alter vrefnb acmag=1
alter vrefnb acphase=180
ac lin 1 1e6 1e6
let charge_b = real((v(xb.fp) - v(b1p)) - (v(xb.fn) - v(b1n)))
let x_b = real(v(xb.xp) - v(xb.xn))
let b_b = real(v(xb.bp) - v(xb.bn))
set charge_b = "$&charge_b"
set x_b = "$&x_b"
set b_b = "$&b_b"
alter vrefpb acmag=0
alter vrefnb acmag=0
alter iwp acmag=1u
ac lin 1 1e6 1e6
let charge_x = real((v(xb.fp) - v(b1p)) - (v(xb.fn) - v(b1n)))
let x_x = real(v(xb.xp) - v(xb.xn))
let b_x = real(v(xb.bp) - v(xb.bn))
let det = $x_b*b_x - $b_b*x_x
let scale = ($x_b*charge_x - x_x*$charge_b)/det
let weight = ($b_b*charge_x - b_x*$charge_b)/det/scale
set driven_weight = "$&weight"
alter iwp acmag=0
alter vinp acmag=1

* SAMPLES
* Each readout's spectrum is written with every noise source, for its shares by group.
set filetype=ascii
noise v(r1) vinp dec 10 1e6 1e11 1
set r1_total = "$&onoise_total"
setplot previous
write p1_noise.raw
noise v(r2) vinp dec 10 1e6 1e11 1
set r2_total = "$&onoise_total"
setplot previous
write p2_noise.raw
noise v(xa.bp, xa.bn) vinp dec 10 1e6 1e11
set b1_total = "$&onoise_total"
noise v(xb.bp, xb.bn) vinp dec 10 1e6 1e11
set b2_total = "$&onoise_total"
noise v(xa.xp, xa.xn) vinp dec 10 1e6 1e11
set x1_total = "$&onoise_total"
noise v(xb.xp, xb.xn) vinp dec 10 1e6 1e11
set x2_total = "$&onoise_total"

* S SWITCH'S SHARE
* An extracted netlist renumbers the switch, so its share is bounded instead. The whole noise at S
* on side P, weighted at each frequency by the readout's response to S, is taken for each side.
* The product is integrated between points as a power law, as ngspice itself does.
alter vinp acmag=0
alter vsa acmag=1
ac dec 10 1e6 1e11
let weight = mag(v(r1p))^2
set weight_plot = $curplot
alter vsa acmag=0
noise v(xa.sp) vinp dec 10 1e6 1e11
setplot previous
let density = 2*onoise_spectrum^2*{$weight_plot}.weight
let n = length(frequency)
let ratio = real(frequency[1,n-1]/frequency[0,n-2])
let slope = ln(density[1,n-1]/density[0,n-2])/ln(ratio) + 1
let piece = density[0,n-2]*real(frequency[0,n-2])/slope*(ratio^slope - 1)
let s_total = sqrt(mean(piece)*length(piece))
set s_total = "$&s_total"

* S CHECK
* vsa moves S by 1 mV on both sides at once, so it is read on side P alone, where it must move R1
* by nothing. Each point is an operating point of its own, because a DC sweep found no operating
* point on the extracted cells at ss_cold.
op
let r1p_base = v(r1p)
set r1p_base = "$&r1p_base"
alter vsa dc=1m
op
let check_s = (v(r1p) - $r1p_base)/1e-3
set check_s = "$&check_s"
alter vsa dc=0

* FIGURES
* The terms share sources and are correlated within a phase, so the in-band total is taken from
* the two readouts, not from the terms.
* The drive moves the two sides' X alike and opposite, so it sees the mean of their weights.
let cin_p_ff = $cinp*1e15
let cin_n_ff = $cinn*1e15
let cs_p_ff = $csp*1e15
let cs_n_ff = $csn*1e15
let coff_p_ff = $coffp*1e15
let coff_n_ff = $coffn*1e15
let cf_p_ff = $cfp*1e15
let cf_n_ff = $cfn*1e15
let cp_p_ff = $cpp*1e15
let cp_n_ff = $cpn*1e15
let k_p = 1 + $cinp/$coffp + $cinp/$csp + $cpp/$csp*(1 + $cinp/$coffp)
let k_n = 1 + $cinn/$coffn + $cinn/$csn + $cpn/$csn*(1 + $cinn/$coffn)
let k_without_cp = 1 + ($cinp + $cinn)/($coffp + $coffn) + ($cinp + $cinn)/($csp + $csn)
let k = (k_p + k_n)/2
let driven_weight = $driven_weight
let weight_ratio = driven_weight/k
let in_switch_uv = $b1_total*1e6
let dac_switch_uv = $b2_total*1e6
let ota_p1_uv = k*$x1_total*1e6
let ota_p2_uv = k*$x2_total*1e6
let s_switch_uv = $s_total*1e6
let p1_uv = $r1_total*1e6
let p2_uv = $r2_total*1e6
let inband_var = ($r1_total^2 + $r2_total^2)/64
let inband_uv = sqrt(inband_var)*1e6
let thermal_snr_db = 10*log10(0.125/inband_var)
let check_s_mv = $check_s
echo "thermal noise below is an estimate from .noise with the switches held"
print cin_p_ff cin_n_ff cs_p_ff cs_n_ff coff_p_ff coff_n_ff cf_p_ff cf_n_ff cp_p_ff cp_n_ff
print k_without_cp k_p k_n k driven_weight weight_ratio
print in_switch_uv dac_switch_uv ota_p1_uv ota_p2_uv s_switch_uv
print p1_uv p2_uv inband_uv thermal_snr_db
print check_s_mv
.endc
.end
