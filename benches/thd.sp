Inspilo low-pass THD: 2 uA peak at 100 kHz on 1 uA DC of either sign, LPO harmonics
.include spice/inspilo.spice
.include benches/env.sp
.param code=16 vac=0 vstart={vdd} tramp=1n iref27=1u idc=1u
iin cath IIN dc {idc} ac 1 sin({idc} 2u 100k 0 0 0)
.option method=gear
.include benches/trimmed_code.sp
.control
set noaskquit
foreach dc 1u -1u
  alterparam idc=$dc
  reset
  tran 20n 120u

  * project the last ten cycles onto the first five harmonics
  let il = i(vlpo)
  let wt = 2*pi*100e3*time
  let total = 0
  let k = 1
  while k <= 5
    let c = il*cos(k*wt)
    let s = il*sin(k*wt)
    meas tran ck integ c from=20u to=120u
    meas tran sk integ s from=20u to=120u
    let hk = sqrt(ck^2 + sk^2)
    if k = 1
      let h1 = hk
    else
      let total = total + hk^2
    end
    let k = k + 1
  end
  let lp_thd_pct = 100*sqrt(total)/h1
  echo "lp_thd_pct = $&lp_thd_pct"
end
.endc
.end
