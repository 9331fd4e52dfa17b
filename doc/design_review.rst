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
       is at 0.88 MHz and the C2 pole at 28 MHz. The transconductance is set by res_high_po
       degeneration, so gm·R tracks the filter resistor, and gsel is chosen from the measured KVCO.
     - loopgain, evaluated as a sampled-data loop, at every corner and with 10 mismatch samples
       at tt. Frozen states forced to the lowest and highest KVCO: open.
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
