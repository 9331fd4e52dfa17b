* preset DAC block check

* supplies, code as a swept voltage decoded to bit levels
vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
vcode code 0 0
bp7 p7 0 v = {vdd}*(floor((v(code)+0.5)/128) - 2*floor((v(code)+0.5)/256))
bp6 p6 0 v = {vdd}*(floor((v(code)+0.5)/64) - 2*floor((v(code)+0.5)/128))
bp5 p5 0 v = {vdd}*(floor((v(code)+0.5)/32) - 2*floor((v(code)+0.5)/64))
bp4 p4 0 v = {vdd}*(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
bp3 p3 0 v = {vdd}*(floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))
bp2 p2 0 v = {vdd}*(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
bp1 p1 0 v = {vdd}*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
bp0 p0 0 v = {vdd}*(floor((v(code)+0.5)/1) - 2*floor((v(code)+0.5)/2))
itest 0 tap dc 0
xdac tap p7 p6 p5 p4 p3 p2 p1 p0 en vdd vss preset_dac

* loaded by the filter's tie gate and C1 through R while preset_on is high
xfilter iin vctrl tap en vdd vss loop_filter
iin 0 iin dc 0

.control
set num_threads=1
let supply = 1.8
op
let supply = v(vdd)

* step through all 256 codes
dc vcode 0 255 1
let level = v(tap)
let steps = level[1,255] - level[0,254]
let window_low = level[0]/supply
let window_high = level[255]/supply
let step_min_mv = vecmin(steps)*1e3
let step_max_mv = vecmax(steps)*1e3
let step_mean_mv = (level[255] - level[0])/255*1e3
print window_low window_high step_min_mv step_mean_mv step_max_mv

* output resistance at code 128 from a 1 uA pull
alter vcode dc = 128
op
let mid_level = v(tap)
set mid = $&mid_level
alter itest dc = 1u
op
let rout_kohm = (v(tap) - $mid)/1u/1e3
print rout_kohm
alter itest dc = 0

* supply current enabled and disabled, from transients
tran 1n 200n
meas tran ion avg i(vdd) from=100n to=200n
let on_ua = -ion*1e6
print on_ua
alter ven dc = 0
tran 1n 200n
meas tran ioff avg i(vdd) from=100n to=200n
let off_na = -ioff*1e9
print off_na
.endc
.end
