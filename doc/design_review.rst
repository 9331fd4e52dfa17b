Design review
=============

The plan was read against the frolock specification before any circuit was drawn, and every
finding below was worked through with a concrete failing case. The table gives the case, its
severity, the fix that the design now carries (or the reason for none), and the bench or run that
covers it. "Open" means the covering run is not built yet and the item stands in signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - With the charge-sharing pole between master and slave, the crossover is 2.3 MHz and the
       phase margin 36 to 45 degrees, and 29 degrees at 120 MHz/V or gsel 7.
     - blocker
     - Source followers copy the holding master onto the slave, which removes the pole. The zero
       is at 0.87 MHz, and the varactor's gates on vctrl put the ripple pole at 28 to 54 MHz. The
       transconductance is set by res_high_po degeneration, so gm·R tracks the filter resistor,
       and gsel is chosen from the measured KVCO.
     - loopgain, evaluated as a sampled-data loop on the impedance that gm drives, at every corner,
       at the lowest vctrl that band select can leave, and with 10 mismatch samples at tt. Frozen
       states forced to the lowest and highest KVCO: open.
   * - DR-2
     - The current limit corrects only 0.7 to 2.4 MHz against a 1.5 MHz start error, and a phase
       model fails most release phases at 25 MHz/V.
     - blocker
     - The current limit scales with gm, the crossover is held between 2.5 and 3.9 MHz by gsel,
       and the start error is cut to ±0.8 MHz (nearer-of-two preset, small divider load change).
     - loop prints the frozen start error at every corner. The model's sweep over 48 release
       phases is open.
   * - DR-3
     - With the varactor's well on the tank, its capacitance passes through a minimum inside the
       window, KVCO changes sign and the preset search runs the wrong way.
     - blocker
     - Inversion-mode pfet varactor (source and drain on the tank, well on VDD, gate on vctrl), with
       the window placed on the monotonic edge.
     - vco_band prints kvco_min and kvco_max from a 16-step sweep at four codes. The loop bench's
       preset search stops on a wrong sign.
   * - DR-4
     - A plain binary band search can leave the frozen state a full step from mid-window, beyond the
       preset's reach.
     - blocker
     - The band search runs at the window's high-frequency end and keeps the largest code that
       still reaches 2.4 GHz. The preset search keeps the nearer of its two bracketing codes.
     - loop (search on transistor runs, band, preset and start error printed). The logic bench
       sweep over bank offsets is open.
   * - DR-5
     - Trapezoidal integration runs an LC tank slow by (ωh)²/12, so runs with different step
       sizes disagree by more than the start-error budget.
     - major
     - One fixed maximum step of 2.5 ps in every run that measures or uses the tank frequency,
       printed with the results.
     - tstep_ps printed by vco_band and loop. The step-halving run is open.
   * - DR-6
     - Non-overlapping master and dummy phases leave the tank unloaded in the gap, which modulates
       it at 40 and 80 MHz while vctrl shows nothing.
     - major
     - Ping-pong masters hand over make-before-break at each rising REF edge.
     - loop prints the tank's phase modulation at 20, 40 and 80 MHz from its zero crossings.
   * - DR-7
     - The tank capacitance was not budgeted, and at ff_cold and ss the bank misses its coverage.
     - major
     - Itemised tank budget at codes 0 and 15 with each item's spread, and wider targets at tt
       (2.14 to 2.76 GHz, 66 fF LSB).
     - vco_band at every corner.
   * - DR-8
     - The CI run was not priced and exceeds two hours on two cores.
     - major
     - Every bench is priced from the first loop run, VCO runs start near their amplitude, and
       faults aim at short rows.
     - The CPU table in doc/design_notes.rst.
   * - DR-9
     - A loop gain of 3 at ss_hot is beyond the pair's weak-inversion limit, and the amplitude at tt
       is under 0.4 V.
     - major
     - Start-up target of a loop gain of 1.5 at ss_hot against the loaded tank, tail current
       3.5 mA at tt.
     - startup at ss_hot with 10 mismatch samples.
   * - DR-10
     - A bench with one release phase passes or fails by luck, because phases near the unstable
       null hang up.
     - major
     - The zero is raised to 0.88 MHz, and the loop bench releases at a printed phase 40 degrees
       from the unstable null on the slower side.
     - loop prints the release phase against the lock phase it finds. The model's sweep is open.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR-1
     - While preset_on is high, nothing keeps gm off vctrl, so gm phase-locks the VCO during the
       preset search. Every preset near the target then counts as exactly 2.4 GHz and the KVCO
       count reads zero, which sets gsel far too high.
     - blocker
     - The loop filter steers the gm output to a dummy node held near mid-window while preset_on
       is high, and joins it to vctrl only at release.
     - Every search run of the loop bench has the detector and gm running. The row search_kvco
       holds the measured KVCO between 25 and 120 MHz/V.
   * - SR-2
     - The preset is released at an arbitrary tank phase, so a few percent of starts near the
       detector's unstable null can miss lock within 30 cycles, and no row sees it.
     - major
     - band_select will release only when the held detector voltage exceeds a threshold (about
       0.2 V), stepping the preset if that never happens, and the model's lock sweep must lock at
       all 48 phases.
     - Open, because band_select and the model are not built yet.
   * - SR-3
     - Rows that the specification judges on the extracted core were planned on schematics only.
     - major
     - A configuration of kind analog for the drawn core, with pn_inband and pn_vco at every corner
       and loop at tt on its extracted netlist.
     - Open until the core is drawn. The rows stand in signoff/pending under extracted_core.
   * - SR-4
     - A difference between ping-pong masters A and B repeats at 20 MHz, and no bench looked there.
     - major
     - The loop bench prints vctrl ripple and tank phase modulation at 20 MHz, held to -50 dBc by
       the rows spur_20mhz and tank_pm_20mhz. The first locked run showed the case on the matched
       schematic, because master B opened an inverter delay after master A (-42 dBc). Both masters
       now open on one shared pulse.
     - loop at every corner. Mismatch samples and the extracted core are open.
   * - SR-5
     - A 7-bit preset cannot give both half a bank step of overlap and a 0.5 MHz step.
     - major
     - The preset is 8 bits wide, and the KVCO counts are taken 16 steps apart.
     - vco_band (bank_gap) and loop (preset_step, at most 0.5 MHz).

