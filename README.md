# frolock

frolock is a 2.4 GHz integer-N sub-sampling PLL for the LO of a SKY130 radio transceiver. A
master-slave sampling phase detector samples the VCO tank directly at each rising edge of a
40 MHz reference, so detector and transconductor noise reach the output without the N² gain of a
classical PLL. A transconductor turns the held voltage into current for a passive loop filter,
which sets the control voltage of an NMOS cross-coupled LC VCO with a 4-bit MIM bank and a pfet
varactor. A divide-by-60 divider and a band-select search run only at start-up. They choose the
bank code, a control-voltage preset and the loop-gain setting, then the divider is powered down
and a release guard lets the loop go at a REF edge where the detector is clear of both of its
nulls. The loop locks from that frozen state.

Every block is a hand-written SPICE subcircuit on sky130A transistors, resistors and capacitors.
The coil is a lumped 2 nH, Q = 10 model outside the core. The four cells of the core (vco_pair,
cap_bank, msspd and gm) are drawn, and every bench simulates their extracted layout, except
vco_band_schematic, which holds the bank rows on the schematics as well.

## Block diagram

```
 ref 40 MHz ─► msspd: ref buffer, masters A/B (ping-pong), followers, slave ─┬─► gm ─► loop_filter ─► vctrl
                   ▲ outp/outn                                              │  g[3:0]  R C1, preset_dac    │
                   │                    preset_on ─► release_guard ◄────────┘  preset_tie ─► filter, DAC   │
   outp/outn ◄──── vco: coil, vco_pair, vco_tail, cap_bank b[3:0], varactor ◄──────────────────────────────┘
                   │
                   ▼ AC-coupled, start-up only
             divider: div_cml2 ► div_tspc2 ► 3 × div23 (÷15) ► div_out (÷60)
```

| Port | Direction | Meaning |
| --- | --- | --- |
| ref | in | 40 MHz reference, CMOS levels |
| en | in | 1 powers the PLL |
| b3..b0 | in | bank code, frozen after band select |
| p7..p0 | in | vctrl preset code, used while preset_on = 1 |
| g3..g0 | in | transconductor setting, gm = (gsel + 1) × 1 uS; band_select sets gsel + 1 to 828 uS·MHz/V over KVCO, rounded |
| preset_on | in | 1 ties vctrl to the preset and steers the gm output to a dummy node; its fall requests the release |
| div_en | in | 1 runs the divider (band select only) |
| outp, outn | out | LO, the tank nodes |
| div_out | out | divide-by-60 output for band select |
| released | out | 1 once release_guard has opened the preset tie, one REF edge after a held voltage beyond its threshold |
| vctrl | out | control voltage, test access only |
| vdd, vss | supply | 1.62 to 1.98 V |

## Results

Every figure below is from the whole sign-off run (`make test` through `.ci/run`) on a clean clone
of this tree on 2026-12-23 (started 03:54, commit bc0faa5, 27.1 minutes on 8 cores, in a clone
with shared/ beside it), with the four drawn core cells simulated from their extracted layout
(capacitance only) and every other block from its schematic, at a fixed step of 15 ps. The core's
configuration ended SIGNOFF PASS and the whole circuit's SIGNOFF OPEN, with 45 of 47 rows met,
both failures listed in signoff/pending, and all seven planted faults caught (six in frolock.toml,
one in core.toml). The table is drawn by `make datasheet` (frolock/results_table.py) from that
run's folder, and doc/datasheet.rst carries the same figures by group. Phase noise and spur
figures are estimates from .noise and from the locked run's ripple, as their rows say, and the
jitter comes from the real-number model. A dash is a corner at which the run made no figure for
the row, and a range is the least and greatest value over the row's 10 fixed-seed mismatch
samples.

