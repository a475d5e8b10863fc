* Inspilo macro with its supply, reference and code pins

* supply, with an optional power-up ramp
vsup VDD 0 dc {vdd} ac {vac} pwl(0 {vstart} {tramp} {vdd})

* reference input
.include iref.sp

* trim code pins through 1 kOhm, ramping with the supply
vd0 d0s 0 dc {vdd*(floor(code/1)-2*floor(code/2))} pwl(0 {vstart*(floor(code/1)-2*floor(code/2))} {tramp} {vdd*(floor(code/1)-2*floor(code/2))})
vd1 d1s 0 dc {vdd*(floor(code/2)-2*floor(code/4))} pwl(0 {vstart*(floor(code/2)-2*floor(code/4))} {tramp} {vdd*(floor(code/2)-2*floor(code/4))})
vd2 d2s 0 dc {vdd*(floor(code/4)-2*floor(code/8))} pwl(0 {vstart*(floor(code/4)-2*floor(code/8))} {tramp} {vdd*(floor(code/4)-2*floor(code/8))})
vd3 d3s 0 dc {vdd*(floor(code/8)-2*floor(code/16))} pwl(0 {vstart*(floor(code/8)-2*floor(code/16))} {tramp} {vdd*(floor(code/8)-2*floor(code/16))})
vd4 d4s 0 dc {vdd*(floor(code/16)-2*floor(code/32))} pwl(0 {vstart*(floor(code/16)-2*floor(code/32))} {tramp} {vdd*(floor(code/16)-2*floor(code/32))})
rd0 d0s D0 1k
rd1 d1s D1 1k
rd2 d2s D2 1k
rd3 d3s D3 1k
rd4 d4s D4 1k

xdut VDD 0 IIN LPO BPO IREF D0 D1 D2 D3 D4 inspilo

* start the operating point near mid-rail, because node A has no DC path of its own
* and ngspice's fallback transient op stops before the 20 us vmid filter has settled
.nodeset v(xdut.vmid)={0.45*vdd} v(xdut.nodea)={0.45*vdd} v(IIN)={0.45*vdd}