Review of the first transistor loop
-----------------------------------

The first whole loop was read as a design review: its netlists, its benches, the figures of the
whole sign-off run and the locked waveform at tt, with a phase-domain model of the loop run on
the figures that the benches measured at each corner.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - LR-1
     - The lock misses at ss_hot (41.5 ppm). The tank swings 698 mV at tt but 458 mV at ss_hot in
       lock, so Kpd and the loop gain fall to about 0.65 of tt's, and the release landed 21.9
       degrees from the unstable null, where the loop hangs up. Kpd, the phase margin and the
       in-band figure came from a fixed 0.45 V drive.
     - blocker
     - A tail reference that holds the tank amplitude at the locked code within ±20 % of tt, the
       release guard of LR-5, and Kpd, phase margin and in-band noise taken at each corner's own
       frozen state and tank amplitude.
     - loop prints amp_mv and kpd_v_per_rad at every corner. loopgain and pn_inband drive the
       detector at the amplitude that the oscillator runs measure at the corner's own state.
       Row stability_corners.
   * - LR-2
     - The masters' 0.4 ns make-before-break overlap puts a second hold capacitor on the tank
       once a period. The tank's phase modulation at 40 MHz is -34 to -43 dBc while the
       estimate from vctrl ripple reads -69 to -76 dBc.
     - blocker
     - A handover that leaves the tank's load unchanged, chosen from an open-loop handover bench,
       inside the power budget.
     - handover at every corner and over 10 samples (rows handover_pm20, handover_pm20_mismatch,
       handover_pm40, handover_pm80), and the loop's tank_pm rows.
   * - LR-3
     - The resistor-set tail falls 27 % at ss_hot, so the start-up loop gain is 1.30 and the VCO
       phase noise -107.2 dBc/Hz, 1.2 dB from the row.
     - major
     - The tail reference of LR-1, and a schematic budget of -108 dBc/Hz at every corner.
     - startup at ss_hot with 10 samples, pn_vco at every corner.
   * - LR-4
     - pn_vco ran at a fixed code and vctrl, not at the state that the locked PLL runs.
     - major
     - pn_vco finds the corner's own 2.4 GHz state and prints the frequency at which it measured.
     - pn_vco at every corner.
   * - LR-5
     - The bench, not the circuit, chose the release, and it landed 0.3 to 51 degrees from the
       unstable null across the corners.
     - major
     - release_guard in transistors opens the preset tie only at a REF edge where the held
       voltage is beyond its threshold in either sign. The loop bench places the request so
       that the guard decides on a sample just beyond its threshold on the slower side.
     - loop at every corner prints where the circuit released. release_guard's own bench.
   * - LR-6
     - The varactor paired pfet_01v8 with pfet_01v8_lvt, while the specification names pfet_01v8.
     - minor
     - pfet_01v8 only.
     - cells/varactor.spice, vco_band at every corner.
   * - LR-7
     - The whole run took 75 minutes here and 164 minutes on a slower machine of the same kind,
       where the loop bench hit its limit at every corner.
     - blocker
     - A fixed step of 15 ps, KLU for every transient, a preset search in about half the
       counts, and each bench's time limit at least twice its measured time.
     - CPU table in doc/design_notes.rst from the whole run.
   * - LR-8
     - Stability was gated at tt only.
     - minor
     - Row stability_corners at every corner.
     - loopgain at every corner.
   * - LR-9
     - Three decks included the standard cells by a fixed kit path.
     - minor
     - The configuration includes the kit's standard-cell netlist from $PDK_ROOT.
     - CI on a clean clone.
   * - LR-10
     - Four block decks (gm, msspd, filter, preset) were run by no bench.
     - minor
     - gm_block, filter_block and preset_block are benches with rows of their own
       (gm_r_unit, release_kick, preset_dac_step, preset_dac_monotonic). The msspd deck was
       removed, because the handover bench and pn_inband run the detector.
     - signoff run.
   * - LR-11
     - A pfet_01v8-only varactor over the first window spread 10 to 165 MHz/V, beyond what gsel
       absorbs.
     - blocker
     - One pfet_01v8 section on the tank and one AC-coupled through a MIM with its channel side
       biased at 0.85 VDD, over a window moved to 0.15 to 0.59 VDD. The gsel table absorbs what is
       left.
     - vco_band prints KVCO at the window top at the searched code; search_kvco and
       stability_corners at every corner.
   * - LR-12
     - A one-sign guard window leaves 13 to 17 % of starts waiting beyond 256 cycles.
     - major
     - The guard accepts either sign. The time-out that moves the preset to the other bracketing
       code belongs to band_select.
     - release_guard's bench checks both signs. The time-out waits for band_select and its bench.
   * - LR-13
     - Releasing before the divider is powered down breaks the start condition.
     - major
     - The divider is powered down first, then preset_on falls.
     - loop powers the divider down 10 ns into the run and requests the release later.
   * - LR-14
     - A short overlap reads low at any sampling phase but the lock phase.
     - major
     - The handover bench sets the REF delay from the corner's own detector null.
     - handover at every corner and over 10 samples.
   * - LR-15
     - No step fits both the CPU budget and a 0.1 MHz step-halving agreement.
     - major
     - The step check is a known answer: the frequency shift between 15 ps and 7.5 ps against
       the trapezoidal prediction (w h)^2/12 · 3/4.
     - make step-check (row step_shift of sweeps/frolock.sweeps.toml). The model row at the
       lowest KVCO waits for the model.
   * - LR-16
     - The VCO's rms ISF is 1.41, twice an ideal oscillator's, so amplitude noise becomes phase
       noise, and the tail's noise near the offset was not counted.
     - major
     - Most of the excess was the detector's handover kicking the tank at every REF edge, which
       the injection fit took for sensitivity. pn_vco subtracts a run without injection (rms ISF
       0.69 to 0.74), applies the tail's low-frequency density through the ISF's mean, and the
       tail bias is filtered with a start-up bypass.
     - pn_vco at every corner prints each term and the rms ISF; its method is tested on an ideal
       oscillator.

