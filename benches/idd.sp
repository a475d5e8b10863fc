Inspilo idle supply current from a transient at the trimmed code
.include spice/inspilo.spice
.include benches/env.sp
.param code=16 vac=0 vstart={vdd} tramp=1n iref27=1u
iin cath IIN dc 0.5u ac 1
.option method=gear
.include benches/trimmed_code.sp
.control
set noaskquit
tran 20n 20u
meas tran isup avg i(vsup) from=10u to=20u
let idd_ua = -isup*1e6
echo "idd_ua = $&idd_ua"
.endc
.end
