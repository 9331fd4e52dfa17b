* Divide-by-60 divider at 2.6 GHz from a tank-like drive
.include cells/divider.spice
.options klu

.param fin=2.6g
.param amplitude=0.15
.param en_level={vdd}

* supplies
Vdd vdd 0 {vdd}
Vff vdd_ff 0 {vdd}

* tank-like differential drive about VDD
Vsp srcp 0 dc {vdd} sin({vdd} {amplitude} {fin})
Vsn srcn 0 dc {vdd} sin({vdd} {-amplitude} {fin})
Rsp srcp inp 100
Rsn srcn inn 100

* enable after 1 ns
Ven en_src 0 dc 0 pwl(0 0 1n 0 1.2n {en_level})
Ren en_src en 50

* divider and its flip-flop load
Xdut inp inn out en vdd 0 divider
Xff out 0 0 0 vdd_ff vdd_ff ff_q sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
save v(inp) v(inn) v(out) v(vdd) i(vdd) v(srcp)

* run four output periods after start-up
tran 5p 125n 0 5p
echo "tstep_ps = 5"
meas tran vsup find v(vdd) at=2n
let vhalf = vsup / 2
meas tran t1 when v(out)=$&vhalf rise=1 from=5n
meas tran t2 when v(out)=$&vhalf rise=2 from=5n
meas tran t3 when v(out)=$&vhalf rise=3 from=5n
meas tran t4 when v(out)=$&vhalf rise=4 from=5n
meas tran t5 when v(out)=$&vhalf rise=5 from=5n

* interpolate the rising zero crossings of the input
let vin = v(inp) - v(inn)
let npts = length(vin)
let nlast = npts - 1
let nprev = npts - 2
let vnext = vin[1,$&nlast]
let vprev = vin[0,$&nprev]
let tnext = time[1,$&nlast]
let tprev = time[0,$&nprev]
let rising = (vprev lt 0) * (vnext ge 0)
let tcross = tprev - vprev * (tnext - tprev) / (vnext - vprev + 1e-12)

* count input cycles between output edges
let n12 = mean(rising * (tcross gt t1) * (tcross le t2)) * length(rising)
let n23 = mean(rising * (tcross gt t2) * (tcross le t3)) * length(rising)
let n34 = mean(rising * (tcross gt t3) * (tcross le t4)) * length(rising)
let n45 = mean(rising * (tcross gt t4) * (tcross le t5)) * length(rising)
let counts = vector(4)
let counts[0] = n12
let counts[1] = n23
let counts[2] = n34
let counts[3] = n45
let cmin = floor(vecmin(counts) + 0.5)
let cmax = floor(vecmax(counts) + 0.5)
echo "cycles = $&n12 $&n23 $&n34 $&n45"
echo "cycles_min = $&cmin"
echo "cycles_max = $&cmax"

* supply power over the counted periods
meas tran idd avg i(vdd) from=$&t1 to=$&t5
let pmw = -idd * vsup * 1e3
echo "p_mw = $&pmw"

* take the input capacitance at 2.4 GHz running
* The running CML ring has no DC operating point that ngspice can find, so the load is taken from the fundamental of a transient.
alterparam fin = 2.4g
reset
tran 5p 20n 0 5p
let omega = 2 * pi * 2.4e9
let vd = v(inp) - v(inn)
let id = (v(srcp) - v(inp)) / 100
let npts = length(vd)
let nlast = npts - 1
let nprev = npts - 2
let dt = time[1,$&nlast] - time[0,$&nprev]
let tw = time[1,$&nlast]
let window = (tw gt 10n) * (tw le 20n)
let cw = cos(omega * tw) * dt * window
let sw = sin(omega * tw) * dt * window
let av = mean(vd[1,$&nlast] * cw)
let bv = mean(vd[1,$&nlast] * sw)
let ai = mean(id[1,$&nlast] * cw)
let bi = mean(id[1,$&nlast] * sw)
let c_on = (ai * bv - bi * av) / (av * av + bv * bv) / omega * 1e15

* repeat with the divider off
alterparam en_level = 0
reset
tran 5p 20n 0 5p
let omega = 2 * pi * 2.4e9
let vd = v(inp) - v(inn)
let id = (v(srcp) - v(inp)) / 100
let npts = length(vd)
let nlast = npts - 1
let nprev = npts - 2
let dt = time[1,$&nlast] - time[0,$&nprev]
let tw = time[1,$&nlast]
let window = (tw gt 10n) * (tw le 20n)
let cw = cos(omega * tw) * dt * window
let sw = sin(omega * tw) * dt * window
let av = mean(vd[1,$&nlast] * cw)
let bv = mean(vd[1,$&nlast] * sw)
let ai = mean(id[1,$&nlast] * cw)
let bi = mean(id[1,$&nlast] * sw)
let c_off = (ai * bv - bi * av) / (av * av + bv * bv) / omega * 1e15
let dc_ff = tran2.c_on - c_off
echo "cin_on_ff = $&tran2.c_on"
echo "cin_off_ff = $&c_off"
echo "dc_ff = $&dc_ff"
.endc
.end
