Inspilo start-up from the supply ramp with residual input DC of either sign and none
.include spice/inspilo.spice
.include benches/env.sp
.param code=16 vac=0 vstart=0 tramp=20u iref27=1u idc=1u
iin cath IIN dc {idc}
.option method=gear
.control
set noaskquit
foreach dc 1u 0 -1u
  alterparam idc=$dc
  reset
  save v(VDD) v(xdut.vmid) v(xdut.nodea) v(IIN) i(vlpo) i(vbpo)
  tran 5n 150u 0 5n

  * settled state at the end of the run
  meas tran vsupply find v(VDD) at=150u
  meas tran vmid find v(xdut.vmid) at=150u
  meas tran va find v(xdut.nodea) at=150u
  meas tran vb find v(IIN) at=150u
  meas tran ilpo avg i(vlpo) from=140u to=150u
  meas tran ibpo avg i(vbpo) from=140u to=150u
  let vmid_ratio = vmid/vsupply
  let x_spread_mv = 1000*max(abs(va - vmid), abs(vb - vmid))
  let lpo_ua = ilpo*1e6
  let bpo_ua = ibpo*1e6
  echo "vmid_ratio = $&vmid_ratio"
  echo "x_spread_mv = $&x_spread_mv"
  echo "lpo_ua = $&lpo_ua"
  echo "bpo_ua = $&bpo_ua"
  destroy all
end
.endc
.end
