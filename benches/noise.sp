Inspilo input-referred noise, 10 kHz to 3 MHz, from the BPO load current
.include spice/inspilo.spice
.include benches/env.sp
.param code=16 vac=0 vstart={vdd} tramp=1n iref27=1u
iin cath IIN dc 0.5u ac 1
* load current as a voltage, so the load's own noise is left out
hsense nsense 0 vbpo 1
.include benches/trimmed_code.sp
.control
set noaskquit
ac dec 100 100k 10meg
let gain = mag(i(vbpo))
meas ac peak max gain
let gpk = peak
noise v(nsense) iin dec 50 10k 3meg 1
let in_rms = noise2.onoise_total/ac1.gpk
let in_rms_na = in_rms*1e9
let dr_db = 20*log10(1.414e-6/in_rms)
echo "in_rms_na = $&in_rms_na"
echo "dr_db = $&dr_db"
.endc
.end
