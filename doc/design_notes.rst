Design notes
============

Each entry is a failure met while the circuit was built and then revised over the corners,
with its cause and the fix that the design carries. Figures are from schematic runs at tt
unless a corner is named.

Oscillator
----------

Squegging in the bank
   The on-state switch nodes were held only through 93 kohm and about 1.2 pF, so the swing pumped
   their DC level and the oscillation collapsed and restarted about every 130 ns. Small nfet
   pull-downs, gated by the bit, now hold every on-state switch node at VSS.

Enable switch drop in the tail reference
   An nfet enable switch with its source at 0.9 V dropped 0.5 V. It is now a pfet on the VDD side.

Slow start-up from the bias filter
   A 37 kohm and 1.3 pF filter on the mirror gate, with the 1.7 pF tail gate, pushed start-up past
   100 ns. The filter was removed.

No start-up at ss_hot
   A 64/0.15 pair gave a small-signal loop gain of 1.06 at ss_hot at code 15, and the oscillator
   did not start. The pair became 128/0.15, which gave 1.30, still under the 1.5 target, because
   the resistor-set tail current fell about 27 % at ss_hot. The tail reference and the pair were
   revised later (below).

Varactor edge outside the window
   A pfet_01v8 varactor alone gave KVCO from 10 to 165 MHz/V over the window, because its C-V edge
   sits near 0.95 V and is flat at the top. The first cut paired each pfet_01v8 with an equal
   pfet_01v8_lvt. The specification names a pfet_01v8 varactor, so that pairing was replaced
   (below).

Tail current at the slow corners
   The resistor-set reference fell 27 % at ss_hot. A constant-gm reference (K = 4) now sets the
   tail, which holds it within 9 % at ss_hot (3.22 mA against 3.53 mA at tt) but lets it fall
   39 % at ss_cold (2.15 mA), where the tank swings 345 mV against 629 mV at tt. Three other
   references were tried in DC decks at the corners: a regular and lvt threshold-difference
   reference (-25 % at ss_hot, -22 % at ss_cold, +33 % at ff_cold), a Vgs/R reference (-20 %,
   -9 %, +29 %) and a triode MOS in series with the reference resistor (-30 % at ss_hot). None
   holds ±20 % at every corner, and the amplitude at ss_cold stays open. Amplitude regulation is
   the next step.

Reference stuck at zero current
   The first start-up path of the constant-gm reference, a weak pull-up against a slow
   pull-down, left the reference off, and the start-up bench read 0.05 mV. A 4 um pfet now kicks
   the bias node, a full-size mirror copy releases it, and a MIM holds the kick node low while the
   supply ramps.

Start-up kick left on at ff_cold
   The kick node sat at 0.64 V at ff_cold, so the kick stayed on and raised the tail current by
   38 %. The sense copy is now full size and the kick's pull-down has L = 8.

Filter bypass too weak near 1 V
   The tail bias is filtered by 370 kohm and bypassed during start-up. An nfet_01v8 bypass with
   its source at 0.95 V barely conducted at ss_hot, the tail gate lagged by 160 mV and the tank
   did not start. The bypass is an nfet_01v8_lvt, and the separate filter capacitor was removed.

Start-up loop gain 1.45 at ss_hot
   At code 15 and the new window bottom the pair gave 1.45. It is 176 um wide now (1.57), and the
   fixed bank capacitance was trimmed twice to keep code 0 at the window top above 2.76 GHz.

Varactor of pfet_01v8 only
   The lvt half of the first varactor is gone. One pfet_01v8 section sits directly on the tank,
   and a second is AC-coupled through a MIM with its channel side biased at 0.85 VDD, which moves
   its edge as a lower threshold would. With a window top of 0.62 VDD, KVCO at the window top at
   ss_cold was 23.4 MHz/V, so the window is 0.15 to 0.59 VDD, where it reads 35.7 MHz/V. At the
   small ss_cold swing the edge is steeper, and KVCO at lock points there reached 114 to 134 MHz/V
   at the 10 ps step. At 15 ps the search lands lower on the edge and reads 110 MHz/V there.

Measured ISF twice an ideal oscillator's
   The first pn_vco read an rms ISF of 1.41. The masters' handover kicked the tank phase at every
   REF edge by about as much as the 20 fC injection, and the segment fit gave each kick to the
   nearest injection. pn_vco now runs the same transient without injection and subtracts its
   phase steps, and the rms ISF reads 0.69 to 0.74 at the four corners against 0.707 for an ideal
   oscillator (0.703 in the known-answer test). The amplitude-to-frequency slope of the tank,
   -24 MHz/V at tt with an ideal tail source, comes mostly from the varactor (-33 MHz/V), and no
   cut was made because the ISF is already near ideal.

Slow settling of the shifted varactor section
   The AC-coupled varactor section was biased through 170 kohm, which with its 0.8 pF coupling
   MIM settles in about 200 ns. A run that starts the tank from the operating point saw the
   section's node rise 17 mV over 1 us and the tank fall 540 ppm at tt (band 7, vctrl 0.62 V, a
   1 us run of the handover deck on 2026-12-21).
   The section is now biased through 20 kohm, which costs under 1 % of the tank's loss and lowers
   the resistor's own noise on the varactor. The tail filter's gate still carries an 8 mV step,
   pumped in as the oscillation starts with en already high, which leaves through the 370 kohm
   filter in about 600 ns, so bench runs drift by 150 to 300 ppm over their first 250 ns. After a
   real start-up the bypass holds that gate until the oscillation has settled.

Repeated breakpoint times
   ngspice writes repeated time points at pulse breakpoints, which broke the crossing code of the
   ISF measurement. Repeated points are dropped before the crossings are taken.

