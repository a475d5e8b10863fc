Inspilo saturation margin of the core and the output stages
.include spice/inspilo.spice
.include benches/env.sp
.param code=0 vac=0 vstart={vdd} tramp=1n iref27=1u idc=0
iin cath IIN dc {idc}
.option method=gear
.control
set noaskquit
set width=4000
foreach c 0 31
  foreach dc -1u 1u
    alterparam code=$c
    alterparam idc=$dc
    reset
    op
    echo "margin case: code $c, input dc $dc"
    show all : vds vdss
  end
end
.endc
.end