Review of the drawn core
------------------------

The landed design with its four core cells drawn and extracted was read as a design review: its
netlists, a whole sign-off run on a clean clone, the benches' own decks and waveforms at every
corner, a split of the locked tank into phase and amplitude modulation, and a per-device .noise
breakdown of pn_inband's deck. DC-10 to DC-14 concern the amplitude loop, the lock detect and the
drift step that come after the specification's rows, and stay open until those steps are built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DC-1
     - The oscillator runs that give pn_inband, loopgain and the handover bench their state held
       REF low with en high from t = 0. The operating point left the detector's toggle between the
       rails (q 0.74 V, qb 1.19 V at ss_cold) and both sampler gates low, so both hold capacitors
       loaded the tank. At ss_cold band 4 and vctrl 0.9558 V then read 2.423 GHz and 259 mV, against
       2.466 GHz and 340 mV with one master tracking, and the benches worked with Kpd 0.153 V/rad
       where the loop has 0.193.
     - major
     - Every state run runs REF from t = 0, whose first edge resolves the toggle, and checks from
       the sampler gates that exactly one master tracks between REF edges and that the masters take
       turns. A run where both or neither do stops with an error. A detector enable raised after
       the operating point was tried and dropped, because the follower bias then settles late and
       moves the count by 145 to 237 ppm.
     - tests/test_masters.py on saved ss_cold gate waveforms, where both gates low fails.
       pn_inband, loopgain, handover and the model bench check the sampler gates in every
       state run, the loop bench in its counts and its frozen run, and the first three print the
       state's amplitude at every corner (whole run of 2026-12-21 started 15:28, commit bd7f71a).
   * - DC-2
     - The handover bench placed its REF edges from the sine-driven detector run and from
       oscillator runs with both masters on the tank. At ss_hot its slave held +313 mV through the
       whole run, about 47 degrees from the tank's zero crossing, while the bench printed 0.6
       degrees from the null. A sample away from the crossing reads the handover disturbance low.
     - major
     - The REF edges are moved from the circuit's own held voltage, and the run fails when the mean
       held voltage over the window is beyond Kpd·sin 10°. The bench prints held_mv.
     - handover at every corner and over 10 samples at tt prints held_mv beside its limit
       (whole run of 2026-12-21 started 15:28, commit bd7f71a: -16.8 to +23.6 mV against
       limits of 34 to 86 mV). Unit tests cover the held-voltage reading and the edge placement.
   * - DC-3
     - gm's output branch, not the detector, sets the in-band floor. A .noise breakdown at tt puts
       about a third of the output noise in the nfet mirror pair, a fifth in the pfet output units
       and a tenth in the gsel tails, 229 nV/√Hz white at the gm input against the masters' kT/C at
       -141.6 dBc/Hz.
     - major
     - Cut the output branch's current noise referred to the input until kT/C is within 6 dB of the
       total. This is a step past the specification's rows (in-band target -125 dBc/Hz).
     - Open. pn_inband prints the kT/C and amplifier terms apart at every corner.
   * - DC-4
     - The constant-gm tail falls 39 % at ss_cold. The locked tank swings 311 mV there against 573
       mV at tt, Kpd spreads from 0.19 to 0.48 V/rad, the guard's fixed threshold sits 47 degrees up
       the detector curve, and a phase-domain model of the release nearest the unstable null ends
       at 10.4 ppm.
     - major
     - An amplitude loop in vco_tail at 500 mV ±10 % at every corner, past the specification's rows.
     - Open (tank_amplitude and tank_amplitude_spread in signoff/pending). The model bench's lock
       sweep prints every miss at every corner.
   * - DC-5
     - msspd_kpd was widened from 0.33 to 0.52 V/rad to 0.25 to 0.55 before the row landed, when the
       first extracted msspd read 0.277 at ss_hot.
     - minor
     - The first bounds, 0.33 to 0.52 V/rad.
     - msspd_kpd in signoff/core.toml at tt, ss_hot and ff_cold (whole run of 2026-12-21 started 15:28, commit bd7f71a).
   * - DC-6
     - The rms ISF of 1.41 in LR-16 came from the masters' handover kicks, not from AM-to-PM.
     - record
     - None needed. pn_vco already subtracts a run without injection.
     - pn_vco prints rms_isf at every corner.
   * - DC-7
     - KLU was taken to give nothing on the whole-circuit decks. At the 15 ps step it solves 80 ns
       of the tt loop deck 1.43 times faster with identical waveforms.
     - record
     - KLU in every transient deck, never in a .noise deck.
     - The CPU table in the design notes.
   * - DC-8
     - At ff_cold the search froze preset 251 of 255, so the lock point sits near the window's top,
       and no run shows that lock holds when the temperature moves after band select.
     - minor
     - A drift step past the specification: the band frozen at one temperature end and run at the
       other.
     - Open, after the specification's rows.
   * - DC-9
     - bank_low met at ff_cold only through the simulator's own error. At the 15 ps step the
       trapezoidal rule runs the tank about 3500 ppm slow. Code 15 at the window bottom read
       2.27311 GHz at 15 ps and 2.2811 GHz by Richardson's extrapolation from 7.5 and 3.75 ps, 1.1
       MHz above the 2.28 GHz row.
     - major
     - vco_band reruns every point near an edge of the bank at half the step and reports Richardson's
       extrapolation, after checking that the shift is the trapezoidal one. The fixed bank
       capacitors went from 14.85 to 15.01 um sides. A move to 15.22 um, which balanced both ends,
       put ss_cold's search on band 4 at 0.58 V, where it read 126.7 MHz/V and missed lock.
     - vco_band at every corner prints the 15 ps and the corrected edges with each point's
       shift against the prediction (whole run of 2026-12-21 started 15:28, commit bd7f71a). tests/test_stepcheck.py and
       tests/test_vco_band.py cover the extrapolation and the choice of points.
   * - DC-10
     - An amplitude target that is a ratio of VDD moves ±10 % with the supply alone.
     - major
     - The amplitude loop's target comes from a reference that follows neither supply nor
       temperature, against a replica detector at zero swing.
     - Open, with the amplitude loop.
   * - DC-11
     - pn_vco's .noise runs at the DC operating point, where an amplitude loop's detector reads no
       swing and its error amplifier sits at the rail, so the tail would be noised at three to six
       times its real current.
     - major
     - The noise deck holds the loop at its regulated point and adds the loop's own term on its own
       line.
     - Open, with the amplitude loop.
   * - DC-12
     - A railed amplitude-loop start breaks the short benches (power's window, the search's counts),
       and settling after en costs about 16 CPU minutes on the loop bench.
     - major
     - A clamped start-up drive, a bypass that ends at the target, and state runs that leave the
       VCO's enable alone (the state runs of DC-1 now run REF from t = 0 instead).
     - Open, with the amplitude loop.
   * - DC-13
     - A fixed guard threshold gives guard angles from 18 to 42 degrees across four amplitude codes.
     - major
     - The guard's threshold follows the amplitude code.
     - Open, with the power modes.
   * - DC-14
     - A lock detect from the guard's window comparator accepts a beat slower than about 0.3 MHz
       with a count of 20.
     - major
     - The locked flag needs at least 256 consecutive in-window edges.
     - Open, with the lock detect.
   * - DC-15
     - `make loop` on a fresh clone stopped at once, because the loop and bench targets did not
       build the drawn core that the configuration simulates.
     - minor
     - The loop, bench, step-check and crossed targets depend on the core build.
     - make loop and make unit on a fresh clone with an empty HOME (2026-12-21).
   * - DC-16
     - The logic that acts during the lock run (divider power-down, preset_on, the wait for
       released) is not in the ngspice run; sources stand for it.
     - minor
     - band_select gets a manual mode and the loop bench runs its RTL through d_cosim. The
       divider stays off from t = 0 in the frozen, aiming and lock runs alike, preset_on falls
       just after the planned REF edge, and the bench fails unless released and then done follow.
     - The loop bench at every corner, in signoff sim runs of 2026-12-21 (commit cb90486) and the
       whole run of 2026-12-21 (started 20:44, commit 9098bc2).
   * - DC-17
     - loopgain fitted loop_filter alone; the varactor's gates on vctrl, more than C2 itself, cut
       the margin to 41.4 degrees at ff_cold.
     - major
     - No ripple MIM; R 10 k, C1 18.2 pF, gsel table 2.3 times.
     - loopgain, whole run of 2026-12-22
   * - DC-18
     - The schematic bank's bottom read 2.3612 GHz at ff_cold: the drawn cells' wiring existed only
       in the extraction.
     - major
     - cells/wires gives vco_pair's and cap_bank's schematics their drawn wiring.
     - vco_band_schematic at every corner, whole run of 2026-12-22.
   * - DC-19
     - Lock cycles and start-up time lacked their origin: the guard may wait long after the
       request; a restart by en misses 100 ns at ss_hot.
     - minor
     - The datasheet and README state both.
     - Start-up deck with en driven, 2026-12-22.
   * - DC-20
     - handover_pm_20mhz_mismatch reads like the locked loop's 20 MHz spur, but vctrl is held.
     - minor
     - Handover rows' source says loop open; the datasheet states the closed-loop ripple.
     - Closed-loop tt, two mismatch samples: -52.8, -47.8 dBc.