Sampling phase detector, transconductor and filter
--------------------------------------------------

res_high_po ignores m
   The kit's res_high_po subcircuit uses its multiplier for mismatch only, so gm came out at three
   units instead of seven at gsel 6. Parallel resistors are now separate instances.

Slave switch too weak at the follower level
   A pfet_01v8 slave switch (threshold magnitude near 1 V) took more than 10 ns to settle at 1.1 V. It is now a
   pfet_01v8_lvt with L = 0.35 and settles in 2.3 ns.

Late slave copy
   With the slave copying only while REF was low, the hold started 14.5 ns after the sample and the
   sampled-data phase margin was 38 degrees. The slave now copies as soon as its master holds, and
   the margin is 52 degrees.

Input pair in triode
   Normal-Vt pfet loads in the transconductor pulled its drain nodes to 0.78 V. The loads are lvt.

Mirror flicker noise
   The transconductor's output mirrors gave 451 nV/sqrt(Hz) input-referred (-119.6 dBc/Hz).
   Larger mirrors brought it to 218 nV/sqrt(Hz) (-125.8 dBc/Hz) and cut the offset current.

Master A and B sample at different instants
   The masters' gates come from q and from an inverted copy of q, so the two masters open about an
   inverter delay apart. In the locked loop at tt the tank's zero crossings alternate by about
   0.75 ps between reference periods, and vctrl carries a 3.9 mV tone at 20 MHz (a -42 dBc
   sideband). The 40 MHz spur, which the specification's row measures, is -78 dBc. Both masters
   now open on the falling edge of one shared pulse, taken from the buffered reference, through
   identical gates. In an msspd deck at tt the opening skew fell from 7.5 ps to 0.06 ps and the
   difference between the values held in A and B periods from 3.7 mV to 0.23 mV.

Sampler handover slowed the tank after every REF edge
   The open-loop handover bench at tt showed the two tank cycles after each REF edge running
   9500 and 3800 ppm long while both masters were on for the 0.4 ns overlap pulse, which read
   -40.5 dBc at 40 MHz and -46.7 dBc at 80 MHz. Each master gate is now an AOI22, so the outgoing
   master turns off on the pulse's fall and the incoming one turns on from the pulse's
   complement at the same instant. The lines are -68.6 dBc or lower at every corner.

Gap between the masters at the slow corner
   With a 1 um pull-up on the pulse's complement, both masters were briefly off and the tank ran
   79 ppm fast (-48 dBc at 40 MHz at tt). 2 um gave -63 dBc at tt but -52 dBc at ss_hot, where
   the lower supply and higher pfet threshold widen the gap. 4 um makes the complement rise ahead
   of the pulse's fall.

Mismatch draws follow the instance order
   A null deck that instantiated only the detector drew different mismatch from the oscillator
   deck of the same sample, and at sample 5 the slave read -187 mV at the planned null. The null
   deck now holds the same instances in the same order, with the oscillator off on nodes of its
   own.

Null read from the slave
   The slave slews at about 70 mV/ns, so with 45 degree steps it was still moving 10 ns after each
   clock edge and biased the fitted null. The handover bench reads the null from the holding
   master 2 ns after its edge.

Release guard comparator too slow
   The first comparator had a pfet mirror load with a 350 ns output time constant. On a 2 mV a
   period staircase it released at 172 mV against a DC trip of 157 mV. A 200 kohm resistor-loaded
   input stage and a small mirror-loaded gain stage decide in 10 to 13 ns at every corner. A
   larger gain stage tried for matching recovered too slowly from -0.3 V at the slow corners and
   was reverted.

Release guard off current
   After en fell, the comparators' mirror nodes charged through subthreshold pfets for about
   100 ns. Pull-ups gated by en park them at VDD, and the static off current is 2 to 4 nA at tt.

Slave common mode
   The follower output sits near VDD - 0.72 V, 0.88 V at ss_cold and 1.26 V at ff_cold, so the
   guard's input pairs are nfet_01v8_lvt.

Divider
-------

CML divide-by-2 failed under mismatch
   With 3 kohm loads and 2 um latch pairs, 8 of 10 samples at tt divided by 30 or gave no output,
   because the latch ring free-ran near 5.9 GHz and the clock could not pull it down. 7 kohm loads
   and 4 um pairs bring the free-running output to 1.6 to 2.3 GHz across corners.

Divider current when off
   An nfet pull-down on the converter output drew 148 uA through the input pair when the divider
   was off. A pfet pull-up and an output NOR with the enable bring the off current to a few nA.

Tank load change between on and off
   The clock pairs lose their channel charge when off, which changed the tank load by 0.75 fF
   differential. One pmos per gate node, inverted only when off, brings the change to -0.17 to
   +0.08 fF.

Crossed corners
---------------

Each block's shortest bench was run once outside the sign-off run, through
sweeps/frolock.sweeps.toml, at three crossings of the specification's ranges: ff_hot_low (ff,
1.62 V, 85 C, typical resistors and capacitors), ss_rc_low (ss, 1.62 V, 85 C, low resistors and
capacitors) and ff_rc_high (ff, 1.98 V, -40 C, high resistors and capacitors). The runs of
2026-12-21 (15 ps step) are schematic runs at the nominal sample, except the ten samples of the
divider and of startup. The bank rows come from signoff sim runs of vco_band (extracted core) and
vco_band_schematic (schematics, vco_pair and cap_bank with their estimated wire loads) of
2026-12-22 at the nominal sample.

