cfilt block bench: C1, C2 and their ratio at 1 MHz

.param rsource=1k

* drive each port through a source resistance
va drive_a 0 dc {vdd/2} ac 1
vb drive_b 0 dc {vdd/2} ac 0
ra drive_a CA {rsource}
rb drive_b CB {rsource}
xdut CA CB 0 cfilt

.control
set noaskquit
let omega = 2 * pi * 1e6

* drive CA with CB held quiet
ac lin 1 1meg 1meg
let zin = -1 / i(va)
let c1_pf = -1e12 / (omega * imag(zin))
echo "c1_pf = $&c1_pf"
set c1_value = $&c1_pf

* drive CB with CA held quiet
alter va acmag = 0
alter vb acmag = 1
ac lin 1 1meg 1meg
let zin = -1 / i(vb)
let c2_pf = -1e12 / (omega * imag(zin))
echo "c2_pf = $&c2_pf"

let ratio = $c1_value / c2_pf
echo "ratio = $&ratio"
.endc
.end
