frolock datasheet
=================

frolock is a 2.4 GHz integer-N sub-sampling PLL for the LO of a SKY130 radio transceiver. It
multiplies a 40 MHz reference by 60. A master-slave sampling phase detector samples the VCO tank
directly at each rising reference edge, so the detector's and the transconductor's noise reach the
output without the N² gain of a divider in the loop. The VCO is an NMOS cross-coupled LC
oscillator with a 4-bit MIM bank and a pfet varactor. A divide-by-60 divider and the band-select
logic run only at start-up, where they pick the bank code, a control-voltage preset and the loop
gain. The divider is then powered down, and a release guard lets the loop go at a reference edge
where the detector is clear of both of its nulls.

The analog blocks are hand-written SPICE subcircuits on sky130A devices, and the four cells of
the core (vco_pair, cap_bank, msspd, gm) are drawn. The band-select logic is synthesisable
SystemVerilog (rtl/band_select.sv) that goes through the kit's stock OpenROAD flow on sky130hd.
The 2 nH coil is a lumped model with a Q of 10 and is not part of the IP.

Block diagram
-------------

::

    ref ──► msspd: masters A/B, followers, slave ──┬──► gm ──► loop_filter ──► vctrl
                ▲ outp/outn                         │   g[3:0]   R, C1, preset_dac
                │              preset_on ──► release_guard ──► preset_tie, released
    outp/outn ◄─ vco: coil, vco_pair, vco_tail, cap_bank b[3:0], varactor ◄── vctrl
                │
                ▼ AC-coupled, start-up only
          divider: div_cml2 ► div_tspc2 ► 3 × div23 ► div_out (÷60)
                                                        │
          band_select (ref_clk): b, p, g, preset_on, div_en ◄── div_out, released

Ports
-----

Analog top cell (cells/frolock.spice):

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ref
     - in
     - 40 MHz reference, CMOS levels
   * - en
     - in
     - 1 powers the PLL. The start-up figure is for a supply ramp with en high; a restart by en with
       the supply up is slower and misses 100 ns at ss_hot, and at tt after a short low pulse on en.
       (Two ngspice runs of the start-up deck with en driven and the supply up, extracted core,
       2026-12-22, not sign-off benches: at ss_hot, 470 ns to 90 % of the swing it had 0.6 us after
       en rose; at tt, 89.6 % of the swing before the pulse, 1.5 us after a 100 ns low pulse on en
       ended.)
   * - b3..b0
     - in
     - bank code, frozen after band select
   * - p7..p0
     - in
     - vctrl preset code, used while the preset tie is closed
   * - g3..g0
     - in
     - transconductor setting, gm = (g + 1) × 1 uS; band_select sets g + 1 to 828 uS·MHz/V over
       KVCO, rounded
   * - preset_on
     - in
     - 1 ties vctrl to the preset; its fall requests the release
   * - div_en
     - in
     - 1 runs the divider (band select only)
   * - outp, outn
     - out
     - LO, the tank nodes
   * - div_out
     - out
     - divide-by-60 output
   * - released
     - out
     - 1 once release_guard has opened the preset tie
   * - vctrl
     - out
     - control voltage, for test only
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V

Band-select logic (rtl/band_select.sv), clocked by the reference:

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ref_clk
     - in
     - the 40 MHz reference
   * - rst_n
     - in
     - asynchronous reset, active low; release it away from a rising reference edge
   * - start
     - in
     - a rising edge restarts the sequence (synchronised inside)
   * - manual
     - in
     - 1 takes band, preset and gain from the inputs below and skips the search
   * - band_in, preset_in, gsel_in
     - in
     - the host's codes in manual mode
   * - alt_up
     - in
     - in manual mode, the direction of the one preset move after a time-out
   * - div_out
     - in
     - the divider output, counted in its own clock domain
   * - released
     - in
     - from release_guard
   * - b, p, g
     - out
     - bank, preset and gain codes to the top cell
   * - preset_on, div_en
     - out
     - to the top cell
   * - done
     - out
     - 1 once the loop has been released

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - Supply
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 85 C
   * - Reference
     - 40 MHz, driven through 50 ohm with 200 ps edges in every bench
   * - Output load
     - 30 fF on each of outp and outn (the LO buffer)
   * - Sign-off corners
     - tt (1.80 V, 27 C), ss_hot (1.62 V, 85 C), ss_cold (1.62 V, -40 C), ff_cold (1.98 V, -40 C)

Start-up sequence
-----------------

After reset, or a rising start, band_select holds preset_on high and runs the divider. Every count
takes the divider's edges over M reference cycles in the divider's own clock domain, as a Gray
code that is synchronised onto the reference, and compares them with M, which is 2.4 GHz exactly.
A count starts 64 reference cycles (1.6 us) after each code change, once the bank switches and the
preset DAC have settled. vctrl charges C1 through R with a time constant of about 0.5 us: after a
step over the whole window it is still 20 mV from its end at ss_cold when the count starts, which
moves a count of 4096 cycles by under 10 kHz against its 0.59 MHz resolution (ngspice run of the
preset DAC, loop filter, gm and varactor at the four corners, 2026-12-22, schematic).

