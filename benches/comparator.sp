Comparator decision time at plus and minus 1 mV
.include ../circuits/comparator.spice

vdd vdd 0 {vdd}
vcm cm 0 {0.5*vdd}
vck ck0 0 pulse(0 {vdd} 10n 100p 100p 22.9n 50n)
rck ck0 ck 50

* MINUS TO PLUS 1 MV
vpa pa cm pwl(0 -0.5m 40n -0.5m 41n 0.5m)
vna na cm pwl(0 0.5m 40n 0.5m 41n -0.5m)
rpa pa pai 1k
rna na nai 1k
xa pai nai ck va vba vdd 0 comparator
cva va 0 50f
cvba vba 0 50f

* PLUS TO MINUS 1 MV
vpb pb cm pwl(0 0.5m 40n 0.5m 41n -0.5m)
vnb nb cm pwl(0 -0.5m 40n -0.5m 41n 0.5m)
rpb pb pbi 1k
rnb nb nbi 1k
xb pbi nbi ck vb vbb vdd 0 comparator
cvb vb 0 50f
cvbb vbb 0 50f

.control
set num_threads=1
tran 10p 100n
meas tran tck when v(ck)={0.5*vdd} rise=2
* A decision that never comes leaves ta or tb at 1 s, which fails the row.
let ta = 1
let tb = 1
meas tran ta when v(va)={0.5*vdd} rise=1 td=55n
meas tran tb when v(vbb)={0.5*vdd} rise=1 td=55n
let resolve_ns = max(ta-tck, tb-tck)*1e9
meas tran va_end find v(va) at=95n
meas tran vb_end find v(vb) at=95n
let decisions_ok = va_end gt vb_end
print resolve_ns decisions_ok
.endc
.end