| Row | Figure | Limit | Source | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|---|
| bank_low | vco_band.fmin_ghz | <= 2.28 GHz | extracted core | 2.147 | 2.037 | 2.042 | 2.272 |
| bank_high | vco_band.fmax_ghz | >= 2.6 GHz | extracted core | 2.758 | 2.643 | 2.671 | 2.887 |
| bank_gap | vco_band.overlap_mhz | >= 0 MHz | extracted core | 12.31 | 5.466 | 22.53 | 22.8 |
| bank_low_schematic | vco_band_schematic.fmin_ghz | <= 2.28 GHz | schematic, estimated wire loads in vco_pair, cap_bank | 2.149 | 2.039 | 2.044 | 2.276 |
| bank_high_schematic | vco_band_schematic.fmax_ghz | >= 2.6 GHz | schematic, estimated wire loads in vco_pair, cap_bank | 2.766 | 2.65 | 2.679 | 2.895 |
| bank_gap_schematic | vco_band_schematic.overlap_mhz | >= 0 MHz | schematic, estimated wire loads in vco_pair, cap_bank | 10.62 | 4.573 | 22.59 | 20.62 |
| search_kvco | loop.kvco_mhz_per_v | >= 25 and <= 120 MHz/V | extracted core | 105.4 | 107 | 71.74 | 102.7 |
| preset_step | loop.preset_step_mhz | <= 0.5 MHz | extracted core | 0.3274 | 0.299 | 0.2005 | 0.3509 |
| preset_dac_step | preset_block.step_max_mv | <= 4.5 mV | schematic | 3.126 | 2.814 | 2.809 | 3.794 |
| preset_dac_monotonic | preset_block.step_min_mv | >= 0 mV | schematic | 3.106 | 2.412 | 2.705 | 3.398 |
| divider_low | divider.cycles_min | >= 60 | schematic | - | 60 to 60 | - | - |
| divider_high | divider.cycles_max | <= 60 | schematic | - | 60 to 60 | - | - |
| vco_pn | pn_vco.l1m_dbc | >= -200 and <= -106 dBc/Hz | extracted core | -115.2 | -115.4 | -115 | -116 |
| inband_pn | pn_inband.l100k_dbc | >= -200 and <= -112 dBc/Hz | extracted core | -129.6 | -124.7 | -124 | -132 |
| inband_pn_stretch | pn_inband.l100k_dbc | >= -200 and <= -120 dBc/Hz (stretch) | extracted core | -129.6 | -124.7 | -124 | -132 |
| inband_reference | pn_inband.ref_dbc | none, reported separately | computed for an assumed -150 dBc/Hz reference floor raised by 20 log10(60) | -114.4 | -114.4 | -114.4 | -114.4 |
| tank_amplitude | loop.amp_mv | >= 400 mV | extracted core | 586.6 | 495.7 | 316 | 628.3 |
| tank_amplitude_spread | loop.amp_mv | >= 504 and <= 756 mV | extracted core | 586.6 | 495.7 | 316 | 628.3 |
| lock_tt | loop.ferr_ppm | <= 10 ppm | extracted core | 0.4749 | - | - | - |
| lock | loop.ferr_ppm | <= 10 ppm | extracted core | 0.4749 | 2.511 | 0.07154 | 0.008686 |
| stability | loopgain.pm_deg | >= 45 deg | extracted core | 51.6 to 52.11 | - | - | - |
| stability_corners | loopgain.pm_deg | >= 45 deg | extracted core | 51.68 | 54.87 | 53.71 | 47.59 |
| stability_kvco_low | loopgain.pm_kvco_low_deg | >= 45 deg | extracted core | 50.47 | 50.1 | 45.56 | 47.75 |
| stability_kvco_high | loopgain.pm_kvco_high_deg | >= 45 deg | extracted core | 51.43 | 54.83 | 53.72 | 47.75 |
| stability_lock_floor | loopgain.pm_floor_deg | >= 45 deg | extracted core | 50.9 | 54.21 | 52.37 | 47.32 |
| gm_r_unit | gm_block.gm_r_unit | >= 0.018 and <= 0.022 | extracted gm | 0.01989 | 0.01839 | 0.01932 | 0.02087 |
| release_kick | filter_block.kick_abs_mv | <= 1.4 mV | extracted gm | 0.1819 | 0.1432 | 0.109 | 0.2267 |
| guard_threshold_pos | release_guard.thr_pos_mv | >= 130 and <= 190 mV | extracted gm | 159 | 145 | 145 | 173 |
| guard_threshold_neg | release_guard.thr_neg_mv | >= 130 and <= 190 mV | extracted gm | 159 | 143 | 143 | 173 |
| guard_threshold_mismatch | release_guard.thr_pos_mv | >= 130 and <= 190 mV | extracted gm | 151 to 169 | - | - | - |
| guard_sequence | release_guard.sequence_errors | <= 0 | extracted gm | 0 | 0 | 0 | 0 |
| spur | loop.spur_dbc | >= -200 and <= -50 dBc | extracted core | -80.13 | -83.9 | -87.19 | -78.22 |
| spur_20mhz | loop.spur20_dbc | >= -200 and <= -50 dBc | extracted core | -72 | -77.2 | -76.26 | -66.05 |
| tank_pm_20mhz | loop.pm20_dbc | >= -200 and <= -50 dBc | extracted core | -70.71 | -84.57 | -70.92 | -63.54 |
| tank_pm_40mhz | loop.pm40_dbc | >= -200 and <= -50 dBc | extracted core | -69.8 | -79.14 | -55.01 | -66.28 |
| handover_pm_20mhz | handover.ho_pm20_dbc | >= -200 and <= -50 dBc | extracted core, loop open (vctrl held) | -71.05 | -75.98 | -70.85 | -69.01 |
| handover_pm_20mhz_mismatch | handover.ho_pm20_dbc | >= -200 and <= -50 dBc | extracted core, loop open (vctrl held) | -75.52 to -56.19 | - | - | - |
| handover_pm_40mhz | handover.ho_pm40_dbc | >= -200 and <= -50 dBc | extracted core, loop open (vctrl held) | -71.58 | -72.55 | -54.09 | -67.47 |
| handover_pm_80mhz | handover.ho_pm80_dbc | >= -200 and <= -50 dBc | extracted core, loop open (vctrl held) | -66.43 | -65.63 | -59.97 | -65.1 |
| power | power.total_mw | <= 9 mW | extracted core | 7.746 | - | - | - |
| startup_time | startup.t_ns | <= 100 ns | extracted core | - | 48.17 to 53.69 | - | - |
| startup_amp | startup.amp_mv | >= 200 mV | extracted core | - | 260.3 to 303.1 | - | - |
| jitter | model.jitter_ps | <= 1 ps | model, figures from extracted core | 0.1571 | 0.2052 | 0.2269 | 0.1232 |
| model_vctrl | loop.vctrl_err_mv | <= 25 mV | model against extracted core | 6.833 | 5.102 | 1.247 | 2.82 |
| fsm_bench | fsm_bench.failures | <= 0 | band_select RTL against the model | 0 | - | - | - |
| fsm_reset | fsm_reset.unknown | <= 0 | band_select RTL in Icarus | 0 | - | - | - |
| fsm_setup | fsm_flow.setup_slack_ns | >= 0 ns | band_select routed on sky130hd | 4.96 | - | - | - |
| fsm_hold | fsm_flow.hold_slack_ns | >= 0 ns | band_select routed on sky130hd | 0.1828 | - | - | - |
| fsm_route | fsm_flow.violations | <= 0 | band_select routed on sky130hd | 0 | - | - | - |

