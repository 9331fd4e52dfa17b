* gm block check
.param vcm = 1.2
.param vout = {0.64*vdd}

* supplies and controls, gsel 6 to start
vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
vg3 g3 0 0
vg2 g2 0 {vdd}
vg1 g1 0 {vdd}
vg0 g0 0 0

* differential input about the follower level, output held at mid window
vip inp 0 {vcm}
vin inn 0 {vcm}
vo out 0 {vout}
xdut inp inn out g3 g2 g1 g0 en vdd vss gm

* copy of the loop filter's zero resistor, for gm·R per unit
xrcopy rcopy 0 vss sky130_fd_pr__res_high_po_0p69 l=41.35
vrcopy rcopy_source 0 0.1
rsense rcopy_source rcopy 1m

.control
set num_threads=1
op
let supply_level = v(vdd)
let low_level = 0.4*v(vdd)
let high_level = 0.88*v(vdd)
set supply = $&supply_level
set low = $&low_level
set high = $&high_level

* gm, current limit and linearity at gsel 0, 6 and 15
foreach state 0 6 15
  let code = $state
  alter vg3 dc = floor((code+0.5)/8)*$supply
  alter vg2 dc = (floor((code+0.5)/4) - 2*floor((code+0.5)/8))*$supply
  alter vg1 dc = (floor((code+0.5)/2) - 2*floor((code+0.5)/4))*$supply
  alter vg0 dc = (code - 2*floor((code+0.5)/2))*$supply
  dc vip 0.5 1.9 0.01
  let vd = v(inp) - 1.2
  let iout = i(vo)
  let gmv = deriv(iout)
  meas dc gm_s find gmv when vd = 0
  meas dc ilim_pos find iout when vd = 0.6
  meas dc ilim_neg find iout when vd = -0.6
  meas dc i_at_0 find iout when vd = 0
  meas dc i_at_02 find iout when vd = 0.2
  meas dc i_at_04 find iout when vd = 0.4
  let gm_us = gm_s*1e6
  let limit_pos_ua = ilim_pos*1e6
  let limit_neg_ua = ilim_neg*1e6
  let lin02_pct = 100*((i_at_02 - i_at_0)/(gm_s*0.2) - 1)
  let lin04_pct = 100*((i_at_04 - i_at_0)/(gm_s*0.4) - 1)
  echo gsel $state
  print gm_us limit_pos_ua limit_neg_ua lin02_pct lin04_pct
end

* gm·R per unit at gsel 6, with R from the copy of the filter resistor
alter vg3 dc = 0
alter vg2 dc = $supply
alter vg1 dc = $supply
alter vg0 dc = 0
dc vip 1.19 1.21 0.01
let r_filter = 0.1/(-i(vrcopy)[1])
let gm_gsel6 = (i(vo)[2] - i(vo)[0])/0.02
let gm_r_unit = gm_gsel6*r_filter/7
let r_filter_kohm = r_filter/1e3
print r_filter_kohm gm_r_unit

* output range at gsel 6, sourcing then sinking with 0.4 V drive
alter vg3 dc = 0
alter vg2 dc = $supply
alter vg1 dc = $supply
alter vg0 dc = 0
alter vip dc = 1.4
alter vin dc = 1.0
dc vo 0.5 1.75 0.01
meas dc source_low find i(vo) at = $low
meas dc source_high find i(vo) at = $high
let source_low_ua = source_low*1e6
let source_high_ua = source_high*1e6
print source_low_ua source_high_ua
alter vip dc = 1.0
alter vin dc = 1.4
dc vo 0.5 1.75 0.01
meas dc sink_low find i(vo) at = $low
meas dc sink_high find i(vo) at = $high
let sink_low_ua = sink_low*1e6
let sink_high_ua = sink_high*1e6
print sink_low_ua sink_high_ua

* offset current and supply current at gsel 6 from a transient
alter vip dc = 1.2
alter vin dc = 1.2
tran 1n 200n
meas tran idd avg i(vdd) from=100n to=200n
meas tran iofs avg i(vo) from=100n to=200n
let supply_ua = -idd*1e6
let offset_na = iofs*1e9
print supply_ua offset_na
.endc
.end