Review of the band-select logic
-------------------------------

The logic was read against its own testbench around the model, its run through d_cosim in the
lock run and its routed timing. BS-1 changed the preset search that the plan gave.

.. list-table::
   :header-rows: 1
   :widths: 8 46 8 38 30

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - BS-1
     - A binary preset search with M = 4096 on the upper six bits cannot undo a wrong upper bit.
       A count of 4096 cycles resolves 0.59 MHz, two to eight preset steps, and fsm_bench froze the
       preset up to 0.5 MHz from the target in 3 of its first 12 cases, once at code 255.
     - major
     - All eight bits run on M = 4096. The result and a preset 16 steps away are counted on
       M = 32768, the logic walks along that slope to the bracketing pair, and counts both on
       M = 32768. The band must reach the target by two counts at the window's top. The sequence
       takes 4.54 ms.
     - fsm_bench (bank offsets over one step in eighths at every corner's table)
   * - BS-2
     - With the divider's power-down shift in (85 to 215 kHz, near half a preset step), no frozen
       preset starts within a few kHz of the target, so a time-out cannot be forced at most corners.
     - minor
     - The time-out cases leave the shift out, and every other case keeps it.
     - fsm_bench (a time-out forced at every corner's table)
   * - BS-3
     - The gain table reads KVCO for a 1.8 V supply, because the preset step is a fraction of VDD.
       Over the fsm_bench cases gm·KVCO lands 13 % below to 18 % above nominal, and at ff_cold's
       frozen state the table gives gsel 8 where the search at the true supply gives 7.
     - minor
     - None in the logic, which cannot see the supply. The sampled-data loop with ff_cold's figures
       keeps 46.7 degrees at gsel 8 (48.0 at gsel 7).
     - fsm_bench prints the spread; frolock.loopgain on the ff_cold figures of a signoff sim run
       of loopgain (2026-12-22), model only
   * - BS-4
     - cap_bank's switch gates hang straight on b3..b0, so 50 ohm of driver resistance raises the
       tank by 1090 ppm.
     - major
     - Open (bank_drive). The benches drive the bank pins from ideal sources or straight from the
       logic's bridges.
     - 14 ns runs of the top cell at tt (2026-12-21)
   * - BS-5
     - d_cosim holds the logic's outputs at 0 through the operating point, so the preset tie and the
       codes would arrive 0.4 ns late.
     - minor
     - The cosimulation wrapper inverts every output that is high at the operating point, and an
       XSPICE inverter turns it back.
     - loop bench at every corner