.. list-table::
   :header-rows: 1

   * - Bench
     - ff_hot_low
     - ss_rc_low
     - ff_rc_high
   * - divider (10 samples), cycles
     - 60 to 60
     - 60 to 60
     - 60 to 60
   * - vco_band (extracted core), fmin / fmax GHz, overlap MHz
     - 2.146 / 2.748, 5.8
     - 2.273 / 2.838, 8.7
     - 2.035 / 2.664, 24.0
   * - vco_band_schematic (schematic), fmin / fmax GHz, overlap MHz
     - 2.149 / 2.755, 4.7
     - 2.274 / 2.845, 7.2
     - 2.038 / 2.672, 23.6
   * - vco_band (extracted core), amplitude at the searched code, mV
     - 595 to 630
     - 837 to 864
     - 340 to 370
   * - startup (10 samples), ns and mV
     - 30.0 to 35.0, 441 to 492
     - 42.5 to 56.4, 449 to 507
     - 8.5 to 9.0, 209 to 258
   * - pn_inband, dBc/Hz at 100 kHz (Kpd V/rad)
     - -121.0 (0.332)
     - -128.4 (0.534)
     - -120.2 (0.264)
   * - loopgain, phase margin deg (crossover MHz)
     - 53.3 (2.42)
     - 48.0 (3.51)
     - 55.6 (2.04)
   * - release_guard, thresholds mV
     - 145 / 145
     - 147 / 143
     - 175 / 173
   * - handover, tank phase modulation at 20 / 40 / 80 MHz, dBc
     - -89.9 / -69.1 / -65.8 (REF edges moved)
     - -90.4 / -63.2 / -63.3
     - -95.5 / -65.7 / -73.6
   * - gm_block gm·R per unit, filter_block kick mV, preset_block largest step mV
     - 0.0184, 0.25, 2.80
     - 0.0180, 0.18, 2.84
     - 0.0211, 0.20, 4.37

Every row of these benches is met there. One thing still moves far: the constant-gm tail
reference sets a current that goes as 1/(µ R²), so the tank amplitude follows the resistor
corner against the transistors. It swings 355 to 394 mV at ff_rc_high, under the 400 mV floor,
and up to 909 mV at ss_rc_low, with Kpd from 0.26 to 0.53 V/rad. The loop keeps its phase margin
there (48 to 56 degrees), but this is the same open item as the amplitude at ss_cold, and it
stands in the open items as crossed_corners.

In the first crossed runs (2026-12-20, 10 ps step) the handover bench stopped at ff_hot_low and
ss_rc_low on its own 10 degree placement check, because the freshly started tank drifted the
sampling phase 16.6 and 19.9 degrees off the null over its ten periods. The bench now moves each
REF edge onto the null of that run's trajectory (see "Handover bench on a drifting tank"). Those
runs also read 4.84 mV for the preset DAC's largest step at ff_rc_high, over its 4.5 mV row, but
that run was made before the preset window moved to 0.15 to 0.59 VDD (it printed a window of
0.40 to 0.88 VDD). At the present window the step is 4.37 mV there.

Drawn core
----------

The four core cells are drawn by layout/core.tcl and one Magic script a cell (layout/CELL.tcl)
from the kit's own device generators, and every bench simulates Magic's capacitance-only
extraction of them. The figures in this section are from the extracted cells unless a schematic
is named. The estimated wire loads left in the frolock and vco subcircuits stand for the routes
between blocks, which are not drawn. None of them stood for wiring inside the four drawn cells,
so none was removed.

Simulation cost of extracted fingers
   Magic extracts every finger as a transistor of its own, so the pair alone came out as 92
   devices against the schematic's two, and the 80 ns start-up bench took 82 s against 65 s with
   only the pair drawn. layout/merge.py joins the fingers that share gate, body, nets, length and
   finger width into one device of the schematic's form (total width, finger count, summed
   junction areas) and keeps every capacitor. Sign-off simulates that netlist through the
   `extracted` key, after checking that it matches the schematic and holds Magic's capacitance.

Tank frequency 166 MHz low after extraction
   With all four cells extracted, vco_band at tt read 2.061 to 2.578 GHz against 2.132 to
   2.764 GHz on the schematics, under the 2.6 GHz row at the top. The pair's interdigitated
   rails add 57 fF differential (28.6 fF between p and n, 56 fF from each to tail), and the bank's
   spines, the MIM units' fringe (7 fF a unit) and the fixed capacitors' edges about 130 fF at
   code 15. The fixed capacitors went from 16.55 to 14.85 um sides, and vco_band in the whole run
   of 2026-12-21 (commit 538b431) read 2.148 to 2.764 GHz at tt, 2.038 to 2.650 GHz at ss_hot,
   2.044 to 2.676 GHz at ss_cold and 2.273 to 2.892 GHz at ff_cold.

Masters A and B sampling 60 ps apart
   The first msspd layout passed DRC and LVS but read a master skew of -59.6 ps and Kpd of
   0.307 V/rad in detector_block at tt (schematic 0.011 ps and 0.422 V/rad). A probe of the
   transient showed the overlap pulse 1.12 ns wide against 0.41 ns, with its falling edge 68 ps
   later in master-B cycles. The slow delay-chain and pulse nets ran beside nets that change with
   the toggle state on one side only (6.1 fF from q and 4.5 fF from mb onto overlap_b, 1.8 fF from
   q onto ref_delay_b). The pulse generator now sits in one place, master B's gate logic mirrors
   master A's track for track, the pulse lines run on the outer tracks behind the static en
   track, and the sampler gate lines run over nets that are still when the masters sample. The
   skew is 0.29 ps at tt, 0.18 ps at ss_hot and 0.17 ps at ff_cold (whole run of 2026-12-21).

