* loop filter block check
.param vmid = {0.64*vdd}

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* impedance, gm current replaced by an ac current
vpreset_ac preset_ac 0 0
iac 0 iin_ac dc 0 ac 1
rbias vctrl_ac bias 1e12
vbias bias 0 {vmid}
vtap_ac tap_ac 0 {vmid}
xfilter_ac iin_ac vctrl_ac tap_ac preset_ac vdd vss loop_filter
* the varactor's gates are the filter's ripple capacitor, tank nodes at their DC level
xvar_ac vdd vdd vctrl_ac vdd vss varactor

* preset and release, gm at gsel 6 with its inputs tied
vpreset preset_on 0 pwl(0 {vdd} 2u {vdd} 2.0002u 0)
vcode_hi p7 0 {vdd}
vcode_lo p6 0 0
xdac tap p7 p6 vdd vdd vdd vdd vdd vdd preset_on vdd vss preset_dac
vgin gin 0 1.2
xgm gin gin icp 0 vdd vdd 0 vdd vdd vss gm
xfilter icp vctrl tap preset_on vdd vss loop_filter
xvar vdd vdd vctrl vdd vss varactor

.control
set num_threads=1

* zero, pole and capacitances from the impedance
ac dec 50 1k 1g
let z = v(vctrl_ac)
meas ac z1k find vm(vctrl_ac) at=1k
meas ac zhf find vm(vctrl_ac) at=1g
meas ac rez find vr(vctrl_ac) at=100k
let ctotal_pf = 1e12/(2*pi*1e3*z1k)
let c2_pf = 1e12/(2*pi*1e9*zhf)
let c1_pf = ctotal_pf - c2_pf
let r_kohm = rez*(ctotal_pf/c1_pf)^2/1e3
let zero_mhz = 1e3/(2*pi*r_kohm*c1_pf)
let pole_mhz = zero_mhz*ctotal_pf/c2_pf
print ctotal_pf c1_pf c2_pf r_kohm zero_mhz pole_mhz

* preset hold, release kick
tran 0.5n 3u
meas tran vtap_hold find v(tap) at=1.9u
meas tran vctrl_hold find v(vctrl) at=1.9u
meas tran vdummy find v(xfilter.dummy) at=1.9u
meas tran zbefore find v(xfilter.zero) at=1.99u
meas tran zafter find v(xfilter.zero) at=2.04u
meas tran zsettled find v(xfilter.zero) at=2.2u
meas tran zlater find v(xfilter.zero) at=3u
meas tran vafter find v(vctrl) at=2.04u
let drift_mv_per_us = 1e3*(zlater - zsettled)/0.8
let kick_mv = 1e3*(zafter - zbefore) - drift_mv_per_us*0.04
let ir_step_mv = 1e3*(vafter - zafter)
let preset_err_mv = 1e3*(vctrl_hold - vtap_hold)
let kick_abs_mv = abs(kick_mv)
print vtap_hold vdummy preset_err_mv kick_mv ir_step_mv drift_mv_per_us kick_abs_mv
.endc
.end
