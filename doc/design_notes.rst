Design notes
============

Each entry is a failure met while the first-cut circuit was built, with its cause and the fix
that the design now carries. Figures are from schematic runs at tt unless a corner is named.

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
   did not start. The pair is now 128/0.15. The loop gain at that point is 1.30, still under the
   1.5 target, because the resistor-set tail current falls about 27 % at ss_hot instead of rising.
   A constant-gm reference is the planned fix.

Varactor edge outside the window
   A pfet_01v8 varactor alone gave KVCO from 10 to 165 MHz/V over the window, because its C-V edge
   sits near 0.95 V and is flat at the top. Each side now pairs a pfet_01v8 with an equal
   pfet_01v8_lvt, whose edge is about 0.35 V higher, which keeps KVCO within about a factor of two.

Sampling phase detector, transconductor and filter
--------------------------------------------------

res_high_po ignores m
   The kit's res_high_po subcircuit uses its multiplier for mismatch only, so gm came out at three
   units instead of seven at gsel 6. Parallel resistors are now separate instances.

Slave switch too weak at the follower level
   A pfet_01v8 slave switch (|Vt| near 1 V) took more than 10 ns to settle at 1.1 V. It is now a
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

Measurements and benches
------------------------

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

Release phase away from tt
   The loop bench plans its release from the gate-threshold estimate of the sampling instant and
   a lock phase taken from the first tt run. The lock phase it then measures moves by up to 44
   degrees over the corners, so the release landed 37.5 degrees from the unstable null at tt but
   0.3 degrees at ss_cold. That run still locked (4.4 ppm). The planning must take the lock phase
   at each corner, for example from a short detector run, before the figure means what it says.

CPU time
--------

The table gives each bench's time in the whole sign-off run of 2026-12-20 on a clean clone,
taken from the first and last file of each run folder. Every ngspice run uses one thread, so the
time is close to CPU time. The whole run took 75 minutes on 8 cores. It has not been timed on two
cores, where its 560 CPU minutes would take well over the 120 minutes that CI allows.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Minutes each
     - Minutes in all
   * - loop (search, frozen run, 50 cycles after release)
     - 4 corners
     - 53.5 to 55.5
     - 216.5
   * - vco_band (92 runs of 15 ns with the real tank loads)
     - 4 corners
     - 30.9 to 31.6
     - 124.8
   * - pn_vco
     - 4 corners
     - 9.2 to 9.6
     - 37.9
   * - loopgain (oscillator search and detector transient)
     - 10 samples at tt
     - 3.7 to 4.1
     - 38.3
   * - startup
     - 10 samples at ss_hot
     - 3.3 to 4.0
     - 36.7
   * - pn_inband
     - 4 corners
     - 5.0 to 5.2
     - 20.4
   * - divider
     - 10 samples at ss_hot
     - 1.5 to 2.3
     - 19.6
   * - power
     - tt
     - 2.6
     - 2.6
   * - faults (divider and startup rows again, 10 samples each)
     - 20
     - about 2 to 4
     - about 57

A whole-circuit time point costs about 3.5 ms (388 devices, three Newton iterations), so the
loop's 500,000 points at the fixed 2.5 ps step set its time. The loop and vco_band benches need
the most work before the run fits two cores.