1. The preset is set to the window's high-frequency end and the bank code is searched from the MSB
   with M = 4096. The largest code that reaches the target by at least two counts (1.2 MHz) is kept,
   so the preset never has to end at the DAC's top code.
2. The preset is searched from the MSB with M = 4096. Because a count of 4096 cycles resolves only
   0.59 MHz, which is two to eight preset steps, that code is counted again with M = 32768 (73 kHz),
   and 16 presets away for KVCO.
3. From those two long counts the logic walks along the measured slope to the two presets that
   bracket the target, counts both with M = 32768, and keeps the nearer. The count difference over
   16 presets sets g from a table, so that gm × KVCO stays near its nominal value.
4. The divider is powered down, and preset_on falls one reference cycle later. release_guard
   opens the preset tie at the first reference edge after a held voltage beyond its threshold in
   either sign, and raises released. If released has not come within 256 reference cycles (the tank
   sat near a null with almost no drift), band_select moves the preset once to the other bracketing
   code, which was already counted, and waits again. done rises with released. The wait depends on
   the tank's phase at the request, so released can come any number of reference cycles after the
   request, up to the time-out. The lock row's 30 cycles count from released; counted from the
   request, the loop misses them when the request finds the tank near a detector null.

In manual mode the host's band, preset and gain go straight to the top cell, the divider stays off,
and the sequence begins at step 4, so preset_on falls at the second reference edge after reset.
If you calibrate the PLL from your own host, give it the band, preset and gain that your own counts
found, and set alt_up toward the other code that brackets the target. The loop bench runs
band_select's own RTL in this mode inside the ngspice run of the lock, through d_cosim with Icarus.

Note that the gain table turns counts into KVCO for a 1.8 V supply, because the preset DAC's step
is a fraction of VDD that the logic cannot see. At 1.62 V it reads KVCO 10 % low and at 1.98 V 10 %
high, which moves g by one step at most.

Drive b3..b0 from a low-impedance source placed close to the bank. The bank's switch gates hang
straight on these pins, and 50 ohm of source resistance raised the tank by about 1090 ppm in a
short run at tt. Every bench drives them from ideal sources.

.. include:: datasheet_timing.rst

Results
-------

Every table and plot in this section and in the start-up timing above comes from the whole
sign-off run of 2026-12-23, started 03:54 on commit bc0faa5 (27.1 minutes on 8 cores), drawn by
`make datasheet` from that run's folder. The picture of the core is drawn from the GDS that the
same layout scripts build. Each table names
the source of its figures: the extracted core (the four drawn cells extracted,
capacitance only, every other block from its schematic), the schematic, or the real-number model.
Phase noise and spurs are estimates from .noise and from the locked run's vctrl ripple, because
ngspice has no periodic noise analysis and its devices are silent in transient.

.. include:: datasheet_results.rst

The reference's own contribution is reported apart from the in-band row. It assumes a reference
floor and is not part of the circuit's figure.

Tuning
~~~~~~

.. image:: tuning.png

Each code was simulated at both ends of the preset window, and the searched code at three points
inside it, at the fixed 15 ps step. The bank rows judge the edges at the circuit's own frequency,
extrapolated from 15 and 7.5 ps, which is about 0.3 % above the points drawn.
The plot is drawn from vco_band on the extracted core. vco_band_schematic judges the same rows on
the schematics, with the drawn wiring of vco_pair and cap_bank as estimated wire loads; its edges
lie 0.10 to 0.33 % above the extracted core's at every corner.

Phase noise
~~~~~~~~~~~

.. image:: phase_noise.png

The total is the spectrum of a locked run of the real-number model with each corner's own block
figures. The in-band and VCO terms are the model's closed-loop shaping of the densities that the
pn_inband and pn_vco benches estimate from .noise.

Lock transient
~~~~~~~~~~~~~~

.. image:: loop_tt.png

The whole circuit at tt, on transistors with the extracted core, from the frozen state to lock.

Layout of the core
~~~~~~~~~~~~~~~~~~

.. image:: core_layout.png

What is not modelled
--------------------

- The jitter figure comes from the real-number model, which carries no handover sidebands. The
  tank's phase modulation at 20, 40 and 80 MHz is read on transistors by the loop and handover
  benches and reported on its own rows. The handover bench holds vctrl, so its rows,
  handover_pm_20mhz_mismatch among them, leave out the 20 MHz ripple that the two masters'
  different nulls drive through gm onto vctrl in the locked loop. With the loop closed and
  mismatch this ripple dominates, and the 20 MHz sideband can exceed -50 dBc. The loop bench runs
  no mismatch.
- The model leaves out the detector curve's harmonics, amplitude noise, the vctrl ripple inside a
  reference period, the divider and the band search.
- The extraction is capacitance only. The routes between blocks are not drawn and stand as
  estimated wire loads in the schematics.
- The band-select testbench runs the RTL against VCO tables from a whole run, not against
  transistors. On transistors the loop bench searches for the same nearer bracketing preset in
  Python, and only the release, in manual mode, runs the RTL. The time-out's preset move has been
  run against the model only, because the guard released at its first decision edge in every lock
  run of the loop bench on transistors, at that bench's own request phase.
- The logic's outputs enter the top cell through XSPICE bridges in the lock run, so the output
  stage that would drive the bank and the preset pins is not simulated.
