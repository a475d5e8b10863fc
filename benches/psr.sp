Inspilo supply rejection: 10 mV peak on VDD, BPO referred to the input by the band-pass peak gain
.include spice/inspilo.spice
.include benches/env.sp
.param code=16 vac=0 vstart={vdd} tramp=1n iref27=1u iinac=1
iin cath IIN dc 0.5u ac {iinac}
.option method=gear
.include benches/trimmed_code.sp
.control
set noaskquit

* band-pass peak gain from the input
ac dec 100 100k 10meg
let gain = mag(i(vbpo))
meas ac peak max gain
let gpk = peak

* supply tone alone
alterparam vac=0.01
alterparam iinac=0
reset
ac dec 100 100k 10meg
let ripple = mag(i(vbpo))
meas ac worst max ripple
let iin_peak = worst/ac1.gpk*1e9
let bp_peak_gain = ac1.gpk
echo "bp_peak_gain = $&bp_peak_gain"
echo "iin_peak_na = $&iin_peak"
.endc
.end