In the loop bench, at its own request phase, release_guard released at its first decision edge at
every corner, 27, 33, 50 and 26 degrees from the unstable null at tt, ss_hot, ss_cold and ff_cold
(guard angles 22, 29, 45 and 20 degrees). band_select's own RTL drives that release in manual mode
through d_cosim: preset_on falls 0.61 ns after the planned REF edge, and done rises two REF edges
later at every corner. The lock rows (lock_tt and lock) read the mean frequency over reference
cycles 30 to 50 counted from released, not from the release request: the guard's wait depends on
the tank's phase at the request, and can run to its time-out. The misses are at ss_cold, where the
constant-gm tail current falls 39 %: the locked tank swings 316 mV there, under the 400 mV floor
and 46 % below tt (ss_hot's 496 mV is also outside the ±20 % band). The bank rows are judged at the
circuit's frequency (Richardson's extrapolation from 15 and 7.5 ps at the bank's edges), and the
handover rows on a run whose slave holds within Kpd·sin 10° of zero (-17.3 to +25.9 mV over the
corners and samples).

The loop filter's ripple capacitor is the varactor's gates with the wiring on vctrl, so loopgain
fits R, C1 and C2 to an .ac of vctrl with every load that the top cell puts on it, at each
corner's locked vctrl and at the lowest vctrl that band select can leave the band at
(stability_lock_floor).

The jitter row comes from the real-number model with each corner's own block figures, and
model_vctrl compares the model's settled vctrl with the transistors' in the loop bench. For the
loop bench's own release the model predicts lock after 23, 30, 36 and 19 reference cycles at tt,
ss_hot, ss_cold and ff_cold (the first cycle from which every period stays within 20 ppm), against
18, 25, 43 and 14 cycles on the transistors. At ss_cold the model ends that release at 14.1 ppm
over cycles 30 to 50, where the transistors end it at 0.07 ppm, so there the model is the more
pessimistic of the two. The model's lock sweep at ±0.73 MHz start error locks all 96 starts at
tt, ss_hot and ff_cold, but misses 1 at ss_cold, which signoff/pending lists.

The band-select logic met its rows in the same run: fsm_bench ran 38 cases without a failure
(band select 4.54 ms from start to done in the longest, a time-out forced at every corner's
table), fsm_reset read no unknown output, and the routed block has 4.96 ns of setup slack, 0.18 ns
of hold slack and no violation.

![lock at tt](doc/loop_tt.png)

The plot is the whole loop at tt from the same sign-off run (core extracted), drawn by `make
datasheet` from the loop bench's waveform. The preset holds vctrl at 0.749 V with the tank
within 1 ppm of 2.4 GHz. After the release edge (dashed) the loop turns the phase away from the
unstable null, runs up to about +1700 ppm and down to -370 ppm, and settles at 0.756 V, within
20 ppm in every reference period from the 18th after release.

## Drawn core

![drawn core](doc/core_layout.png)

The four core cells are drawn by Magic scripts on the kit's own device generators
(layout/core.tcl, which sources one script a cell) and signed off by `signoff run
signoff/core.toml`: no violation in the kit's KLayout deck or in Magic's full rules, an LVS match
against each cell's schematic, and one row on each block alone at tt, ss_hot and ff_cold. Magic
extracts every finger as a transistor of its own. layout/merge.py joins the fingers of each
transistor back into the schematic's form and keeps every capacitor, and every bench of both
configurations simulates that netlist (capacitance only, no wire resistance). The figures below
are from the whole run of 2026-12-21 (15:28, commit bd7f71a), extracted layout, and the whole
runs of 2026-12-22 (19:24, commit f698a13, and 22:43, commit ba7540a) gave the same values.

| Cell | Area (um²) | Wiring (fF) | Drawn for matching |
| --- | --- | --- | --- |
| vco_pair | 485 | 204 | 92 fingers on one diffusion, two-finger units in ABBA order, a dummy pair at each end, its p-well in a deep n-well tied to tail |
| cap_bank | 8201 | 867 | rows in bit order 3 2 3 1 3 2 3 0 3 2 3 1 3 2 3, so every bit is centred on the middle row; the n half the mirror of the p half; p and n on metal4 and metal5 spines |
| msspd | 4976 | 542 | the four samplers in one row (ap bp bn an) with each tank pin midway between its A and B samplers, hold capacitors under their samplers, master B's gate logic the mirror of A's, the pulse lines shielded from the toggle's nets |
| gm | 3695 | 336 | input pair in ABBA order, each output mirror unit in the middle of its diode row, the two halves of each degeneration resistor side by side, the tail units of both sides interleaved |

The schematics that LVS matches hold no wire loads, because LVS refuses ideal capacitors.
cells/wires/ holds the drawn wiring of vco_pair and cap_bank, the two drawn cells across the tank,
as estimated wire loads, rounded to 0.5 fF: every pair of nets that Magic's extraction joins in
vco_pair, and in cap_bank every pair joined by 2 fF or more. The bench vco_band_schematic puts them
inside those cells' subcircuits (frolock/spice.py, schematic_netlist) and judges bank_low,
bank_high and bank_gap on that schematic view, beside vco_band on the extracted core. msspd's and
gm's schematics carry no wire loads in that view; msspd's drawn wiring on its tank pins is 6.4 fF a
side. In the whole run of 2026-12-23 (03:54, commit bc0faa5) the schematic view's bank edges lie
0.10 to 0.33 % above the extracted core's at every corner, and both views meet the three bank rows.

| Row (core.toml) | Figure | Limit | tt | ss_hot | ff_cold |
| --- | --- | --- | --- | --- | --- |
| pair_startup_gain | pair_block.startup_gain | >= 1.5 | 2.15 | 1.59 | 2.96 |
| bank_lsb | bank_block.lsb_ff | 55 to 82 fF | 65.5 | 74.6 | 56.9 |
| msspd_kpd | detector_block.kpd_v_per_rad | 0.33 to 0.52 V/rad | 0.416 | 0.345 | 0.462 |
| msspd_master_skew | detector_block.master_skew_ps | -1 to 1 ps | 0.134 | 0.429 | 0.360 |
| gm_unit | gm_block.gm_r_unit | 0.018 to 0.022 | 0.0199 | 0.0184 | 0.0209 |

The planted layout fault draws master B's sampler gate line 40 um longer than master A's. The
same run's rerun of the skew row on the patched copy read -1.43 ps at tt, -1.73 ps at ss_hot and
-0.82 ps at ff_cold, so the row caught it at two of its three corners.

## Real-number model

The loop is also modelled in SystemVerilog with real-valued signals (model/, one module a block,
run in Icarus). It steps at each REF edge. The detector holds Kpd sin θ after the slave's settling
delay, gm drives -gm times the held voltage into the filter within its current limit, the R, C1,
C2 filter is solved exactly between events, and the VCO follows the frozen band's measured
f(vctrl) table. While the preset tie is closed vctrl sits at the preset, and the guard opens the
tie at the first REF edge after a held voltage beyond 0.087 VDD in either sign. The in-band
density (detector and gm, referred to phase) is added to each sample as white phase, and the VCO
density as a random walk of its phase, both from fixed seeds.

The model bench (`make bench BENCH=model CORNER=tt`) takes every figure from block runs at its own
corner and state: Kpd and the slave's delay from the phase-stepped detector run, gm and its limit,
the .ac fit of the impedance that gm drives, the state and four oscillator runs around it for the table, and the pn_inband
and pn_vco computations for the densities. It prints the jitter from 10 kHz to 10 MHz of a locked
run of 2^17 reference periods, and sweeps 48 release-request phases with a start error of ±0.73
MHz, listing every start that misses 10 ppm over cycles 30 to 50. The loop bench runs the same
model with its own block figures and prints the model's settled vctrl and lock time beside the
transistors'.

The loop's model leaves out the detector curve's harmonics, gm's output conductance (a 5 to 8 Mohm
shunt on vctrl) and the varactor's C2 moving with vctrl, the handover sidebands at 20, 40 and
80 MHz (the loop bench reads them on transistors), amplitude noise, the vctrl ripple inside a
reference period, the divider and the band search. The divider and the band search are modelled
apart, for fsm_bench, by a VCO over all 16 bank codes with the preset DAC and the divider
(model/bank_vco.sv), which reuses the loop model's detector and release guard.

