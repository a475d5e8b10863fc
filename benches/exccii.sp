Inspilo exccii block: Rx of x1 and x2, the complex gain of every z copy and each z output at 1 MHz
xcore VDD 0 Y X1 X2 Z1P Z1N Z1L Z2P Z2N ISET VCN exccii
vsup VDD 0 dc {vdd}
.param code=16 drive1=1 drive2=0 drivez=0

* y and the cascode gate on the mid-rail divider, as vmid sets them
vy Y 0 dc {0.45*vdd}
vcn VCN 0 dc {0.85*vdd}

* ISET as the tdac sinks it, PTAT through a resistor's linear temperature coefficient
iptat 0 ptat dc 1m
rptat ptat 0 1k tc1={1/300.15}
gset ISET 0 ptat 0 {(36 + code)/16*1u}
cset ISET 0 60f

* AC drive into one x terminal at a time, beside a wire load, read into the terminal itself
ix1 0 nx1 dc 0 ac {drive1}
ix2 0 nx2 dc 0 ac {drive2}
cx1 nx1 0 150f
cx2 nx2 0 150f
vx1 nx1 X1 0
vx2 nx2 X2 0

* z outputs held near mid-rail, each read as the current into its terminal
vhold hold 0 dc {0.45*vdd} ac {drivez}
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
  alterparam drivez=0
  reset
  ac lin 1 1meg 1meg
  let zx1 = (v(X1) - v(Y))/i(vx1)
  let rx1_kohm = real(zx1)/1000
  let xx1_kohm = imag(zx1)/1000
  let z1p_gain = real(i(vz1p)/i(vx1))
  let z1p_quad = imag(i(vz1p)/i(vx1))
  let z1n_gain = real(i(vz1n)/i(vx1))
  let z1n_quad = imag(i(vz1n)/i(vx1))
  let z1l_gain = real(i(vz1l)/i(vx1))
  let z1l_quad = imag(i(vz1l)/i(vx1))
  echo "code $c"
  echo "rx1_kohm = $&rx1_kohm"
  echo "xx1_kohm = $&xx1_kohm"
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
  let zx2 = (v(X2) - v(Y))/i(vx2)
  let rx2_kohm = real(zx2)/1000
  let xx2_kohm = imag(zx2)/1000
  let z2p_gain = real(i(vz2p)/i(vx2))
  let z2p_quad = imag(i(vz2p)/i(vx2))
  let z2n_gain = real(i(vz2n)/i(vx2))
  let z2n_quad = imag(i(vz2n)/i(vx2))
  let rx_ratio = $rx1_value/rx2_kohm
  echo "rx2_kohm = $&rx2_kohm"
  echo "xx2_kohm = $&xx2_kohm"
  echo "rx_ratio = $&rx_ratio"
  echo "z2p_gain = $&z2p_gain"
  echo "z2p_quad = $&z2p_quad"
  echo "z2n_gain = $&z2n_gain"
  echo "z2n_quad = $&z2n_quad"

  * each z output alone: 1 V on the held z nodes, no drive into x, read as conductance and capacitance
  alterparam drive2=0
  alterparam drivez=1
  reset
  ac lin 1 1meg 1meg
  let gz1p_us = real(i(vz1p))*1e6
  let cz1p_ff = imag(i(vz1p))/(2*pi*1e6)*1e15
  echo "gz1p_us = $&gz1p_us"
  echo "cz1p_ff = $&cz1p_ff"
  let gz1n_us = real(i(vz1n))*1e6
  let cz1n_ff = imag(i(vz1n))/(2*pi*1e6)*1e15
  echo "gz1n_us = $&gz1n_us"
  echo "cz1n_ff = $&cz1n_ff"
  let gz1l_us = real(i(vz1l))*1e6
  let cz1l_ff = imag(i(vz1l))/(2*pi*1e6)*1e15
  echo "gz1l_us = $&gz1l_us"
  echo "cz1l_ff = $&cz1l_ff"
  let gz2p_us = real(i(vz2p))*1e6
  let cz2p_ff = imag(i(vz2p))/(2*pi*1e6)*1e15
  echo "gz2p_us = $&gz2p_us"
  echo "cz2p_ff = $&cz2p_ff"
  let gz2n_us = real(i(vz2n))*1e6
  let cz2n_ff = imag(i(vz2n))/(2*pi*1e6)*1e15
  echo "gz2n_us = $&gz2n_us"
  echo "cz2n_ff = $&cz2n_ff"
  destroy all
end
.endc
.end
