Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only the
requirements and the plan. A second reading of the plan added cases S1 to S4. Each row gives the failing
case, its severity, the fix that the design carries and the run that covers it. The result column
names the run that produced it and is updated as the runs change. "Open" means the run exists but the
row is not met yet, "not built" means the covering run does not exist yet. Both stand on
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 16 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - R1
     - With mu = 1, S = 8 and a 22 mV trim step, an inner comparator 130 mV off needs 950 to 1300
       conversions, because each code step pulls the estimate back by more than the transition moved.
     - Serious
     - Register defaults mu = 4, S = 4, delta = 5, chosen on the model (``tools/calibration_choice.py``),
       with the hold after a code change in the logic. The dead zone of 11 LSB (43 mV) is narrower than
       the largest extracted step (45.5 mV at ff_hot), and the sweep shows that step ending within
       13.4 mV with no code moving at rest.
     - ``model_calibration`` with each comparator's own measured steps and offsets up to 150 mV of both
       signs, the slowest included, at L = 1 and 4.
     - Met at tt and ff_hot (838 and 834 conversions). At ss_cold the extracted comparator's codes -7 and +7 reach only +110 and -91 mV, so offsets of 150 mV never come within 40 mV (listed), CI run of 2026-12-21 (commit 5deb48b)
   * - R2
     - Half-unit DAC capacitors against a larger Cf drift by 1 to 3 % across the capacitor corners,
       a residue error of 6 to 17 mV near the outer thresholds.
     - Serious
     - Every capacitor is made of whole MIM units (3.5 x 3.5 um at first, 7 x 7 um since F1): Cf = 2 units, one unit per comparator.
     - ``stage`` at ss_cold (cap high) and ff_hot (cap low).
     - Met: 0.107 and 0.203 mV, CI run of 2026-12-21 (commit 5deb48b)
   * - R3
     - Switches at 0.9 V nodes are off at ss_cold and 1.7 V (NMOS Vgs 0.8 V against Vth near 0.94 V).
     - Serious
     - Bootstrapped input and flip switches, PMOS-input OTA with the summing nodes at vcmi = 0.5 V and
       NMOS switches there, lvt reference switches. Each switch's overdrive is written beside it.
     - ``stage`` and ``sine`` at ss_cold.
     - Met: 0.107 mV and 50.10 dB at ss_cold, CI run of 2026-12-21 (commit 5deb48b)
   * - R4
     - With no output reset in sampling, the OTA outputs rail, and the next amplification starts from a
       1.7 V step that leaves 1.1 to 2.4 mV at 40 ns.
     - Serious
     - Outputs shorted to each other during phi1.
     - ``stage`` staircase with residues of alternating sign, all corners.
     - Met: at most 0.203 mV, CI run of 2026-12-21 (commit 5deb48b)
   * - R5
     - OTA gain of 78 dB leaves 61.8 dB of loop gain at ff_hot, and the gain across the swing was not
       budgeted.
     - Serious
     - A0 of at least 81 dB at tt and 78 dB at every corner across +-0.25 V per side. Phase margin
       of at least 65 degrees at tt and ss_cold, 62 at ff_hot.
     - ``loop`` at all corners, with the gain across the swing printed beside the rows.
     - Loop rows met (73.0 dB, 82.0 and 66.4 degrees at worst), CI run of 2026-12-21 (commit 5deb48b). The loop gain at the swing ends is at least
       68.0 dB at every corner and crossing (``make crossings`` on commit cd1b27f), above the 64.3 dB that 78 dB of OTA gain gives.
   * - R6
     - At ss_cold with 35 MHz less 15 % gm and 60 degrees, settling leaves 0.97 mV at 40 ns, and the
       residue budget summed to exactly 1.6 mV.
     - Serious
     - Crossover of at least 35 MHz at ss_cold with the cap-high load, settling allocated 0.5 mV and
       0.45 mV left unallocated. The model settles with two poles.
     - ``stage`` at ss_cold, ``model_match`` at all corners.
     - ``stage`` met (crossover 39.4 MHz at ss_cold) and ``model_match`` met (0.130 mV at worst), CI run of 2026-12-21 (commit 5deb48b)
   * - R7
     - The ladder current through the DAC reference pins shifts the residue by up to 120 uA times the
       source resistance.
     - Serious
     - Separate ladder pins. The DAC pins draw only switching charge, and the benches drive every
       reference through 10 ohm.
     - ``stage`` with 10 ohm reference sources, all corners.
     - Met: at most 0.203 mV, CI run of 2026-12-21 (commit 5deb48b)
   * - M1
     - A 16-conversion freeze counted from pd falling lets garbage decisions through when the back-end
       latency is 7 or more.
     - Minor
     - A valid bit travels with the decisions through the same delay.
     - ``wake`` (code_retention) and a ``logic_bench`` case with a long latency.
     - Met: ``logic_bench`` at L = 8 across wake-up, with clk running and stopped, no failures; ``wake`` kept every code, CI run of 2026-12-21 (commit 5deb48b)
   * - M2
     - The CPU table added to 224 minutes, and transitions on the whole stage would take 8 minutes
       a sample.
     - Minor
     - Transitions on the comparator bank alone by bisection, faults aimed at short benches.
     - CI wall time, recorded in the README.
     - 28 minutes on eight cores, CI run of 2026-12-21 (commit 5deb48b)
   * - M3
     - The plan claimed 0.1 % MIM matching. The kit gives 0.47 %/sqrt(W L), 0.13 % for one unit.
     - Minor
     - The model draws capacitor mismatch at the kit's figure.
     - ``model_sndr``
     - Met: ``model_sndr`` draws 0.067 % for the 7 um unit and gives 49.53 dB at worst, CI run of 2026-12-21 (commit 5deb48b)
   * - S1
     - With a back-end latency of 4 and a 38 mV trim step, results decided with the old code still
       arrive after a code change and step the code again, so a transition 23 mV high ends 53 mV low
       while the input rests.
     - Serious
     - After a code change, the logic ignores that comparator until the first decision made with
       the new code returns.
     - ``logic_bench`` with resting and slowly moving inputs at the real latency.
     - Met: ``logic_bench`` at L = 4 holds every code at rest and under a slow triangle with a 38 mV step, CI run of 2026-12-21 (commit 5deb48b)
   * - S2
     - The bank is drawn as one block but only one comparator would be extracted, so swapped ladder
       taps or a trim wire over a neighbour's node would pass every row.
     - Serious
     - The bank is listed as a drawn cell with its own DRC, LVS and extraction, and its extracted
       netlist is used in ``transitions`` and the whole-stage benches.
     - Layout of the bank.
     - Met: the bank is drawn, DRC clean and LVS matched, and the planted fault ``ladder_taps_swapped`` is caught by LVS, CI run of 2026-12-21 (commit 5deb48b)
   * - S3
     - A 2 us power-down leaves the CMFB capacitors nearly charged, so ``wake`` does not show the
       wake-up after a long power-down with 0.4 V of drift.
     - Serious
     - A wake-up case that starts with every dynamic node at its long-term power-down level, at
       both leakage extremes.
     - ``wake_long``, both rails, a row of the project's own.
     - Met: 0.322 us at worst, no code changed, CI run of 2026-12-21 (commit 5deb48b)
   * - S4
     - Results already in the latency delay when pd rises carry set valid bits and can move a code
       during power-down while the back end outputs garbage.
     - Serious
     - While pd is high the logic blocks every update and clears every valid bit in the delay.
       The ``wake`` bench forces the back-end code to zero from pd rising until wake-up.
     - ``wake`` (code_retention).
     - Met: no code bit changed, CI run of 2026-12-21 (commit 5deb48b)

