Inspilo vmid block: mid-rail level, Thevenin resistance and supply rejection
xmid VDD 0 VMID TAP vmid
vsup VDD 0 dc {vdd} ac 1
itest 0 VMID dc 0
* exccii's Y input loads VMID only with its wells and gate leakage, so a test current stands in
.control
set noaskquit
op
let vmid_v = v(VMID)
let vmid_ratio = v(VMID)/v(VDD)
set vmid_idle = "$&vmid_v"
alter itest dc = 1u
op
let rth_kohm = (v(VMID) - $vmid_idle)/1u/1000
echo "vmid_v = $vmid_idle"
echo "vmid_ratio = $&op1.vmid_ratio"
echo "rth_kohm = $&rth_kohm"

* supply rejection of the filter at 100 kHz and 1 MHz, and its -3 dB corner
alter itest dc = 0
ac dec 50 100 10meg
let ripple = mag(v(VMID))
meas ac r100k find ripple at=100k
let ripple_100k_db = 20*log10(r100k)
meas ac r1meg find ripple at=1meg
let ripple_1meg_db = 20*log10(r1meg)
let dc_gain = ripple[0]
meas ac fc when ripple=dc_gain/sqrt(2) fall=1
let corner_khz = fc/1000
echo "ripple_100k_db = $&ripple_100k_db"
echo "ripple_1meg_db = $&ripple_1meg_db"
echo "corner_khz = $&corner_khz"
.endc
.end