## Band-select logic

band_select (rtl/band_select.sv, synthesisable SystemVerilog) runs the start-up on the reference
clock. It counts divider edges in the divider's own clock domain as a Gray code, synchronised onto
the reference, and compares each count over M reference cycles with M. It searches the bank code
from the MSB with the preset at the window's top, keeping the largest code that reaches 2.4 GHz
by two counts (M = 4096). It searches the preset from the MSB on M = 4096, counts the result and a
preset 16 steps away on M = 32768, walks along that slope to the two presets that bracket the
target, counts both on M = 32768 and keeps the nearer. The same pair of long counts sets g from a
table. It then powers the divider down, drops preset_on one reference cycle later and waits for
released. After 256 reference cycles without it, it moves the preset once to the other bracketing
code. In manual mode the host's band, preset and gain go straight to the top cell and the
sequence starts at the power-down. The loop bench runs the RTL in that mode inside its ngspice
run of the lock, through d_cosim with Icarus.

Three benches judge the logic, each once and without corners. fsm_bench runs the RTL against the
real-number model's bank VCO, detector and guard, over VCO tables of every corner taken from a
whole run (tests/cases/fsm_table_*.txt, written by frolock/fsm_cases.py), bank offsets over one
step in eighths, a start error near zero that forces the guard's time-out, and manual mode. It
checks band, preset, gsel, the order of power-down, request, release and done, the start error
against the 0.73 MHz budget and the 5 ms budget. fsm_reset is a reset test in Icarus that fails on
any unknown output. fsm_flow takes the RTL through the kit's stock OpenROAD flow on sky130hd and
prints setup and hold slack at the slow and fast corners with a 5 % derate, and the routing
violations.

