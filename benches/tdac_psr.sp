Inspilo tdac block: ISET and pedestal ripple for 10 mV on VDD
.param code=16 iref27=1u

* supply with the tone
vsup VDD 0 dc {vdd} ac 10m

* reference input from its own quiet rail
.include benches/iref.sp

* code pins
vd0 D0 0 dc {vdd*(floor(code/1)-2*floor(code/2))}
vd1 D1 0 dc {vdd*(floor(code/2)-2*floor(code/4))}
vd2 D2 0 dc {vdd*(floor(code/4)-2*floor(code/8))}
vd3 D3 0 dc {vdd*(floor(code/8)-2*floor(code/16))}
vd4 D4 0 dc {vdd*(floor(code/16)-2*floor(code/32))}

* outputs held at their receivers' levels, referred to VSS so that only the block's own path shows
viset ISET 0 dc {vdd-0.85}
vib1 IB1 0 dc 1.5
vib2 IB2 0 dc 1.5

xdut VDD 0 IREF D0 D1 D2 D3 D4 ISET IB1 IB2 tdac

.control
set noaskquit

* sweep the tone over the band that psr judges
op
ac dec 20 100k 10meg
let iset_na = mag(i(viset))*1e9
let ib_na = mag(i(vib1) + i(vib2))*1e9
meas ac iset_ripple_na max iset_na
meas ac pedestal_ripple_na max ib_na
meas ac iset_ripple_1mhz_na find iset_na at=1meg
.endc
.end
