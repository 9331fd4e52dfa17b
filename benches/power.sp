* frolock supply power with the divider running
.include cells/vco.spice
.include cells/divider.spice
.include cells/frolock.spice
.options klu

* band-select state, mid codes
vsupply vdd 0 {vdd}
ven en 0 {vdd}
vb3 b3 0 {vdd}
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
vp7 p7 0 {vdd}
vp6 p6 0 0
vp5 p5 0 0
vp4 p4 0 0
vp3 p3 0 0
vp2 p2 0 0
vp1 p1 0 0
vp0 p0 0 0
vg3 g3 0 0
vg2 g2 0 {vdd}
vg1 g1 0 {vdd}
vg0 g0 0 0
vpreset preset_on 0 {vdd}
* the running divider has no DC solution, so it is enabled after the operating point
vdiv div_en 0 pwl(0 0 0.5n 0 0.7n {vdd})

* reference through 50 ohm with 200 ps edges
vref ref_source 0 pulse(0 {vdd} 0 200p 200p 12.3n 25n)
rref ref_source ref 50

xdut ref en b3 b2 b1 b0 p7 p6 p5 p4 p3 p2 p1 p0 g3 g2 g1 g0 preset_on div_en
+ outp outn div_out released vctrl vdd 0 frolock
cbuffer_p outp 0 30f
cbuffer_n outn 0 30f
vload vdd_load 0 {vdd}
xflop div_out 0 0 0 vdd_load vdd_load flop_q sky130_fd_sc_hd__dfxtp_1

* start the tank near its amplitude
ikick outn outp pulse(0 2m 0 50p 50p 400p 1)

.control
set num_threads=1
save vdd i(vsupply) outp outn div_out
tran 10p 80n 0 10p
let psupply = -v(vdd) * i(vsupply)
meas tran pavg avg psupply from=30n to=80n
let total_mw = 1000 * pavg
print total_mw
.endc
.end
