Inspilo band-pass step response: second positive ringing peak over the first
.include spice/inspilo.spice
.include benches/env.sp
.param code=16 vac=0 vstart={vdd} tramp=1n iref27=1u
iin cath IIN dc 0.5u ac 1 pwl(0 0.5u 2u 0.5u 2.01u 1.5u)
.option method=gear
.include benches/trimmed_code.sp
.control
set noaskquit
tran 2n 8u
let ib = i(vbpo)
meas tran base avg ib from=1u to=2u
let dev = ib - base
let slope = deriv(dev)
meas tran t1 when slope=0 fall=1 from=2.02u
meas tran t2 when slope=0 fall=2 from=2.02u
meas tran p1 find dev at=$&t1
meas tran p2 find dev at=$&t2
let ring_ratio = p2/p1
echo "ring_ratio = $&ring_ratio"
.endc
.end