The datasheet (doc/datasheet.rst) describes the IP for its user, with the start-up sequence, the
results per corner and their sources, and plots drawn from the last whole run.

## Running it

You need ngspice 45 (with d_cosim and Icarus' ivlng module), Magic 8.3, Icarus Verilog 13, Yosys
with read_slang, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, the sky130A PDK under
`$PDK_ROOT`, Python 3 with pip, and `signoff`, the project's sign-off command (KLayout only for the
layout picture). Every make target installs the Python packages it imports from requirements.txt.
Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is listed in signoff/pending.

Lock the whole loop at the typical corner and plot vctrl and the tank frequency against time
(8.3 minutes of CPU in a fresh clone on 2026-12-22, core build included; machines of the same kind
differ by about two):

    make loop

Run the unit tests and the whole sign-off run, which ends with the verdict and the open items:

    make test

Draw the core (build/gds), extract it with parallel fingers joined (build/core, the netlists the
benches simulate), and redraw doc/core_layout.png:

    make core
    make core-plot

One bench at one corner, while you work:

    make bench BENCH=vco_band CORNER=ss_hot

Take the band-select logic through the kit's stock OpenROAD flow on sky130hd, routed, and time it
after routing at the slow and fast Liberty corners with a 5 % derate (about 9 minutes and 15 CPU
minutes on two threads):

    make flow