Slow sampler gate edges
   With the pulse mended, the sampler gate lines carried 22 fF each, and they rose 426 ps after
   the pulse's fall against 236 ps on the schematic. The slower edge widened the sampling aperture
   and turned each sampler's threshold mismatch into more skew between the masters: Kpd at a
   600 mV drive read 0.386 V/rad at tt and 0.277 V/rad at ss_hot (schematic 0.422 and 0.352), and
   the 20 MHz line of the handover bench over 10 mismatch samples at tt reached -49.0 dBc against
   its -50 dBc row in the whole run of 2026-12-21 (commit 538b431). The last two stages of each
   master's gate drive are twice as wide (8/4 and 2/1 um). The gate now rises 373 ps after the
   pulse's fall, Kpd reads 0.416 V/rad at tt and 0.345 V/rad at ss_hot, and the 20 MHz line over
   the same samples is -79.2 to -55.7 dBc (signoff sim runs of 2026-12-21).

Poly resistors off the grid
   A folded res_high_po_0p35 whose finger length was 4.725 um extracted at 193.41 um against
   190 um and failed LVS, and snake lengths that are odd multiples of 5 nm extract about 0.2 um
   long. Finger lengths are kept on the 0.01 um grid. Resistors built from straight bars in series
   passed LVS but added a 590 ohm end contact a bar, which made gm's bit-3 degeneration 5 % high.

Second tap ring on the deep n-well
   The kit's deep n-well procedure draws its own n-tap ring on the n-well collar, so a ring drawn
   by the script beside it broke the local interconnect spacing. The pair's script only adds
   contacts on the kit's ring and ties it, with the p-well guard ring, to tail.

Via enclosure across the hierarchy
   A via dropped on a generator's source or drain strip has its strip in the subcell, and Magic
   checks the via's metal1 enclosure in the parent alone, so it flagged notches between stacked
   vias. The scripts copy each strip in metal1 into the parent wherever they place vias on it.

Sampler strips half covered in metal1
   To halve the tank-to-hold coupling of an open sampler (1.7 fF against 3.3 fF) only half of each
   sampler strip carries metal1, which leaves about 10 to 20 ohm of local interconnect in series.
   The capacitance-only extraction does not simulate that resistance.

Bank bottom met through the step
   vco_band judged the bank at the fixed 15 ps step, where trapezoidal integration runs the tank
   slow. In signoff sim runs of vco_band on 2026-12-21 the ff_cold bottom read 2.27311 GHz at
   15 ps and 2.27910 GHz at 7.5 ps, so the circuit's bottom is 2.28110 GHz, over the 2.28 GHz row
   that the 15 ps figure met. vco_band now reruns every point near an edge of the bank at half the
   step and reports Richardson's extrapolation as fmin_ghz, fmax_ghz and overlap_mhz, beside the
   15 ps figures. The fixed capacitors first went from 14.85 to 15.22 um sides, which left 19.2 MHz
   at the ff_cold bottom and 19.7 MHz at the ss_hot top, the most that a balanced fixed capacitor
   can give because the MIM density is 11 % low at ff_cold and 11.5 % high at ss_hot. That move
   put ss_cold's search on band 4 at 0.58 V, where the varactor gives 122 MHz/V over 16 preset
   steps. The loop there read 126.7 MHz/V against the 120 MHz/V row, released 48 degrees from the
   unstable null and missed lock at 18.7 ppm (signoff sim of the loop bench, 2026-12-21). At 15.01
   um the band 5 count at the window top still reaches 2.4065 GHz at ss_cold, so the search keeps
   band 5 and freezes it at preset 202 with 73.7 MHz/V. The corrected bank then reads 2.147 to
   2.758 GHz at tt, 2.037 to 2.643 GHz at ss_hot, 2.042 to 2.671 GHz at ss_cold and 2.272 to
   2.887 GHz at ff_cold, with 7.7 MHz left at the ff_cold bottom and 43 MHz at the ss_hot top
   (signoff sim runs of 2026-12-21).

Measurements and benches
------------------------

Aiming sample at the detector curve's peak
   With the extracted core at ss_cold the loop bench's aiming run read 200 mV held against a Kpd
   of 0.193 V/rad, so one sample could not place the unstable null and the bench stopped (whole
   run of 2026-12-21, commit 3c930a6). At the small ss_cold swing the detector curve is flatter than
   a sine near its peaks. A sample beyond 85 % of Kpd now moves the aim by at most asin(0.85) and
   the bench samples again, up to three times. At ss_cold the third run landed at -5.2 mV and the
   loop locked to 1.4 ppm (whole run, commit 3482abe).

Crossings a carrier period short of the window
   The sideband fit refused a window of cycles 30 to 50 at ss_cold because its crossings spanned
   39.934 periods of 80 MHz, outside the 0.05 allowed, although the window itself was whole: its
   first and last crossings sit up to one carrier period inside each end. The fit now allows those
   two periods on top, and a test holds a carrier whose crossings fall that way.

Hold capacitor found by name
   pn_inband read the hold MIM's size from the instance XCap, which the extracted netlist renames,
   and stopped at every corner. It now takes the MIM on the net hold_ap.

Divider load from .ac
   The en = 1 operating point of the CML ring does not converge, and ngspice silently kept the off
   solution, so an .ac run gave no load change. The load change is taken from the fundamental of
   2.4 GHz transients, once on and once off.

Ripple tone aliased the tank's second harmonic
   vctrl carries about 80 mV peak to peak at twice the tank frequency, coupled through the
   varactor gates. The first version of the tone measurement resampled vctrl on a grid coarser
   than that ripple, which aliased it. The measurement now integrates over the simulator's own
   points, and a test holds it to that.

