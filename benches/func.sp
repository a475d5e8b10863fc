Inspilo whole macro from power-up: 1 MHz pilot, BPO over the input after 150 us
.include spice/inspilo.spice
.include benches/env.sp
.param code=16 vac=0 vstart=0 tramp=20u iref27=1u
iin cath IIN dc 1u sin(1u 1u 1meg 0 0 0)
.option method=gear
.control
set noaskquit
tran 10n 160u
let ib = i(vbpo)
let wt = 2*pi*1e6*time
let ic = ib*cos(wt)
let is = ib*sin(wt)
meas tran ci integ ic from=150u to=160u
meas tran si integ is from=150u to=160u
let amp = sqrt(ci^2 + si^2)/5u
let pilot_gain_db = 20*log10(amp/1u)
echo "pilot_gain_db = $&pilot_gain_db"
.endc
.end
