* msspd block check
.param fin = 2.4e9
.param amp = 0.45
.param tref = 25n
.param slip = {1/(16*fin)}

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* tank drive about VDD through 100 ohm a side
vtp tp 0 sin({vdd} {amp/2} {fin})
vtn tn 0 sin({vdd} {-amp/2} {fin})
rtp tp vp 100
rtn tn vn 100

* reference through 50 ohm, 200 ps edges, a sixteenth of a tank cycle later every period
vref refs 0 pulse(0 {vdd} 1n 200p 200p {tref/2-200p} {tref+slip})
rref refs ref 50
ven en 0 pwl(0 0 0.5n 0 0.7n {vdd})

* detector loaded by gm at gsel 6
xmsspd vp vn ref held_p held_n en vdd vss msspd
xgm held_p held_n icp 0 vdd vdd 0 en vdd vss gm
vcp icp 0 {0.64*vdd}

.control
set num_threads=1
save v(held_p) v(held_n) i(vdd)
tran 2.5p 477n 0 2.5p
echo time_step_ps = 2.5
let held = v(held_p) - v(held_n)

* read each held sample just before the next reference edge
let period = 25n + 1/(16*2.4e9)
let held_max = -1
let held_min = 1
let cycle = 2
while cycle < 18
  let read = 1n + 100p + (cycle + 1)*period - 0.3n
  meas tran sample find held at=$&read
  let phase_deg = 360*2.4e9*(1n + 100p + cycle*period)
  let phase_deg = phase_deg - 360*floor(phase_deg/360)
  echo sample $&cycle phase $&phase_deg deg held $&sample V
  if sample > held_max
    let held_max = sample
  end
  if sample < held_min
    let held_min = sample
  end
  let cycle = cycle + 1
end
let held_max_mv = held_max*1e3
let held_min_mv = held_min*1e3
let kpd_peak_v_per_rad = (held_max - held_min)/2
meas tran idd avg i(vdd) from=100n to=477n
let msspd_gm_supply_ua = -idd*1e6
print held_max_mv held_min_mv kpd_peak_v_per_rad msspd_gm_supply_ua
.endc
.end