Search runs start before vctrl settles
   vctrl drifts by about 2 mV in the first 30 ns of each run as the tank's ripple is rectified at
   the varactor gates, so counts taken over 6 to 14 ns read up to 0.5 MHz high against counts over
   12 to 24 ns. The search counts over 12 to 24 ns. The frozen start error is measured separately
   with the divider off and goes into the printed start error.

Start-up time of a tank that never starts
   The start-up bench took the 90 % level from the settled amplitude, so a tank that never started
   gave a level inside its own seed and a start-up time under 1 ns. The planted tail fault showed
   it. A tank that stays under ten times its seed now reads the whole 160 ns after the ramp.

Operating point with the divider running
   The running CML divider has no DC solution. At ff_cold ngspice's gmin and source stepping both
   failed and its fallback transient operating point ran for more than ten minutes on a 24 ns run.
   Every bench now enables the divider 0.5 ns after the operating point.

Short oscillator runs settling slowly
   A 2 mA, 400 ps kick left the amplitude, and through the varactor the frequency, settling for
   more than 10 ns, and a 10 kohm tap source let the rectified vctrl creep. The handover bench
   kicks for 80 ps with a charge sized to the amplitude and holds the tap through 50 ohm.

Loop filter zero and pole over the corners
   filter_block reads the zero at 0.675 MHz at ss_hot and 1.175 MHz at ff_cold, so the plan's
   ±20 % bound does not hold: res_high_po and cap_mim_m3_1 move together at the locked corners.
   The ripple capacitor is the varactor's gates with the wiring on vctrl, 0.27 to 0.42 pF at the
   locked vctrl and up to 0.50 pF at the lowest vctrl that band select can leave, so the ripple
   pole sits at 28 to 54 MHz (loopgain and filter_block, signoff sim runs of 2026-12-22). loopgain
   fits R, C1, C2 and gm's own output conductance to an .ac of vctrl with every load of the top
   cell on it, and the margin is judged at every corner by stability_corners and
   stability_lock_floor.

Trapezoidal step
   The fixed step is 15 ps. At 10 ps the whole-circuit deck cost 12 to 13.5 ms a time point and
   the loop bench took 42 to 45 minutes a corner in the whole run, against the 25 asked.
   `make step-check` counts the oscillator at 15 ps and 7.5 ps: in its run of 2026-12-21 at tt
   the shift was 3603 ppm against 3353 ppm from (w h)^2/12 · 3/4, a ratio of 1.07 (at 10 and
   5 ps it was 1.11).

KLU for transients
   On 80 ns of the tt loop deck, run six at a time, ngspice's default sparse solver took 101 s
   and `.options klu` 71 s with the same waveforms (the tank frequency agreed to 1 ppm). Together
   with the 15 ps step the deck took 49 s. Every transient deck sets KLU; decks with a .noise
   analysis keep the default solver, because KLU breaks .noise. `.options bypass=1` gave a
   further 20 % but moved the tank frequency by 140 ppm, and on the whole-circuit decks the loop
   then missed lock at three corners (see "CPU time"), so it is not used. Runs that power the
   divider down also leave out the flip-flop on div_out, which stays still, for about 12 % more.

Release aimed near the detector curve's peak
   In the loop bench's ss_cold run of 2026-12-21 at 15 ps, before this fix, the bench aimed its
   first run at the guard angle plus 4 degrees and placed the unstable null from the held value
   seen there, through the arcsine of held over Kpd. That sample read -208 mV against a curve
   whose peak is 206 mV, so the arcsine placed the null about 30 degrees off. The release request then met the tank inside the guard's
   window, the start error of 35 ppm moved the phase under one degree a cycle, and the guard
   never opened within the run. Part of the offset is the detector run's own: its 100 ohm drive
   puts the sampler's input 13 degrees behind the source at ss_cold. The aiming run now samples
   at the unstable null itself, where the held voltage is steepest, and places the null from
   there.

Handover bench on a drifting tank
   In the handover bench's tt runs of 2026-12-21 at the 15 ps step, tt's state moved to band 7 at
   0.62 V, where the drift of a freshly started
   tank (see the oscillator entries) is steepest. Over the handover run the tank fell 168 ppm, a
   REF of fixed period walked 32 degrees off the null, and the bench stopped on its own 10 degree
   placement check. The bench now reruns with each REF edge moved onto the null in the first
   run's trajectory, as a locked loop would place it, and prints ref_tracked. The drift also bent
   the tank's phase enough that the straight-line trend read -55 dBc at 20 MHz from the drift
   alone, so the phase modulation is now fitted together with a fifth-order trend and every
   multiple of 20 MHz up to the highest offset; the same run then reads -91 dBc at 20 MHz.

Release phase away from tt
   The loop bench plans its release from the gate-threshold estimate of the sampling instant and
   a lock phase taken from the first tt run. The lock phase it then measures moves by up to 44
   degrees over the corners, so the release landed 37.5 degrees from the unstable null at tt but
   0.3 degrees at ss_cold. That run still locked (4.4 ppm). The release is now chosen by
   release_guard, and the loop bench places the request from the detector curve of a
   phase-stepped run at the corner's own tank amplitude.

