# frolock

frolock is a 2.4 GHz integer-N sub-sampling PLL for the LO of a SKY130 radio transceiver. A
master-slave sampling phase detector samples the VCO tank directly at each rising edge of a
40 MHz reference, so detector and transconductor noise reach the output without the N² gain of a
classical PLL. A transconductor turns the held voltage into current for a passive loop filter,
which sets the control voltage of an NMOS cross-coupled LC VCO with a 4-bit MIM bank and a pfet
varactor. A divide-by-60 divider and a band-select search run only at start-up. They choose the
bank code, a control-voltage preset and the loop-gain setting, then the divider is powered down
and the loop locks from that frozen state.

Every block is a hand-written SPICE subcircuit on sky130A transistors, resistors and capacitors.
The coil is a lumped 2 nH, Q = 10 model outside the core.

## Block diagram

```
 ref 40 MHz ─► msspd: ref buffer, masters A/B (ping-pong), followers, slave ─► gm ─► loop_filter ─► vctrl
                   ▲ outp/outn                                               g[3:0]   R C1 C2, preset_dac │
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
| preset_on | in | 1 ties vctrl to the preset and steers the gm output to a dummy node |
| div_en | in | 1 runs the divider (band select only) |
| outp, outn | out | LO, the tank nodes |
| div_out | out | divide-by-60 output for band select |
| vctrl | out | control voltage, test access only |
| vdd, vss | supply | 1.62 to 1.98 V |

## Results

RESULTS_TABLE

## Running it

You need ngspice 45, the sky130A PDK under `$PDK_ROOT`, Python 3 with NumPy and pytest (and
matplotlib for the plot), and `signoff`, the project's sign-off command. Only a run whose last
line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending.

Lock the whole loop at the typical corner and plot vctrl and the tank frequency against time
(about an hour of CPU):

    make loop

Run the unit tests and the whole sign-off run, which ends with the verdict and the open items:

    make test

One bench at one corner, while you work:

    make bench BENCH=vco_band CORNER=ss_hot

## Files

| Path | Contents |
| --- | --- |
| cells/ | one subcircuit a block, parents vco, divider and frolock |
| benches/ | ngspice decks (startup, divider, power) |
| frolock/ | measurement code and the command benches (vco_band, pn_vco, pn_inband, loopgain, loop) |
| signoff/ | the configuration, the locked limits and the open items |
| tests/ | unit tests, their inputs in tests/cases, planted faults in tests/faults |
| doc/ | design review and design notes |
