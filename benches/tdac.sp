Inspilo tdac block: ISET over every code, DNL, monotonicity and the pedestal sinks
.param code=0 iref27=1u

* supply
vsup VDD 0 dc {vdd}

* reference input
.include benches/iref.sp

* code pins through 1 kOhm
vd0 d0s 0 dc {vdd*(floor(code/1)-2*floor(code/2))}
vd1 d1s 0 dc {vdd*(floor(code/2)-2*floor(code/4))}
vd2 d2s 0 dc {vdd*(floor(code/4)-2*floor(code/8))}
vd3 d3s 0 dc {vdd*(floor(code/8)-2*floor(code/16))}
vd4 d4s 0 dc {vdd*(floor(code/16)-2*floor(code/32))}
rd0 d0s D0 1k
rd1 d1s D1 1k
rd2 d2s D2 1k
rd3 d3s D3 1k
rd4 d4s D4 1k

* PMOS diode receiver sized as in exccii, its cascode biased from a diode and rhigh
xmbp vbp vbp VDD VDD sg13_hv_pmos w=0.5u l=4u ng=1 m=1
xrbp1 vbp rbp 0 rhigh w=0.5e-6 l=400e-6 m=1 b=0
xrbp2 rbp 0 0 rhigh w=0.5e-6 l=400e-6 m=1 b=0
xmps iset_s iset_rx VDD VDD sg13_hv_pmos w=16u l=2u ng=2 m=1
xmpsc iset_rx vbp iset_s VDD sg13_hv_pmos w=8u l=1u ng=2 m=1
viset iset_rx ISET 0

* pedestal outputs held at the iout input level
vib1 IB1 0 dc 1.5
vib2 IB2 0 dc 1.5

* the reference pin read through an ammeter, since rref adds a little to the source
vpin IREF iref_pin 0
xdut VDD 0 iref_pin D0 D1 D2 D3 D4 ISET IB1 IB2 tdac

.control
set noaskquit

* sweep the code, one operating point each, printing ISET at every code in order
* name the vectors unlike any node, because the op plot holds iset, ib1 and ib2 as voltages
let sink = vector(32)
let pedestal = vector(2)
let refpin = vector(2)
let code_now = 0
while code_now < 32
  alterparam code = $&code_now
  reset
  op
  let sink[code_now] = i(viset)
  let iset_ua = i(viset)*1e6
  echo "iset_ua = $&iset_ua"
  if code_now = 16
    let pedestal[0] = -i(vib1)
    let pedestal[1] = -i(vib2)
    let refpin[0] = i(vpin)
    let refpin[1] = v(IREF)
  end
  let code_now = code_now + 1
end

* read the ends, mid code and the pedestals
let iset_code0_ua = sink[0]*1e6
let iset_code16_ua = sink[16]*1e6
let iset_code31_ua = sink[31]*1e6
let ib1_ua = pedestal[0]*1e6
let ib2_ua = pedestal[1]*1e6
let iref_ua = refpin[0]*1e6
let vref_v = refpin[1]

* find the worst step against the end-point LSB
let lsb = (sink[31] - sink[0])/31
let worst = 0
let rising = 1
let code_now = 1
while code_now < 32
  let ratio = (sink[code_now] - sink[code_now - 1])/lsb
  if abs(ratio - 1) > worst
    let worst = abs(ratio - 1)
  end
  if ratio <= 0
    let rising = 0
  end
  let code_now = code_now + 1
end

echo "iset_code0_ua = $&iset_code0_ua"
echo "iset_code16_ua = $&iset_code16_ua"
echo "iset_code31_ua = $&iset_code31_ua"
echo "dnl_lsb = $&worst"
echo "monotonic = $&rising"
echo "ib1_ua = $&ib1_ua"
echo "ib2_ua = $&ib2_ua"
echo "iref_ua = $&iref_ua"
echo "vref_v = $&vref_v"
.endc
.end