Both masters on the tank in the state runs
   The oscillator runs that set the state of pn_inband and loopgain tied REF to 0 with en high
   from t = 0. At ss_cold the operating point left msspd's toggle between the rails (q 0.74 V,
   qb 1.19 V) and both sampler gates at 0 V for the whole run, so both hold capacitors loaded the
   tank. Band 4 at vctrl 0.9558 V read 2.4234 GHz and 259 mV there, against 2.4653 GHz and 339 mV
   with one master tracking. The handover bench's oscillator runs held REF low in the same way.
   Every state run now runs REF from t = 0, as the locked loop does, and its first edge resolves
   the toggle. Each run reads the master sampler gates over its count and stops with an error
   unless exactly one is low between REF edges and the masters take turns at each edge. The
   band-select counts of the top cell and the loop bench's frozen run make the same check in their
   own runs. At ss_cold pn_inband moved from band 4 at 252 mV to band 5 at 314 mV, Kpd from 0.153
   to 0.192 V/rad and l100k_dbc from -116.4 to -118.4 dBc/Hz, and loopgain's margin from 47.6 to
   49.0 degrees. The other corners did not move (signoff sim runs of 2026-12-21, before the bank
   moved).

Detector enable raised after the operating point
   Raising msspd's own enable at 0.5 ns also resolves the toggle, but the same enable starts the
   follower bias, which then settles for some 50 ns (fbias 0.68 V of 0.79 V at 25 ns at ss_cold).
   The count read 237 ppm high at ss_cold and 145 ppm high at tt, tt's two half-counts differed
   by 185 ppm, and in the handover run the slave did not follow its master for the first reference
   period. The state runs keep en high from the operating point and run REF instead. Note that
   vco_band and pn_vco still raise the detector's enable at 0.5 ns in their loads (frolock/tank.py),
   so their counts are taken while the follower bias settles and may read that much high. The
   loads were left as they are, because an enable high from t = 0 would also move the operating
   point at which pn_vco's .noise runs, and that has not been tried.

Handover bench sampling away from the null
   The bench took its null from a sine-driven detector run at a 5 ns REF period and its REF plan
   from the oscillator runs above. At ss_hot its slave held +313 mV, about 47 degrees from the
   tank's zero crossing, while it printed 0.6 degrees from the null. The bench now takes Kpd at the
   gm input and a first null from the phase-stepped detector run at the oscillator's amplitude. It
   runs once with the REF edges there, then again with each edge moved by the held voltage it
   produced over the slope at the null, and once more if more than Kpd sin 5 degrees is left. A run
   fails when its mean held voltage is beyond Kpd sin 10 degrees, or when a placed edge lies 90
   degrees or more from the stable null, because the unstable null also holds near zero. The first
   runs held +62 to +179 mV at the corners, because the detector run's 100 ohm drive puts its null
   16 to 22 degrees late, and -415 to +225 mV over the tt samples. The judged runs held -15.9 to
   +13.0 mV (signoff sim runs of 2026-12-21, before the bank moved). ss_cold, where the bench had
   stopped on its own placement check, now measures.

Stalled timestep on a REF edge
   At tt sample 4 the placed handover run stopped with "Timestep too small" at the start of its
   seventh REF edge, and stopped again with every edge 0.2 ps later. With the n-th edge n times
   0.2 ps later it completed, so the bench repeats a stalled run once in that way.

Tank shift under the trapezoidal prediction
   At the bank's edges the shift between 15 and 7.5 ps is 0.73 to 1.04 of (w h)^2/12 · 3/4, not
   the 1.07 of the step check's deck at band 7. Two points rerun at 3.75 and 1.875 ps (tt code 0
   at the window top and ss_cold code 1 at the window bottom) converged as h^2, with successive
   differences falling by 3.94 to 3.99, and the extrapolation from 15 and 7.5 ps agreed with the
   one from 3.75 and 1.875 ps within 40 kHz. vco_band extrapolates a point only when its shift lies
   between 0.6 and 1.25 of the prediction, and stops otherwise.

Overlap pair reordered by the correction
   The correction differs from point to point, so it can change which neighbouring codes set the
   smallest overlap. At tt the 15 ps runs put it between codes 3 and 4 (11.84 MHz), and the
   corrected ones between codes 1 and 2 (12.27 MHz against 12.65), with the bank at 15.22 um. The
   corrections of one corner's overlaps differed by up to 0.13 of the step's error at the top of
   the bank, so vco_band reruns every point within a quarter of that error of an edge.

Real-number model
-----------------

gm current limit not reached at ff_cold
   A sweep of one gm input over ±0.6 V left the slope at the ends at 13 % of the centre's at
   ff_cold, where the degeneration keeps the cell linear further, and the loop bench stopped there
   (signoff sim of the loop bench, 2026-12-21). The limit is now read with both inputs driven in
   opposition over ±0.8 V about the slave's common mode, and the bench fails when either end's
   slope is above a tenth of the centre's.

Jitter integral low on a 1/f² density
   Summing whole 2.44 kHz bins inside the band lost part of the first bin and read a random walk
   4 to 5 % low. The density is now integrated as a power law between bins and interpolated at the
   band edges, which is exact on white and 1/f² densities.

Model run time
   The first model sub-stepped 32 times a period with trapezoidal phase and took 2 CPU minutes
   for 135,000 periods. The filter is now solved exactly between events and the VCO advanced at
   the exact mean vctrl of each interval, in 15 CPU s. One million Box-Muller draws cost 15 CPU s
   in vvp, so the VCO's random walk takes one step a period.

Lock sweep misses at the slow corners
   Before the state runs were mended, the model bench locked all 96 starts at tt and ff_cold but
   missed 5 at ss_hot (releases 37 to 45 degrees from the unstable null, 10.9 to 23.1 ppm) and 48
   at ss_cold, where the guard's 141 mV threshold against Kpd 0.153 V/rad holds every release 67
   degrees from either null and the releases on the drifting side of the stable null ended at 12.9
   to 35.2 ppm (signoff sim runs of 2026-12-21). Both follow the tank amplitude (DC-4 in the design
   review). With the loop filter sized on the impedance that gm drives and the gain table at
   828 uS·MHz/V, the whole run of 2026-12-22 (19:24, commit f698a13) misses no start at ss_hot
   and 1 at ss_cold (11.0 ppm), which stands as a listed miss in signoff/pending. The model ends
   the loop bench's own ss_cold release at 14.1 ppm, where the transistors end it at 0.07 ppm, so
   at that corner it is the more pessimistic of the two.

