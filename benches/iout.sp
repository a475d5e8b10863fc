Inspilo iout block: current gain at 1 MHz and output compliance
vsup VDD 0 dc {vdd}

* stage into the next stage's load, 10 kOhm rppd read through a 0 V source
xload VDD 0 in1 out1 iout
isink1 in1 0 dc 5u ac 1
cin1 in1 0 60f
vout1 out1 load1 0
xrload load1 0 0 rppd w=1u l=38.3u m=1 b=0

* stage into a swept voltage, for compliance
xswept VDD 0 in2 out2 iout
isink2 in2 0 dc 5u
cin2 in2 0 60f
vout2 out2 0 dc 0.1

.control
set noaskquit
op
let iout_dc_ua = i(vout1)*1e6
echo "iout_dc_ua = $&iout_dc_ua"

* current gain and lag at 1 MHz
ac dec 50 10k 10meg
let gain = mag(i(vout1))
let phase = 180/pi*cph(i(vout1))
meas ac gain_1meg find gain at=1meg
meas ac phase_1meg find phase at=1meg
let lag_1meg_deg = -phase_1meg
echo "gain_1meg = $&gain_1meg"
echo "lag_1meg_deg = $&lag_1meg_deg"

* highest OUT voltage that keeps the current within 1 % of its value at 0.1 V
let vmax = @vsup[dc]
dc vout2 0.1 $&vmax 0.01
let iswept = i(vout2)
let limit = 0.99*iswept[0]
meas dc compliance_v when iswept=limit fall=1
echo "compliance_v = $&compliance_v"
.endc
.end
