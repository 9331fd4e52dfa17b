* VCO start-up
.include cells/vco.spice
.include cells/divider.spice
.options klu

* Supply ramp, enable and bank code 15 through 50 ohm
Vdd vdd 0 pwl(0 0 10n {vdd})
Ren vdd en 50
Rb3 vdd b3 50
Rb2 vdd b2 50
Rb1 vdd b1 50
Rb0 vdd b0 50

* Control voltage held at the window bottom, where the tank is slowest to start
* The preset is applied from t = 0 so that the 90 ns filter settling does not mask start-up
Vvctrl vctrl_source 0 {0.15*vdd}
XRvctrl vctrl_source vctrl 0 sky130_fd_pr__res_high_po_0p35 l=10.5
XCvctrl vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=67 l=67

Xvco p n vctrl b3 b2 b1 b0 en vdd 0 vco

* Seed the tank with 1 mV differential at the end of the ramp
Iseed n p pulse(0 100u 10n 10p 10p 12p 1)

* Tank loads of the finished design
* Feed the loads from their own ramped supply to keep idd_ma the current of the VCO alone.
Vloads vdd_loads 0 pwl(0 0 10n {vdd})

* Reference through 50 ohm with 200 ps edges
Vref ref_source 0 pulse(0 {vdd} 0 200p 200p 12.3n 25n)
Rref ref_source ref 50

* Detector into gm at gsel 6
* Its enable rises with the supply, which starts the toggle flip-flop from 0 V at the operating point.
Xmsspd p n ref held_p held_n en vdd_loads 0 msspd
Xgm held_n held_p icp 0 vdd_loads vdd_loads 0 en vdd_loads 0 gm

* Filter node ramped to 1.1 V with the supply
Vicp icp_source 0 pwl(0 0 10n 1.1)
XRicp icp_source icp 0 sky130_fd_pr__res_high_po_0p35 l=10.5
XCicp icp 0 sky130_fd_pr__cap_mim_m3_1 w=67 l=67

* Divider running into a flip-flop on its own supply
Xdivider p n divider_out en vdd_loads 0 divider
Vload vload 0 {vdd}
Xflop divider_out 0 0 0 vload vload flop_q sky130_fd_sc_hd__dfxtp_1

* LO buffer input
XCbuffer_p p 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
XCbuffer_n n 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7

.control
set num_threads=1
save p n vdd#branch
* No figure of this bench depends on the tank frequency, so it runs at twice the fixed step.
tran 20p 125n 0 20p

* Settled amplitude over the last 10 ns
let diff = v(p) - v(n)
meas tran top max diff from=115n to=125n
meas tran bottom min diff from=115n to=125n
let amp = (top - bottom) / 2
let level = 0.9 * amp

* Time to 90 % of the settled amplitude after the ramp
* A tank that never grows past ten times its seed has not started, so it reads the whole
* 115 ns after the ramp, since a level taken from its noise would give a short time.
if amp < 10m
  let t_ns = 115
else
  meas tran t90 when diff=$&level rise=1 td=10n
  let t_ns = (t90 - 10n) * 1e9
end
meas tran idd avg vdd#branch from=115n to=125n
let amp_mv = amp * 1e3
let idd_ma = -idd * 1e3
print t_ns amp_mv idd_ma
echo "tstep_ps = 20"
.endc
.end
