First integrator thermal noise from .noise for the model, an estimate
.include ../circuits/integrator1.spice
.include ../circuits/ota.spice
.include ../circuits/bootswitch.spice
.include ../circuits/biasgen.spice

* The circuit is that of noise.sp, check sources included, because without them the operating
* point failed at ss_cold. Its per-term runs, self-checks and OTA-alone run are left out, since the
* model takes only the two readouts. Cf receives Cs[(B2 - B1) + k(X1 - X2)], and each held phase's
* total noise stands for its sample at the end of that phase.
.param cs=1p coff=1p cin=0 cdrive=1 ota_alone=0
* Charge that one phase leaves on Cf, over Cs. It is the charge on the S side of Cs and Coff less
* the part that X holds there through the other phase, written out so that S shows its zero weight.
.func cf(b, s, x) {(s - b) + coff/cs*(s - x) - (1 + coff/cs)*(s - (1 + cin/coff)*x)}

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
* X and the OTA input are one net inside integrator1, so the X check source sits in series with
* the inductor that holds X at DC, and X is read on its far side. At AC both sides are one node.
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
* X and S are driven alike through cdrive, so Coff carries no current and X draws Cin alone. Cs
* is read from its own reference source, and Coff with S driven and X still. cdrive then opens.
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

* READOUTS
er1p r1p 0 vol='cf(v(xa.bp), v(xa.sp), v(xap))'
er1 r1 0 vol='cf(v(xa.bp), v(xa.sp), v(xap)) - cf(v(xa.bn), v(xa.sn), v(xan))'
er2 r2 0 vol='cf(v(xb.bn), v(xb.sn), v(xb.xn)) - cf(v(xb.bp), v(xb.sp), v(xb.xp))'

.control
set num_threads=1

* CIN, CS AND COFF
alter vinp acmag=0
ac lin 1 1e6 1e6
let cin = -imag(i(vdxp))/(2*pi*frequency)
let cs = imag(i(vrefpb))/(2*pi*frequency)
set cin_value = "$&cin"
set cs_value = "$&cs"
alter vdxp acmag=0
alter vdxn acmag=0
ac lin 1 1e6 1e6
let coff = imag(i(vdxp))/(2*pi*frequency)
set coff_value = "$&coff"
alterparam cin = $cin_value
alterparam cs = $cs_value
alterparam coff = $coff_value
alterparam cdrive = 1e-21
reset

* SAMPLES
noise v(r1) vinp dec 10 1e6 1e11
set r1_total = "$&onoise_total"
noise v(r2) vinp dec 10 1e6 1e11
set r2_total = "$&onoise_total"

* FIGURES
let p1_uv = $r1_total*1e6
let p2_uv = $r2_total*1e6
let inband_var = ($r1_total^2 + $r2_total^2)/64
let inband_uv = sqrt(inband_var)*1e6
let thermal_snr_db = 10*log10(0.125/inband_var)
echo "thermal noise below is an estimate from .noise with the switches held"
print p1_uv p2_uv inband_uv thermal_snr_db
.endc
.end