Redraw the datasheet's plots (doc/tuning.png, doc/phase_noise.png, doc/loop_tt.png) and its
tables (doc/datasheet_results.rst, doc/datasheet_timing.rst, and the README's table in
build/datasheet/readme_results.md) from a whole run's folder:

    make datasheet RUN=build/signoff/frolock NAME="date time, commit"

Two design sweeps run outside the sign-off run, and their results are recorded in
doc/design_notes.rst: the tank frequency at the fixed step and at half of it against the
trapezoidal prediction, and each block's shortest bench at the crossed corners (fast and hot at
the low supply, slow transistors with low resistors and capacitors, fast ones with high).

    make step-check
    make crossed

## Files

| Path | Contents |
| --- | --- |
| cells/ | one subcircuit a block, parents vco, divider and frolock; in cells/wires/ the estimated wire loads of the drawn vco_pair and cap_bank for the schematic view |
| layout/ | Magic scripts of the drawn core (core.tcl and one a cell), the finger merge of its extraction, the layout picture |
| benches/ | ngspice decks (startup, divider, power, release_guard, gm_block, filter_block, preset_block, pair_block, bank_block) and the logic's testbenches (fsm_bench, fsm_reset) |
| rtl/ | band_select, the start-up logic |
| flow/ | the band-select logic's flow configuration, constraints and corner timing script, run by the fsm_flow bench |
| model/ | the real-number SystemVerilog model of the loop, one module a block, and the bank VCO that fsm_bench runs band_select against |
| frolock/ | measurement code, the model's Python side and the command benches (vco_band, which also runs as vco_band_schematic, pn_vco, pn_inband, loopgain, handover, loop, model, detector_block, fsm_bench, fsm_reset, fsm_flow), the datasheet scripts |
| signoff/ | the configurations (frolock.toml for the whole circuit, core.toml for the drawn cells), the locked limits and the open items |
| sweeps/ | the crossed corners and the step check, run by make targets outside the sign-off run |
| tests/ | unit tests, their inputs in tests/cases, planted faults in tests/faults |
| doc/ | datasheet with its generated tables and plots, design review and design notes |
