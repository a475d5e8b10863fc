* Inspilo trimmed code: the code whose band-pass peak lies nearest 1.00 MHz at this corner

.control
set lo = 0
set hi = 31

* bisect on the BPO peak, which rises with the code
while $hi - $lo > 1
  let mid = floor(($lo + $hi)/2)
  set code = "$&mid"
  alterparam code=$code
  reset
  ac dec 200 200k 5meg
  let gain = mag(i(vbpo))
  let slope = deriv(gain)
  meas ac fpk when slope=0 fall=1
  if fpk < 1e6
    set lo = $code
  else
    set hi = $code
  end
  destroy all
end

* read both ends of the final pair and keep the nearer in log frequency
foreach c $lo $hi
  alterparam code=$c
  reset
  ac dec 200 200k 5meg
  let gain = mag(i(vbpo))
  let slope = deriv(gain)
  meas ac fpk when slope=0 fall=1
  let distance = abs(ln(fpk/1e6))
  if $c = $lo
    set near = "$&distance"
    set code = $c
  else
    if distance < $near
      set code = $c
    end
  end
  destroy all
end

alterparam code=$code
reset
echo "code = $code"
.endc