Review of the first whole stage
-------------------------------

The first whole stage on transistors was read as a design review: netlists, benches and waveforms,
runs of the short benches at the corner crossings, and a closed-loop run of the calibration logic
against a behavioural stage. Cases P1 to P7 come from a reading of the revised plan against the
built cells. The same columns apply.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 16 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - F1
     - Capacitor mismatch was in no residue figure. With 3.5 um units, 7 of 30 drawn dies exceeded
       1.6 mV once the stage's own errors were added.
     - Serious
     - MDAC units of 7 x 7 um with the switches and bootstrap capacitors scaled. A ``residue``
       bench drives each of the seven codes to residues near -0.49 and +0.49 V from bench decisions
       and removes only the output offset common to all conversions.
     - ``residue`` with ten mismatch samples at tt (row ``residue_error_mismatch``),
       ``make residue-corners`` at ss_cold and ff_hot.
     - Met: 0.17 to 0.52 mV over ten samples at tt. ``make residue-corners`` (commit cd1b27f) gave 0.17 to 0.74 mV at ss_cold and 0.22 to 0.55 mV at ff_hot, after a slew boost on each folding node, CI run of 2026-12-21 (commit 5deb48b)
   * - F2
     - The bias set the gm of an NMOS while the OTA's gm comes from an lvt PMOS pair, so the crossover
       fell to 27.5 MHz at ff, 1.7 V, 85 C with high passives.
     - Serious
     - Constant-gm loop on lvt PMOS replicas of the input device at its length and density, with
       standard-Vt power-down switches in the replica branches.
     - ``loop`` at the corners and in ``make crossings``.
     - Met: input-pair gm within -14.4 % and +17.1 % of tt over the corners and crossings, crossover 36.2 MHz or more (``make crossings`` on commit cd1b27f and ``loop``), CI run of 2026-12-21 (commit 5deb48b)
   * - F3
     - With clk stopped through power-down, the wake-up blanking was never loaded and a garbage
       residue moved a code.
     - Serious
     - pd and rst_n load the 16-conversion count without a clock edge.
     - ``wake`` stops clk before pd rises and restarts it after pd falls, ``wake_long`` stops clk
       through its power-down, both read the codes after the blanking. ``logic_bench`` stops clk through pd.
     - Met: no code bit changed in ``wake`` or ``wake_long`` at any corner, and the ``logic_bench`` cases with clk stopped pass, CI run of 2026-12-21 (commit 5deb48b)
   * - F4
     - With vdda at 1.9 V and vddd at 1.7 V, every vdda-side PMOS gated by pd or a trim bit leaked,
       2.76 uA in power-down at ff_hot.
     - Serious
     - pd is level-shifted to vdda in the bias with no static current (ports pda, pdab). The
       comparators decode their trim bits and hold their decisions on vddd.
     - ``powerdown`` with all 24 trim bits set and vddd at 1.7 and 1.9 V (locked row), counting
       the logic supply as well.
     - Met: at most 1.11 uA at ff_hot with vddd at 1.7 or 1.9 V, logic supply included, CI run of 2026-12-21 (commit 5deb48b)
   * - F5
     - After a long power-down with the outputs at a rail, the flip switch's bootstrap cascode saw
       2.56 V for 50 ns.
     - Serious
     - The OTA outputs and the CMFB control node rest at vcm in power-down. The bootstrap's discharge
       cascode is three times wider than the device below it.
     - ``wake_long`` prints the largest voltage across any device of the four bootstrap drivers
       (project row ``bootstrap_stress_long_powerdown``).
     - Open: the cascode stays within the supply, but another device of the driver reaches 2.24 V at the start of each sampling phase. A reworked driver fixed that and failed the residue at ss_cold, so it was reverted (listed), CI run of 2026-12-21 (commit 5deb48b)
   * - F6
     - The ``stage`` staircase reached residues near +-0.5 V only on the two outer codes.
     - Serious
     - ``stage`` loads a trim preset each conversion that moves one transition by four codes, and
       takes an input 55 mV beyond it, so every code reaches about +-0.47 V in both signs.
     - ``stage`` at every corner, and ``residue``.
     - Met: all 14 judged conversions reach +-0.46 V or more, over all seven codes, at every corner, CI run of 2026-12-21 (commit 5deb48b)
   * - F7
     - A 17 mV trim step converged too slowly and a 49 mV step toggled codes.
     - Serious
     - Every single step between 17 and 50 mV at every comparator, code and corner, and +-7 codes
       moving each transition by 150 mV.
     - ``comparator`` prints every step at an inner and an outer threshold, ``model_calibration`` runs
       each comparator's own steps.
     - Open: extracted steps of 11.5 to 27.9 mV at ss_cold and 22.2 to 45.5 mV at ff_hot, and +-7 codes short of 150 mV at ss_cold, where ``model_calibration`` does not converge (listed), CI run of 2026-12-21 (commit 5deb48b)
   * - F8
     - A run that took 2 CPU minutes alone failed its 4-minute time-out under load.
     - Serious
     - Every bench's time-out is at least three times its CPU time alone.
     - The whole CI run.
     - Met: every bench finished inside its time-out, CI run of 2026-12-21 (commit 5deb48b)
   * - F9
     - ``startup`` passed with the injector's pull-down deleted, because the supply ramps start the
       core by leakage.
     - Minor
     - A case that holds the zero-current state by initial conditions.
     - ``startup`` and the planted fault ``startup_injector_removed``.
     - Met: the fault is caught, CI run of 2026-12-21 (commit 5deb48b)
   * - F10
     - Comparator energy counted vdda alone.
     - Minor
     - The bench adds the strobe charge into the comparator's own gates and the vddd charge.
     - ``comparator`` (stretch row).
     - Counted. The stretch row is missed with 365 to 485 fJ extracted (listed), CI run of 2026-12-21 (commit 5deb48b)
   * - F11
     - The plot generator imported matplotlib, which the requirements did not install.
     - Minor
     - matplotlib and gdstk are in the requirements. ``make plots`` remakes the plots.
     - ``.ci/run`` on a clean clone remakes the residue plot.
     - Met: the residue plot was remade from the run's own stage record, CI run of 2026-12-21 (commit 5deb48b)
   * - F12
     - The written calibration rule lacked the hold after a code change.
     - Minor
     - The hold is in the logic and the plan.
     - ``logic_bench`` at L = 4.
     - Met: the ``logic_bench`` hold cases at L = 1, 4 and 8 pass, and the planted fault ``logic_hold_removed`` is caught, CI run of 2026-12-21 (commit 5deb48b)
   * - P1
     - The MOS-capacitor trim step follows the input pair's overdrive and spans a factor of 2.9
       across corners, so one window of 22 to 33 mV cannot be met.
     - Serious
     - Steps of 17 to 50 mV with +-7 codes covering 150 mV. An lvt input pair, a current-limiting
       tail and sum-keeping capacitors of three eighths of each bit.
     - ``comparator`` at an outer and an inner threshold, every corner and crossing.
     - Open: as F7 (listed), CI run of 2026-12-21 (commit 5deb48b)
   * - P2
     - Mismatch was budgeted at tt only, while the row holds at every corner.
     - Serious
     - Static, settling, injection and CMFB errors together under 0.7 mV at every corner.
     - ``stage`` and ``residue`` at every corner, ``make residue-corners``.
     - Met at every corner without mismatch and at tt with mismatch, CI run of 2026-12-21 (commit 5deb48b), and at ss_cold and ff_hot with mismatch in ``make residue-corners`` (commit cd1b27f)
   * - P3
     - signoff uses a layout only for a listed cell and does not look inside it.
     - Serious
     - The drawn bank is the one listed parent, with the comparator and the ladder listed as
       subcells of the same GDS, in both configurations.
     - ``signoff run`` of both configurations, and the planted fault ``ladder_taps_swapped``.
     - Met: DRC clean and LVS matched for the three cells, the bank row met and the fault caught by LVS, CI run of 2026-12-21 (commit 5deb48b)
   * - P4
     - An ideal constant-gm loop on res_high_po moves gm by -15 % to +21 %.
     - Serious
     - gm budget of -15 % to +21 %, crossover near 45 MHz at tt.
     - ``loop`` at the corners and ``make crossings``.
     - Met: as F2, CI run of 2026-12-21 (commit 5deb48b)
   * - P5
     - Outputs at vcm with the CMFB control at vssa leave the sense capacitors at 0.9 V.
     - Serious
     - The control node rests at vcm in power-down, 0.17 V from its working level rather than 0.9 V.
     - ``wake`` and ``wake_long`` with residues near +-0.49 V in the first conversions.
     - Met: wake-up within 0.322 us with residues near +-0.49 V, CI run of 2026-12-21 (commit 5deb48b)
   * - P6
     - CI would take 35 to 45 minutes.
     - Minor
     - ``stage`` keeps 14 conversions. ``transitions`` starts the logic from the codes the model
       converges to and does no trim search on transistors.
     - The CI run's time in the README.
     - Open: 49 minutes and 328 CPU-minutes on eight cores, CI run of 2026-12-22 (commit 504932d), after 28 minutes in the CI run of 2026-12-21 (commit 5deb48b) (listed as D7)
   * - P7
     - An lvt replica in the bias could leak in power-down.
     - Minor
     - Standard-Vt switches in the replica branches.
     - ``powerdown`` at ff_hot with vddd at both ends.
     - Met: as F4, CI run of 2026-12-21 (commit 5deb48b)

Review of the drawn bank and the model
--------------------------------------

Case D3 comes from a reading of the drawn bank's landing. The same columns apply. The review's other cases
(D1, D2 and D4 to D7) and the unbuilt cases of the review of the plan's third revision (Q1 and Q4 to
Q6) are not carried here yet and stand on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 16 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - D3
     - The input bootstrap drivers put more than 1.95 V across XMe at every rise of phi1, in normal
       conversion too.
     - Serious
     - None carried yet, see F5.
     - ``wake_long``
     - Open: 2.238 V at ff_hot (listed), CI run of 2026-12-21 (commit 5deb48b)
