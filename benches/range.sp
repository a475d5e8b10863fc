Inspilo trim range: f0 at codes 2, 16 and 29 from the BPO peak
.include spice/inspilo.spice
.include benches/env.sp
.param code=16 vac=0 vstart={vdd} tramp=1n iref27=1u
iin cath IIN dc 0.5u ac 1
.option method=gear
.control
set noaskquit
foreach c 2 16 29
  alterparam code=$c
  reset
  ac dec 400 300k 3meg
  let gain = mag(i(vbpo))
  let slope = deriv(gain)
  meas ac fpk when slope=0 fall=1
  let fk = fpk/1000
  if $c = 2
    echo "f0_code2_khz = $&fk"
  end
  if $c = 16
    echo "f0_mid_khz = $&fk"
  end
  if $c = 29
    echo "f0_code29_khz = $&fk"
  end
  destroy all
end
.endc
.end
