Inspilo tdac block: share loop start-up with the supply ramp and with IREF arriving late
.param code=16 iref27=1u tlate=60u early=0

* supply ramp
vsup VDD 0 pwl(0 0 10u {vdd})

* PTAT reference as in iref.sp, there from the start or switched in after tlate
iptat 0 ptat pwl(0 {early} {tlate} {early} {tlate+2u} 1m)
rptat ptat 0 1k tc1={1/300.15}
vquiet quiet 0 dc 3.3
gref quiet IREF ptat 0 {iref27}
rref quiet IREF 1g
cref IREF 0 1p

* code pins follow the supply
bd4 D4 0 v=v(VDD)

vd0 D0 0 dc 0
vd1 D1 0 dc 0
vd2 D2 0 dc 0
vd3 D3 0 dc 0

* PMOS receiver sized as in tdac.sp
xmbp vbp vbp VDD VDD sg13_hv_pmos w=0.5u l=4u ng=1 m=1
xrbp1 vbp rbp 0 rhigh w=0.5e-6 l=400e-6 m=1 b=0
xrbp2 rbp 0 0 rhigh w=0.5e-6 l=400e-6 m=1 b=0
xmps iset_s iset_rx VDD VDD sg13_hv_pmos w=16u l=2u ng=2 m=1
xmpsc iset_rx vbp iset_s VDD sg13_hv_pmos w=8u l=1u ng=2 m=1
viset iset_rx ISET 0

vib1 IB1 0 dc 1.5
vib2 IB2 0 dc 1.5

xdut VDD 0 IREF D0 D1 D2 D3 D4 ISET IB1 IB2 tdac

.control
set noaskquit

* ramp the supply with IREF already there
alterparam early = 1m
reset
tran 0.2u 200u uic
let error_mv = abs(v(xdut.vshare) - v(xdut.vgate))*1e3
meas tran ramp_error_mv find error_mv at=200u
meas tran ramp_iset_a find i(viset) at=200u
let ramp_iset_ua = ramp_iset_a*1e6
meas tran ramp_settle_s when error_mv=5 fall=last
let ramp_settle_us = ramp_settle_s*1e6
echo "ramp_iset_ua = $&ramp_iset_ua"
echo "ramp_settle_us = $&ramp_settle_us"

* ramp the supply first and switch IREF in at tlate
alterparam early = 0
reset
tran 0.2u 260u uic
let error_mv = abs(v(xdut.vshare) - v(xdut.vgate))*1e3
meas tran late_error_mv find error_mv at=260u
meas tran late_iset_a find i(viset) at=260u
let late_iset_ua = late_iset_a*1e6
meas tran late_settle_s when error_mv=5 fall=last
let late_settle_us = late_settle_s*1e6 - 60
echo "late_iset_ua = $&late_iset_ua"
echo "late_settle_us = $&late_settle_us"
.endc
.end
