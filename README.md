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
The coil is a lumped 2 nH, Q = 10 model outside the core.

## Block diagram

```
 ref 40 MHz ─► msspd: ref buffer, masters A/B (ping-pong), followers, slave ─┬─► gm ─► loop_filter ─► vctrl
                   ▲ outp/outn                                              │  g[3:0]  R C1 C2, preset_dac │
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
| g3..g0 | in | transconductor setting, gm = (gsel + 1) × 1 uS |
| preset_on | in | 1 ties vctrl to the preset and steers the gm output to a dummy node; its fall requests the release |
| div_en | in | 1 runs the divider (band select only) |
| outp, outn | out | LO, the tank nodes |
| div_out | out | divide-by-60 output for band select |
| released | out | 1 once release_guard has opened the preset tie, one REF edge after a held voltage beyond its threshold |
| vctrl | out | control voltage, test access only |
| vdd, vss | supply | 1.62 to 1.98 V |

## Results

Every figure below is from the whole sign-off run (`make test`, schematic netlists of every
block, no layout extracted) on a clean clone of this tree on 2026-12-20. Phase noise and spur
figures are estimates from .noise and from the locked run's ripple, as their rows say. Blank cells
are corners that a row does not name, or rows whose bench does not exist yet. Ranges are over the
10 fixed-seed mismatch samples. Rows that are not met, and every part that is not built yet, are
listed in signoff/pending, which `make test` prints after the verdict.

| Row | Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| lock_tt | loop.ferr_ppm | <= 10 ppm | 0.8065 |  |  |  |
| lock | loop.ferr_ppm | <= 10 ppm | 0.8065 | 41.54 | 4.398 | 0.04323 |
| inband_pn | pn_inband.l100k_dbc | <= -112 dBc/Hz | -123.4 | -119.2 | -122 | -127.1 |
| inband_pn_stretch | pn_inband.l100k_dbc | <= -120 dBc/Hz | -123.4 | -119.2 | -122 | -127.1 |
| vco_pn | pn_vco.l1m_dbc | <= -106 dBc/Hz | -109.3 | -107.2 | -109.1 | -108.5 |
| bank_low | vco_band.fmin_ghz | <= 2.28 GHz | 2.128 | 2.008 | 2.023 | 2.266 |
| bank_high | vco_band.fmax_ghz | >= 2.6 GHz | 2.744 | 2.617 | 2.629 | 2.876 |
| bank_gap | vco_band.overlap_mhz | >= 0 MHz | 18.06 | 9.923 | 2.853 | 17.23 |
| divider_low | divider.cycles_min | >= 60  |  | 60 to 60 |  |  |
| divider_high | divider.cycles_max | <= 60  |  | 60 to 60 |  |  |
| spur | loop.spur_dbc | <= -50 dBc | -71.49 | -71.74 | -68.87 | -76.33 |
| jitter | model.jitter_ps | <= 1.0 ps |  |  |  |  |
| power | power.total_mw | <= 9 mW | 7.792 |  |  |  |
| model_vctrl | loop.vctrl_err_mv | <= 25 mV |  |  |  |  |
| stability | loopgain.pm_deg | >= 45 deg | 52.29 to 52.54 |  |  |  |
| startup_time | startup.t_ns | <= 100 ns |  | 42.58 to 51.55 |  |  |
| startup_amp | startup.amp_mv | >= 200 mV |  | 234.2 to 260.6 |  |  |
| fsm_bench | fsm_bench.failures | <= 0  |  |  |  |  |
| fsm_reset | fsm_reset.unknown | <= 0  |  |  |  |  |
| fsm_setup | fsm_flow.setup_slack_ns | >= 0 ns |  |  |  |  |
| fsm_hold | fsm_flow.hold_slack_ns | >= 0 ns |  |  |  |  |
| fsm_route | fsm_flow.violations | <= 0  |  |  |  |  |
| search_kvco | loop.kvco_mhz_per_v | >= 25 and <= 120 MHz/V | 74.75 | 85.74 | 100.7 | 58.71 |
| preset_step | loop.preset_step_mhz | <= 0.5 MHz | 0.2533 | 0.2614 | 0.307 | 0.2188 |
| spur_20mhz | loop.spur20_dbc | <= -50 dBc | -93.91 | -64.5 | -92.89 | -88.28 |
| tank_pm_20mhz | loop.pm20_dbc | <= -50 dBc | -80.37 | -51.89 | -83.39 | -83.74 |
| tank_pm_40mhz | loop.pm40_dbc | <= -50 dBc | -39.85 | -34.36 | -35.01 | -42.51 |

The last five rows are the project's own, beside the specification's. The lock at ss_hot misses
because the frozen start error there (-0.84 MHz) is beyond the 0.8 MHz budget and the loop is
still settling at cycle 30. The tank's own phase modulation at 40 MHz, read from its zero
crossings, is -34 to -43 dBc, far above the -69 to -76 dBc that the specification's estimate
from vctrl ripple gives. It comes from the sampling masters' make-before-break overlap, which
loads the tank with a second hold capacitor for about 0.4 ns every period.

Separate `signoff sim` runs at the other corners, not part of the whole run, gave a phase margin
of 52.5 degrees at ss_hot and 51.1 degrees at ss_cold.

![lock at tt](doc/loop_tt.png)

The plot is the whole loop at tt from the same sign-off run (schematic), drawn by `make loop`'s
plot step. The preset is released at 35 ns, 37.5 degrees from the detector's unstable
null, and the loop settles within about 20 reference cycles. The short dips of the frequency once
every reference period are the sampler handover described above.

## Running it

You need ngspice 45, the sky130A PDK under `$PDK_ROOT`, Python 3 with pip, and `signoff`, the
project's sign-off command. Every make target installs the Python packages it imports from
requirements.txt. Only a run whose last
line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending.

Lock the whole loop at the typical corner and plot vctrl and the tank frequency against time
(about half an hour of CPU):

    make loop

Run the unit tests and the whole sign-off run, which ends with the verdict and the open items:

    make test

One bench at one corner, while you work:

    make bench BENCH=vco_band CORNER=ss_hot

Two design sweeps run outside the sign-off run, and their results are recorded in
doc/design_notes.rst: the tank frequency at the fixed step and at half of it against the
trapezoidal prediction, and each block's shortest bench at the crossed corners (fast and hot at
the low supply, slow transistors with low resistors and capacitors, fast ones with high).

    make step-check
    make crossed

## Files

| Path | Contents |
| --- | --- |
| cells/ | one subcircuit a block, parents vco, divider and frolock |
| benches/ | ngspice decks (startup, divider, power, release_guard, gm_block, filter_block, preset_block) |
| frolock/ | measurement code and the command benches (vco_band, pn_vco, pn_inband, loopgain, handover, loop) |
| signoff/ | the configuration, the locked limits and the open items |
| sweeps/ | the crossed corners and the step check, run by make targets outside the sign-off run |
| tests/ | unit tests, their inputs in tests/cases, planted faults in tests/faults |
| doc/ | design review and design notes |
