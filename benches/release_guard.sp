* release guard block check
.options klu
.param period = 25n
.param first_edge = 2n
.param start = 300n
.param transit = 0.4n
.param step_level = 2m
.param slave_cm = {vdd - 0.72}

* supplies, the guard on its own so its current can be read
vdd vdd 0 {vdd}
vguard vdd_guard 0 {vdd}

* reference through 50 ohm, 200 ps edges, rising at first_edge + k period
vref ref_source 0 pulse(0 {vdd} {first_edge} 200p 200p {period/2 - 200p} {period})
rref ref_source ref 50

* enable at once, off in period 155
ven en_source 0 pwl(0 0 0.3n 0 0.5n {vdd} 4187n {vdd} 4187.2n 0)
ren en_source en 50

* preset request: high through the guard's start-up, falls in period 4, rises in 9, falls in 10, rises in 82, falls in 83
vpreset preset_source 0 pwl(0 {vdd} 412n {vdd} 412.2n 0 537n 0 537.2n {vdd}
+ 562n {vdd} 562.2n 0 2362n 0 2362.2n {vdd} 2387n {vdd} 2387.2n 0)
rpreset preset_source preset_on 50

* held level, one value a reference period, counted from the end of the start-up
* The level moves 0.4 ns after each rising REF edge and settles through the source resistance, as the slave does when it copies the next master.
bindex index 0 v = floor((time - {start} - {first_edge} - {transit}) / {period})
blevel level 0 v = v(index) < 2 ? 0.36 : v(index) < 4 ? -0.36 : v(index) < 7 ? 0 : v(index) < 8 ? 0.25
+ : v(index) < 11 ? 0 : v(index) < 82 ? 0.1 + {step_level} * (v(index) - 11)
+ : v(index) < 84 ? 0 : v(index) < 155 ? -0.1 - {step_level} * (v(index) - 84) : 0
bcommon common 0 v = v(index) < 11 ? {slave_cm} : v(index) < 83 ? {slave_cm - 0.05} : {slave_cm + 0.05}
bheld_p source_p 0 v = v(common) + v(level) / 2
bheld_n source_n 0 v = v(common) - v(level) / 2
rsource_p source_p held_p 5k
rsource_n source_n held_n 5k

* slave hold capacitors and wire
xcap_p held_p 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xcap_n held_n 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
cwire_p held_p 0 2f
cwire_n held_n 0 2f

* guard under test
xguard held_p held_n ref preset_on preset_tie released en vdd_guard 0 release_guard

* next stages: gm at gsel 6 on the same slave, the filter's tie, a band-select input gate
xgm held_n held_p icp 0 vdd vdd 0 en vdd 0 gm
xfilter icp vctrl tap preset_tie vdd 0 loop_filter
vtap tap_source 0 {0.64 * vdd}
rtap tap_source tap 20k
xloadp released_b released vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xloadn released_b released 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.control
set num_threads=1
save v(held_p) v(held_n) v(released) v(preset_tie) v(preset_on) v(en) i(vguard) v(xguard.c_p) v(xguard.c_n) v(xguard.nbias)
tran 1n 4600n 0 200p
echo "tstep_ps = 200"

let held = v(held_p) - v(held_n)
meas tran supply find v(en) at=10n
let half = supply / 2

* bias start-up after en rises, to 90 % of the settled bias
meas tran bias_settled find v(xguard.nbias) at=400n
let bias_level = 0.9 * bias_settled
meas tran bias_time when v(xguard.nbias)=$&bias_level rise=1
let startup_ns = (bias_time - 0.5n) * 1e9
echo "startup_ns = $&startup_ns"

* comparator delays, from the held level leaving the window and from its return after -0.36 V
meas tran trip_time when v(xguard.c_p)=$&half rise=1 from=477n
meas tran recover_time when v(xguard.c_n)=$&half fall=1 from=402n
let decision_ns = (trip_time - 477.4n) * 1e9
let recovery_ns = (recover_time - 402.4n) * 1e9
echo "decision_ns = $&decision_ns"
echo "recovery_ns = $&recovery_ns"

* guard current, armed with the clock running, and off
meas tran on_current avg i(vguard) from=427n to=477n
meas tran off_current avg i(vguard) from=4500n to=4600n
let guard_on_ua = -on_current * 1e6
let guard_off_na = -off_current * 1e9
echo "guard_on_ua = $&guard_on_ua"
echo "guard_off_na = $&guard_off_na"

* resample on a 1 ns grid, so a check instant in ns is an index
linearize held v(released) v(preset_tie) v(preset_on) v(en)
let half = tran1.half
let errors = 0
let seen = 0
let found_pos = 0
let found_neg = 0
let rel_edge_pos = 0
let rel_edge_neg = 0

* check both outputs after each edge and just before the next, from the start-up on
let k = -11
while k < 158
  let check = 0
  while check < 2
    let at_ns = 302 + k * 25 + 5 + check * 19
    let rel = v(released)[at_ns] gt half
    let tie = v(preset_tie)[at_ns] gt half
    let hold = (v(preset_on)[at_ns] gt half) | (v(en)[at_ns] lt half)

    * complementary outputs at every check
    if rel eq tie
      let errors = errors + 1
      echo "error: k $&k check $&check released and preset_tie agree"
    end

    * reset by preset_on or en
    if hold
      if rel
        let errors = errors + 1
        echo "error: k $&k check $&check released while preset_on or en holds the tie"
      end
      let seen = 0
    end

    * transit test, held level outside only from edge 7, so release exactly at edge 8
    if (hold eq 0) & (k lt 10)
      let want = k ge 8
      if rel ne want
        let errors = errors + 1
        echo "error: k $&k check $&check released is $&rel, release expected at edge 8 only"
      end
    end

    * staircases, release once and hold
    if (hold eq 0) & (k ge 10)
      if seen & (rel eq 0)
        let errors = errors + 1
        echo "error: k $&k check $&check released fell without a reset"
      end
      if rel & (seen eq 0)
        if check eq 1
          let errors = errors + 1
          echo "error: k $&k released between reference edges"
        end
        if k lt 83
          let found_pos = 1
          let rel_edge_pos = k
        else
          let found_neg = 1
          let rel_edge_neg = k
        end
        echo "release at edge $&k"
        let seen = 1
      end
    end
    let check = check + 1
  end
  let k = k + 1
end

* threshold between the levels held before the release edge and the edge before it
if found_pos
  let before = 302 + rel_edge_pos * 25 - 1
  let thr_pos = 1e3 * (held[before] + held[before - 25]) / 2
  echo "thr_pos_mv = $&thr_pos"
else
  let errors = errors + 1
  echo "error: no release on the positive staircase up to 240 mV"
end
if found_neg
  let before = 302 + rel_edge_neg * 25 - 1
  let thr_neg = -1e3 * (held[before] + held[before - 25]) / 2
  echo "thr_neg_mv = $&thr_neg"
else
  let errors = errors + 1
  echo "error: no release on the negative staircase down to -240 mV"
end
echo "sequence_errors = $&errors"
.endc
.end
