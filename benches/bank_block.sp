* cap_bank differential capacitance and LSB at 2.4 GHz

* supply, tank nodes at VDD with a differential drive through 1 ohm
vdd vdd 0 {vdd}
vp sp 0 dc {vdd} ac 0.5
vn sn 0 dc {vdd} ac 0.5 180
rp sp p 1
rn sn n 1
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
xdut p n b3 b2 b1 b0 vdd 0 cap_bank

.control
set num_threads=1
op
let supply_level = v(vdd)
set supply = $&supply_level

* differential capacitance at codes 0, 1 and 15
foreach code 0 1 15
  let bits = $code
  alter vb3 dc = floor((bits+0.5)/8)*$supply
  alter vb2 dc = (floor((bits+0.5)/4) - 2*floor((bits+0.5)/8))*$supply
  alter vb1 dc = (floor((bits+0.5)/2) - 2*floor((bits+0.5)/4))*$supply
  alter vb0 dc = (bits - 2*floor((bits+0.5)/2))*$supply
  op
  ac lin 1 2.4G 2.4G
  let idiff = (i(vn) - i(vp))/2
  let cdiff = imag(idiff)/(2*pi*2.4e9)
  let cff = 1e15*cdiff
  let quality = imag(idiff)/real(idiff)
  set c_$code = "$&cff"
  set q_$code = "$&quality"
end
let lsb = $c_1 - $c_0
echo "c0_ff = $c_0"
echo "lsb_ff = $&lsb"
echo "c15_ff = $c_15"
echo "q15 = $q_15"
.endc
.end
