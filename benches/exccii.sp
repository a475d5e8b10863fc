Inspilo exccii block: Rx of x1 and x2 and the complex gain of every z copy at 1 MHz
xcore VDD 0 Y X1 X2 Z1P Z1N Z1L Z2P Z2N ISET exccii
vsup VDD 0 dc {vdd}
.param code=16 drive1=1 drive2=0

* y on the mid-rail, as vmid sets it
vy Y 0 dc {0.45*vdd}

* ISET as the tdac sinks it, PTAT through a resistor's linear temperature coefficient
iptat 0 ptat dc 1m
rptat ptat 0 1k tc1={1/300.15}
gset ISET 0 ptat 0 {(36 + code)/16*1u}
cset ISET 0 60f

* AC drive into one x terminal at a time
ix1 0 X1 dc 0 ac {drive1}
ix2 0 X2 dc 0 ac {drive2}
cx1 X1 0 150f
cx2 X2 0 150f

* z outputs held near mid-rail, each read as the current into its terminal
vhold hold 0 dc {0.45*vdd}
vz1p hold Z1P 0
vz1n hold Z1N 0
vz1l hold Z1L 0
vz2p hold Z2P 0
vz2n hold Z2N 0

.option method=gear
.control
set noaskquit
foreach c 0 16 31
  alterparam code=$c
  alterparam drive1=1
  alterparam drive2=0
  reset
  ac lin 1 1meg 1meg
  let rx1_kohm = real(v(X1) - v(Y))/1000
  let z1p_gain = real(i(vz1p))
  let z1p_quad = imag(i(vz1p))
  let z1n_gain = real(i(vz1n))
  let z1n_quad = imag(i(vz1n))
  let z1l_gain = real(i(vz1l))
  let z1l_quad = imag(i(vz1l))
  echo "code $c"
  echo "rx1_kohm = $&rx1_kohm"
  set rx1_value = "$&rx1_kohm"
  echo "z1p_gain = $&z1p_gain"
  echo "z1p_quad = $&z1p_quad"
  echo "z1n_gain = $&z1n_gain"
  echo "z1n_quad = $&z1n_quad"
  echo "z1l_gain = $&z1l_gain"
  echo "z1l_quad = $&z1l_quad"

  alterparam drive1=0
  alterparam drive2=1
  reset
  ac lin 1 1meg 1meg
  let rx2_kohm = real(v(X2) - v(Y))/1000
  let z2p_gain = real(i(vz2p))
  let z2p_quad = imag(i(vz2p))
  let z2n_gain = real(i(vz2n))
  let z2n_quad = imag(i(vz2n))
  let rx_ratio = $rx1_value/rx2_kohm
  echo "rx2_kohm = $&rx2_kohm"
  echo "rx_ratio = $&rx_ratio"
  echo "z2p_gain = $&z2p_gain"
  echo "z2p_quad = $&z2p_quad"
  echo "z2n_gain = $&z2n_gain"
  echo "z2n_quad = $&z2n_quad"
  destroy all
end
.endc
.end
