* VCO start-up
.include cells/vco.spice

* Supply ramp, enable and bank code 15 through 50 ohm
Vdd vdd 0 pwl(0 0 10n {vdd})
Ren vdd en 50
Rb3 vdd b3 50
Rb2 vdd b2 50
Rb1 vdd b1 50
Rb0 vdd b0 50

* Control voltage held at the window bottom, where the tank is slowest to start
* The preset is applied from t = 0 so that the 90 ns filter settling does not mask start-up
Vvctrl vctrl_source 0 {0.40*vdd}
XRvctrl vctrl_source vctrl 0 sky130_fd_pr__res_high_po_0p35 l=10.5
XCvctrl vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=67 l=67

Xvco p n vctrl b3 b2 b1 b0 en vdd 0 vco

* Seed the tank with 1 mV differential at the end of the ramp
Iseed n p pulse(0 100u 10n 10p 10p 12p 1)

* Tank loads of the finished design. These stand in for the MSSPD masters, the divider
* input and the LO buffer until the real blocks are placed.
XMsample_p p 0 hold_p vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XChold_p hold_p 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XMsample_n n 0 hold_n vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XChold_n hold_n 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCdivider_p p 0 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
XCdivider_n n 0 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
XCbuffer_p p 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
XCbuffer_n n 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7

.control
set num_threads=1
save p n vdd#branch
tran 2.5p 170n 0 2.5p

* Settled amplitude over the last 20 ns
let diff = v(p) - v(n)
meas tran top max diff from=150n to=170n
meas tran bottom min diff from=150n to=170n
let amp = (top - bottom) / 2
let level = 0.9 * amp

* Time to 90 % of the settled amplitude after the ramp
meas tran t90 when diff=$&level rise=1 td=10n
meas tran idd avg vdd#branch from=150n to=170n
let t_ns = (t90 - 10n) * 1e9
let amp_mv = amp * 1e3
let idd_ma = -idd * 1e3
print t_ns amp_mv idd_ma
echo "tstep_ps = 2.5"
.endc
.end