Model fault
   The jitter row sees only a loop at the edge of instability. A zero resistor at a tenth of its
   length leaves the model 3.6 to 6.4 degrees of margin and 0.45 to 0.79 ps of jitter, and C1 at
   two plates of ten leaves 8.7 to 17 degrees and 0.27 to 0.36 ps, both under the 1.0 ps row at
   every corner. With C1 of one plate the loop is unstable: the model's locked run leaves the
   detector curve's stable half, the bench gives no figure, and sign-off does not count that as
   the row going from pass to fail. The planted model fault is the zero resistor drawn on the
   5.73 um poly device (R 1.0 to 1.4 k), which leaves 0.6 to 4.2 degrees and 1.07 and 1.08 ps at
   ss_cold and ff_cold (signoff sim runs of 2026-12-22). The zero resistor at a tenth of its
   length stays planted against stability_corners, which reads 3.6 to 6.3 degrees with it.

Band-select logic
-----------------

Binary search on short counts
   The first band_select searched the preset from the MSB with M = 4096 on the upper six bits and
   M = 32768 on the last two, as planned. A count of 4096 cycles resolves 0.59 MHz, two to eight
   preset steps, and a binary search cannot undo a wrong upper bit, so fsm_bench froze the preset
   up to 0.5 MHz from the target at tt and ss_hot (3 of the first 12 cases, one at preset 255).
   The search now runs all eight bits on M = 4096 and counts the result again with M = 32768 and 16
   presets away. The logic walks along that slope to the predicted bracketing pair, counts both
   with M = 32768 and keeps the nearer. The KVCO count comes from the same pair of long counts. The
   sequence takes 4.53 ms against the 5 ms budget.

Preset at the DAC's top code
   A band whose top lay less than a count above 2.4 GHz was kept, and the preset search then ended
   at code 255. A band must now reach the target by two counts (1.2 MHz) at the window's top, in the
   RTL and in the loop bench's own search. None of the whole run's searched bands were within 6 MHz
   of that margin, so the frozen states did not move.

Time-out at the nearer-of-two boundary
   The divider's power-down lowers the tank by 85 to 215 kHz (whole run of 2026-12-21, 16:34), close
   to half a preset step at every corner, so no frozen preset starts within a few kHz of the target
   with that shift in. The time-out cases of fsm_bench leave the shift out, and the other cases keep
   it.

Reset in simulation
   The divider-domain counter is reset only by an edge on rst_n, and its clock does not run before
   band select starts, so a testbench that holds rst_n low from time zero leaves it unknown. Both
   logic testbenches drive rst_n low after time zero.

Testbench run time
   The first fsm_bench took 18 s a case. Caching the tank frequency at each code change in the
   bank VCO model brought it to 9 s, and decoding the synchronised Gray count with continuous
   assignments in place of a combinational block with a loop brought it to 3.4 s (Icarus
   re-evaluated that block at every change of the bits it wrote). The whole bench of 38 cases now
   takes about 2.4 CPU minutes.

Gain table at the supply corners
   The gain table turns the count difference into KVCO for a 1.8 V supply, because the preset DAC's
   step is a fraction of VDD. Over fsm_bench's cases gm·KVCO lands 13 % below to 18 % above
   nominal: the 1 uS step alone spans ±6 % at KVCO near 100 MHz/V, and the supply adds 10 %
   (fsm_bench, signoff sim run of 2026-12-22). At the loop bench's ff_cold frozen state (KVCO
   102.7 MHz/V at 1.98 V, signoff sim run of 2026-12-22) the RTL's table gives gsel 8, where the
   loop bench's search at the true supply gives 7. The sampled-data loop with ff_cold's loopgain
   figures of the same day (frolock.loopgain, model only) gives 46.7 degrees and 4.5 MHz at gsel 8
   against 48.0 degrees and 4.1 MHz at gsel 7, so the RTL's choice keeps the margin. The loop
   bench runs band_select in manual mode with its own search's codes.

No delay target for ABC
   The stock flow takes ABC's delay target from the first -period word in the SDC, and the
   project's SDC names its periods through Tcl variables, so the target came out empty and
   synthesis ran without one. flow/config.mk now gives ABC_CLOCK_PERIOD_IN_PS = 20000.

OpenROAD crash on a fanout count
   sta::max_fanout_violation_count stopped OpenROAD with signal 11 in the corner timing session.
   The session now reads report_check_types -max_slew -max_capacitance -max_fanout -violators,
   which reports no violator at either corner.

Unannotated drivers
   The corner timing found 65 drivers without parasitics. They are unused half-adder outputs and
   the clock tree's dummy loads, none of which drives a load. The bench counts only drivers with
   loads (none with the parasitics read, 1736 without them).

