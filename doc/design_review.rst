Design review
=============

The architecture was reviewed before design work by reviewers who had no part in it. Each finding
below was shown with a failing case worked by hand. The table keeps the case, its severity,
the fix taken and the test or run that now covers it. A covering run named here that is not
yet met or not yet built stands in the open-item list (``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - B1
     - E2 and E4 at three times E1's loop crossover leave 45 to 57 deg in T1, where E1 sees an
       effective feedback of c / (1 + b1 + CI4) = 4.3, and cost 68 uA to 86 uA in E2 alone.
     - blocker
     - The global path is made slow against E1's local loop, with E4 slowest (see O1).
     - ``e1_loop`` and ``e1_settle`` in T and T1 to T4 at every corner; GBW of each OTA printed by
       ``amps``.
   * - B2
     - With the old speed rule E2 needs 68 uA to 86 uA and E4 33 uA to 41 uA, over the 125 uA limit.
     - major
     - Slow global path, budget of 76 uA: E1 30, E2 22, E3 5, E4 6, E5 3, bias 8, drivers 2.
     - ``supply_current`` row at tt from ``step``; current of each OTA printed by ``amps``.
   * - B3
     - At 1.28 MHz and 54 frames the whole-circuit transient was estimated at 15 to 36 minutes at
       ss_cold on one core, and it runs at every corner.
     - major
     - 640 kHz clock (8 ticks a phase), 52 frames, faults aimed at short benches.
     - Seconds per frame measured on a short run of ``step`` and recorded in the design notes;
       the bench's ``minutes`` set from it.
   * - B4
     - Leakage taken at Vgs = 0 asked for stacked memory switches, which double R_on. An off
       switch here sees Vgs near -0.5 V, several decades less leakage.
     - major
     - Single transmission gates sized for R_on C at ss_cold.
     - ``memory_leakage`` row (``leakage`` bench) at every corner, every memory and the hold node
       over one frame, below 0.25 fC. It misses at ff_hot and stays open.
   * - B5
     - Units of 0.5, 0.5 and 2 pF give about 177 uV of kT/C at ff_hot, about 203 uV with the OTAs.
     - major
     - Units of 0.75, 0.75 and 2.5 pF (about 155 uV of kT/C at ff_hot).
     - ``noise`` row at every corner, with the share of each term printed.
   * - L1
     - E1's offset reaches the output about 10 times over and settles with the filter's step
       response after reset, so 0.38 mV of E1 offset fails both step rows.
     - blocker
     - CIN's summing plate is reset to E1's own summing node in T (auto-zero); the rest, through
       CI4, is bounded to 0.1 mV equivalent, with the summing-node plates opening first.
     - ``step_drift`` (zero-step run of ``step``, make target ``step-drift``), result in the design
       notes; both step rows; ``offset_mismatch``, the offset after reset in eight fixed-seed
       mismatch samples of ``sections`` at tt, open.
   * - L2
     - Noise must be budgeted at the hot corner.
     - major
     - Merged with B5.
     - As B5.
   * - L3
     - The hold capacitor must keep its value for a whole frame at ff_hot, since the output is
       read while held.
     - major
     - Merged with B4; the hold node is in the leakage run.
     - ``leakage`` bench, hold node.
   * - O1
     - E2 and E4 of equal GBW form a pair with damping near 0.1 in T1 (loop gain 8.8); 0.1%
       settling takes 10.9 us against a 7.8 us window, and the loop shows three unity crossings.
     - blocker
     - E4 slowest (GBW 0.5 MHz), E2 faster (3 MHz, second-stage gm 0.4 mS), E1 fast (6 MHz); E4
       reset over two ticks; break before make between resets and evaluation.
     - ``e1_loop`` (least margin over every unity crossing, crossings printed) and ``e1_settle`` in
       T1 at every corner, then ``step_typical`` and ``step_corners``.
   * - O2
     - In T and T4, E1 also drives C3a into E3; a settling bench without E3 reads T4 about 5% light.
     - minor
     - ``e1_settle`` keeps E3, its hold capacitor and E5 connected in T and T4.
     - ``e1_settle`` in T4; the difference to a run without E3 is recorded in the design notes.
   * - O3
     - The sequencer runs in d_cosim and draws nothing from vdd, so the supply current leaves out
       the logic (about 0.2 uA for 30 flip-flops at 640 kHz).
     - minor
     - ``idd_ua`` says that it leaves the logic out; the routed sequencer's power report is to be
       added as an estimate.
     - ``step`` prints the note; the flow's power figure is an open item.
   * - S1
     - E5 is a follower, so its NMOS pair sees the signal: at ss_cold (vcm 0.54 V) a 200 mV
       downward swing leaves its tail about 85 mV, out of saturation, while the only transistor
       step goes upward.
     - major
     - E5's pair and tail are sized for inputs down to vcm - 200 mV at ss_cold; a -200 mV step
       at ss_cold is held to the same 2% limit.
     - ``step_negative`` row of the project's configuration, ss_cold.
   * - R1
     - With reltol 1e-3 the ``sections`` bench at tt put the dc offset estimate at -2.16 mV, with
       1e-4 at -3.16 mV, so step_typical's 1.997% rested on simulator error.
     - major
     - reltol 1e-4 in the models configuration, so every charge figure is run at it; the first
       design at 1e-4 and 1e-5 agrees within 0.03 mV.
     - ``sections`` at tt at both tolerances, recorded in the design notes; the step rows run at
       1e-4.
   * - R2
     - CI4's summing plate was reset to vcm, so E1's offset reached the output 9.6 times over; at
       one sigma of E1's offset (about 1.2 mV) the drift after reset is about 6% of the step.
     - blocker
     - CI4 is split into CI4_1 to CI4_4, each auto-zeroed on E1's summing node in ticks 1 to 3 of
       T and floating until its own phase, with no reset to vcm.
     - ``sections`` residuals; the forced-offset run of ``sections`` in the design notes; the noise
       bench, whose 1/f term through CI4 is gone; ``offset_mismatch`` (eight fixed-seed mismatch
       samples of ``sections`` at tt, open).
   * - R3
     - The step error was the drift of the summing-node charge after reset (4.1 mV at tt with zero
       input).
     - major
     - The auto-zero of R2, and summing-node switches whose NMOS and PMOS opening charges cancel
       (R5). Their off-state leakage into E1's summing node (148 pA at ff_hot) is cancelled by a
       held-off NMOS on each side of every summing-node switch. C1's reset, which left 2.7 mV
       on E1's output in every frame, is its own cell with the PMOS nulled on the drawn slice.
     - ``sections`` dc offset estimate at every corner, a row of the project's configuration
       (open at ss_cold and ff_hot); the step rows at every corner; the zero-step run
       ``step_drift`` at tt (design notes; open at the other corners).
   * - R4
     - The OTAs' noise was four times its budget, because a Miller OTA sampled at the end of a
       phase leaves about kT (1 + n) / (beta Cc) whatever its current.
     - blocker
     - Cc scaled with the pair current, E3 and E4 pairs in weak inversion, E4's sink scaled for
       slew; six design points recorded. The noise row is still missed and stays open.
     - ``noise`` row at every corner; the design-point table in the design notes.
   * - R5
     - The antiphase dummies were on for 7/8 of the frame and leaked most of the charge into E1's
       summing node, and their 0.44 ratio was nulled at tt only.
     - major
     - Dummies removed. Every switch with a terminal on a summing node is a transmission gate with
       its PMOS 1.25 times as wide as its NMOS, which nulls the opening charge at all three
       corners.
     - ``injection`` bench at every corner; ``sections`` dc offset row.
   * - R6
     - The noise estimate measured each OTA as a follower into 1 pF and added its sample to E1's
       output as state, anywhere from 2 times optimistic to 25 times pessimistic.
     - blocker
     - Rebuilt: the charge that each switch freezes, from .noise of the circuit in that switch
       state, carried through the frame recursion with the shared CI4 sample.
     - ``noise`` row; the hand check of E1's sampled noise in the design notes.
   * - R7
     - CI4's reference opened on the same edge as E4's reset, so E4's reset kick reached C1 in
       every phase.
     - major
     - With the auto-zero, CI4_i's reference is taken at the end of tick 3 of T, a tick after E4's
       reset opens, and E4 returns to the same reset level in Ti, so the kick cancels.
     - ``sections`` residuals at every corner.
   * - R8
     - ``e1_settle`` read settling against the end of the phase, which hides a slow tail.
     - minor
     - The phase under test is held for eight more ticks in the configuration of its last tick,
       and settling is read against a line through the last four ticks of the hold. The line takes
       out the constant drift of the summing-node leakage, which is printed apart, and the bench
       fails if the line still bends.
     - ``e1_settle`` at tt, ss_cold and ff_hot, old and new figures in the design notes; the
       tests of ``tests/test_settle.py``.
   * - V1
     - The four CI4_i share one sample of E1 and of E4, which reaches the output with an in-band
       gain of 1.71 instead of 0.99.
     - major
     - Modelled in the noise bench as one correlated source. It is the largest single term (about
       152 of 247 uV at tt) and is accepted for the offset it removes.
     - ``noise`` bench with shared samples.
   * - V2
     - Scaling the OTAs alone cannot reach 200 uV within 125 uA.
     - blocker
     - Levers combined as far as the current allows (111.3 uA at tt); 200 uV is still missed.
     - ``noise`` row and the design-point table.
   * - V3
     - The floating CI4_i plates leak for up to 50 us at ff_hot.
     - major
     - Narrow switch without dummies on CI4_i's plate (0.35 um NMOS, 0.46 um PMOS, 0.3 um long),
       since the loss is gate-edge tunnelling in proportion to width, and a held-off NMOS on the
       summing side only.
     - ``memory_leakage`` row, which holds the CI4_i plates at either end of E4's swing (0.162 fC
       at ff_hot in the clean-clone CI run of 2be361b, while CD2 sets the row's 2.316 fC there);
       ``sections`` residuals.
   * - V4
     - reltol 1e-4 against the CPU budget.
     - major
     - Accuracy first. trtol restored from the 1 that the sequencer's XSPICE devices impose, and
       the bus switches drawn in 20 um fingers; about 50 s a frame, so CI takes over 60 minutes.
     - Seconds a frame of short ``step`` runs and the times of whole runs at every corner, in the
       design notes (open as ``step_cpu_time``).
   * - V5
     - E1's feedback factor was misstated as 0.22 to 0.086.
     - minor
     - (1 + b_i) / (1 + b_i + CI4 / C1) is used.
     - ``noise`` bench.
   * - W1
     - The held-off NMOS nulled the summing-node leakage at ff_hot only: +41.0 pA into E1's summing
       node at ff, 1.08 V, 70 C, and an offset estimate of +5.21 mV there.
     - major
     - Each held-off NMOS on a summing node is replaced by two replicas of the switch, half a
       supply apart, which copy its junction and gate-edge currents at any supply (+0.10 pA at
       ff, 1.08 V, 70 C). E2's and E3's feedback resets carry the same replicas.
     - The ``summing_leakage`` rows of E1's, E2's and E3's nodes at every corner and at ff_hot
       with 1.08 V; the ``drift_after_reset_low_supply`` row.
   * - W2
     - ``leakage`` held every floating plate at vcm, exactly at the null, while the plates float
       from 50 to 115 mV below vcm to 23 to 53 mV above it at ff_hot.
     - major
     - The bench takes each plate's range from a transient and judges the loss at both ends.
     - ``memory_leakage`` row.
   * - W3
     - The offset rows rest on a frame-2 estimate that reads about half the drift after reset.
     - major
     - The drift after reset is a row of its own at every corner, read from a zero-input run,
       because the half-sum of the step pair did not agree with it within 0.2 mV at ss_cold and
       ff_hot; the offset rows say what the estimate leaves out. The zero-input run splits its
       drift into the part that the reset release makes and the part that the settled charge of
       every frame makes. Two clearing frames after reset remove most of the first (ff at 27 C
       from 4.19 mV to 1.22 mV); the second, set at ff_hot by the floating plates' leakage, keeps
       both drift rows out of reach (design notes, The reset release traced section by section).
     - ``drift_after_reset`` and ``drift_after_reset_low_supply``, each with its three attempts;
       the zero-input mismatch run (``make drift-mismatch``), not yet run on the present circuit.
   * - W4
     - The memories' kT/C was counted as kT CD.
     - moderate
     - Each opening freezes kT times the series capacitance of the plate and the node, the
       node's share is carried through the noise model with its correlation, and CI4_i's opening
       at the end of Ti is counted (design notes, kT/C of the switch openings).
     - ``noise`` bench and its tests; ``ktc_opening_agreement`` in the records configuration
       (seeded transient of one opening, tt).
   * - W5
     - The shared CI4 reference is the largest noise item.
     - major
     - Open. The four CI4_i still share the reference of phase T.
     - ``noise`` row, open.
   * - W6
     - Figures in the open items and in this table were older than the runs that replaced them.
     - minor
     - Every figure in the open items names the run that made it.
     - Reading at each review.
   * - W7
     - The upward step passed partly by cancellation of its drift against its response error, and
       no row held a downward step at tt or ff_hot.
     - major
     - The step bench runs both directions and splits their error into the drift and the part
       proportional to the step (design notes, Drift and proportional error of the step pair).
       The proportional part, about -1.05% at tt, is traced into E1's phase charge on the drawn
       slice but not to its cause.
     - ``step_negative`` at every corner; ``proportional_pct`` printed by ``step``.
