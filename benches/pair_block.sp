* vco_pair start-up gain against the loaded tank
* supply, enable and bank code 15 through 50 ohm
vdd vdd 0 {vdd}
ren vdd en 50
rb3 vdd b3 50
rb2 vdd b2 50
rb1 vdd b1 50
rb0 vdd b0 50

* control voltage at the window bottom, reference low
vvctrl vctrl_source 0 {0.15*vdd}
xrvctrl vctrl_source vctrl 0 sky130_fd_pr__res_high_po_0p35 l=10.5
vref ref_source 0 0
rref ref_source ref 50

* tank a: the pair on its tail with the loaded tank
xcoil_a pa na vdd coil
xpair pa na tail vco_pair
xtail tail en vdd 0 vco_tail
xbank_a pa na b3 b2 b1 b0 vdd 0 cap_bank
xvaractor_a pa na vctrl vdd 0 varactor
xmsspd_a pa na ref held_pa held_na en vdd 0 msspd
xcbuffer_pa pa 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
xcbuffer_na na 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
iac_a pa na dc 0 ac 1

* tank b: the same without the pair
xcoil_b pb nb vdd coil
xbank_b pb nb b3 b2 b1 b0 vdd 0 cap_bank
xvaractor_b pb nb vctrl vdd 0 varactor
xmsspd_b pb nb ref held_pb held_nb en vdd 0 msspd
xcbuffer_pb pb 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
xcbuffer_nb nb 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
iac_b pb nb dc 0 ac 1

.control
set num_threads=1
op
ac lin 601 1.6G 3.4G

* differential admittances; the source drives 1 A from p to n
let ya = 1/v(na, pa)
let yb = 1/v(nb, pb)
let ya_imag = imag(ya)
let ya_real = real(ya)
let yb_real = real(yb)
meas ac f_res when ya_imag = 0 cross=1
meas ac g_total find ya_real at=f_res
meas ac g_tank find yb_real at=f_res
let gain = (g_tank - g_total) / g_tank
let g_pair_ms = 1e3*(g_tank - g_total)
let g_tank_ms = 1e3*g_tank
let f_ghz = f_res/1e9
print g_pair_ms g_tank_ms f_ghz
echo "startup_gain = $&gain"
.endc
.end