Flow run time
   Pin access took about 4 CPU minutes each time it ran, and it ran in global routing, again in
   detailed routing, and once more when antenna repair added a diode and the detailed router ran
   again. The first run on the present RTL took 25 CPU minutes and 14.3 minutes wall on a loaded
   machine (signoff sim of 2026-12-21, 19:58). Detailed routing now takes the access points that
   global routing stored, so pin access runs once. Most violations in the first detailed pass
   were metal1 shorts, because global routing had placed nearly half of the wire on metal1; with
   global routing's metal1 adjustment raised from 0.2 to 0.8 they fell from 797 to 508, and a core
   of 25 % utilisation (density 0.45) with one site of padding beside each cell brought them to
   431. The stock metrics reports and the repair after global routing are skipped, because the
   bench reads neither and the repair moved no slack by more than 1 ps on this block. The bench
   now takes 7.2 CPU minutes and 4.5 minutes wall on two threads (signoff sim of 2026-12-21, setup
   slack 7.855 ns, hold slack 0.143 ns, no violation). If antenna repair ever adds a diode after
   detailed routing, the second detailed route runs without pin access for it; no variant has met
   that case, and the router's own report would judge it.

   .. list-table::
      :header-rows: 1

      * - Variant (each beside one other flow, two threads)
        - CPU min
        - Wall min
        - Setup ns
        - Hold ns
      * - stock reports and repair skipped
        - 22.6
        - 12.7
        - 7.380
        - 0.196
      * - pin access reused, metal1 at 0.5
        - 12.0
        - 7.3
        - 7.394
        - 0.196
      * - metal1 at 0.8
        - 8.9
        - 5.4
        - 7.489
        - 0.196
      * - metal1 at 0.5 with padding
        - 11.0
        - 6.9
        - 7.579
        - 0.112
      * - metal1 at 0.8 with padding (kept)
        - 7.2
        - 4.5
        - 7.855
        - 0.143

Logic outputs at the operating point
   d_cosim holds every output at 0 through the operating point. In a small deck, preset_on and the
   codes started at 0 V and reached their levels only at 0.4 ns, where the preset tie must already
   hold vctrl at the tap (C1 is 18.2 pF behind 10 kohm). The cosimulation wrapper
   (benches/band_select_cosim.sv) now inverts each output that is high at the operating point, and
   an XSPICE inverter, which the operating point does evaluate, turns it back ahead of its bridge.
   An inverting dac_bridge (out_low above out_high) was tried first. It steps instead of ramping,
   and after an unknown its output ran past 5 V within 0.4 ns.

Unknown outputs before the reset edge
   Icarus starts every flip-flop unknown, and d_cosim reports preset_on, div_en and done as unknown
   until the first reset edge, so rst_n falls at 2 ps. In the tt lock run preset_on dipped by 20 mV
   and div_en rose by 21 mV at 0.50 ns.

Source resistance on the bank pins
   Driving b3..b0 through 50 ohm raised the tank by 1090 ppm against ideal sources (14 ns runs of
   the top cell at tt, band 7, preset 157), 5 ohm by 150 ppm and 500 ohm by 790 ppm. cap_bank's
   switch gates hang straight on the pins, and bit 3's gates are large enough that 50 ohm no longer
   holds them at RF ground. The codes and div_en are now driven straight from the bridges, as the
   runs that plan the lock drive them, and preset_on keeps its 50 ohm. With that, 40 ns of the tank
   matched a deck without the logic to 0.3 ps in its zero crossings. The bank's sensitivity to its
   driver stays an open item (bank_drive).

Transient tolerance with XSPICE devices
   ngspice lowers trtol from 7 to 1 for the whole circuit once an XSPICE device is present. The
   lock run sets xtrtol = 7, so that it keeps the time steps of the runs that plan it.

CPU time
--------

The table gives each bench's time in the whole sign-off run of 2026-12-23 (started 03:54, commit
bc0faa5, a clean clone in CI's own layout, 8 cores, the four core cells extracted), taken from
the first and last file of each run folder by frolock/cpu_table.py. Every ngspice run uses one
thread, so the time is close to CPU time, here with all eight cores loaded; fsm_flow runs on two
threads and printed 3.9 CPU minutes for its 2.8 minutes. The whole `.ci/run` took 27.1 minutes,
inside the 60 asked, and the benches' own rows add up to 134 minutes. The loop bench took 9.8 to
10.7 minutes a corner, under the 25 asked. It has not been timed on two cores. The whole run of
2026-12-21 started 20:44 (commit 9098bc2) took 50.5 minutes with the loop bench at 24.1 to 27.6
minutes a corner, and the same loop bench at ss_cold on that day's circuit took 9.6 minutes in a
signoff sim run of 2026-12-22, so the machine's own speed moves the total by a factor of two.

.. include:: cpu_time.rst

The extracted core costs little, because its fingers are joined back into the schematic's
devices: the schematic run of 04:35 (commit baac968) took 42.0 minutes with the loop bench at
27.6 to 30.0 minutes a corner, and the extracted runs of 07:29 and 08:26 took 40.3 and 42.2
minutes. The machine's own speed moves by more than the levers do. Three whole runs of the same
code on 2026-12-21 gave the same figures but took 51.8 minutes at 02:03 (loop bench 34.0 to 37.0
minutes a corner), 33.4 minutes at 04:00 (loop bench 22.9 to 24.0) and 42.0 at 04:35, and
the same 80 ns of the tt loop deck (15 ps, KLU) took 49 s at 01:42 beside three other runs but
73 to 80 s alone at 02:58. The whole run of 2026-12-20 (10 ps, default solver) took 51.6
minutes, with the loop bench at 42 to 45 minutes a corner. In the run of 04:00 the loop run alone
(89,600 points) cost about 11 ms a point. A third lever, `.options bypass=1` on the whole-circuit
decks, was tried at the four corners and dropped: the loop missed lock by 2600 to 3750 ppm at tt,
ss_hot and ss_cold, with the unstable null placed 85 to 130 degrees off. Each limit is at least
twice the longest single run of its bench in the slowest run, of 02:03 (loop 2.4 times, handover
2.2 times, the others more).
