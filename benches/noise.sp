First integrator thermal noise from .noise, an estimate
.include ../circuits/integrator1.spice
.include ../circuits/ota.spice
.include ../circuits/bootswitch.spice
.include ../circuits/biasgen.spice

* ngspice has no periodic noise analysis, so each phase is frozen with its switches held and the
* charge that the phase leaves behind is taken from the total noise of three node combinations:
*   P1 sampling, across Cs (bootstrapped switch, S switch, source resistance)
*   P1 offset storage, across Coff (OTA and Cls loop), which reaches S unchanged in P2
*   P2 transfer, the charge that S and F keep when the Cf switch opens; S and F form an
*   isolated node in P2, so that charge is (Cs + Coff) S - Coff X, referred to the input over Cs
* Each sample is white over 0 to fs/2, so 1/OSR of it falls in band. Integration starts at 1 MHz,
* which leaves out flicker noise (CDS removes it) and less than 1% of the white part.
* Inductors of 1e12 H only set the DC point of nodes that float in each phase.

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
* each held copy gets its own noiseless 20 uA, since both cannot share IB1
ira vdd ib1a 20u
irb vdd ib1b 20u

* PHASE 1 HELD
xa inp inn vrefp vrefn a1p a1n on off on off off on off on off on cal off vcmi vocm ib1a vdd 0 integrator1
ela1 ela1 0 vol='v(xa.xota.vbn)+5*((v(a1p)+v(a1n))/2-v(vocm))'
lla1 ela1 xa.xota.cmc 1e12
lfa1 xa.fp vcmi 1e12
lfa2 xa.fn vcmi 1e12
exa1 exa1 0 vol='v(vcmi)+0.5*(v(a1p)-v(a1n))'
exa2 exa2 0 vol='v(vcmi)-0.5*(v(a1p)-v(a1n))'
lxa1 exa1 xa.xp 1e12
lxa2 exa2 xa.xn 1e12

* PHASE 2 HELD, v = +1
xb inp inn vrefp vrefn b1p b1n off on off on on off on off on off cal off vcmi vocm ib1b vdd 0 integrator1
elb1 elb1 0 vol='v(xb.xota.vbn)+5*((v(b1p)+v(b1n))/2-v(vocm))'
llb1 elb1 xb.xota.cmc 1e12
lsb1 xb.sp vcmi 1e12
lsb2 xb.sn vcmi 1e12
exb1 exb1 0 vol='v(vcmi)+0.5*(v(b1p)-v(b1n))'
exb2 exb2 0 vol='v(vcmi)-0.5*(v(b1p)-v(b1n))'
lxb1 exb1 xb.xp 1e12
lxb2 exb2 xb.xn 1e12

* NOISE READOUT
esamp esamp 0 vol='v(xa.bp)-v(xa.sp)-v(xa.bn)+v(xa.sn)'
estor estor 0 vol='v(xa.sp)-v(xa.xp)-v(xa.sn)+v(xa.xn)'
etran etran 0 vol='((0.8+1.0)*(v(xb.sp)-v(xb.sn))-1.0*(v(xb.xp)-v(xb.xn)))/0.8'

.control
set num_threads=1
op

noise v(esamp) vinp dec 10 1e6 1e11
let total = onoise_total
set sampling = "$&total"
noise v(estor) vinp dec 10 1e6 1e11
let total = onoise_total
set storage = "$&total"
noise v(etran) vinp dec 10 1e6 1e11
let total = onoise_total
set transfer = "$&total"

let sampling_uv = $sampling*1e6
let storage_uv = $storage*1e6
let transfer_uv = $transfer*1e6
let input_var = $sampling^2 + $storage^2 + $transfer^2
let inband_var = input_var/64
let thermal_snr_db = 10*log10(0.125/inband_var)
let inband_uv = sqrt(inband_var)*1e6
echo "thermal noise below is an estimate from .noise with the switches held"
print sampling_uv storage_uv transfer_uv inband_uv thermal_snr_db
.endc
.end
