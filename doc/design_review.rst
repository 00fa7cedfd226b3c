Design review
=============

The plan was reviewed by reading before any design work, and the findings were fixed in the
plan before the circuits were drawn. A second review of the plan added the cases R2-1 to R2-4.
The changes to the plan (doc/plan_changes.md) were then reviewed by reading against the
specification alone, which gave R3-1 to R3-5.
Each row names the test or run that covers the case. A row whose test is not built yet says so,
and its item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 10 8 30 30 22

   * - Name
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-1 gain floor
     - serious
     - With a fixed backend weight of 2, a gain error and a Cs/Cf error leave the same
       D Vref/2 pattern and add with sign. At 60 dB of open-loop gain and a 2 sigma capacitor
       sample the SNDR is 58.0 dB, with no margin.
     - Ringamp open-loop gain of at least 66 dB over VCM +/- 0.4 V at every corner, reached
       with the DZD devices.
     - ``make ringamp-transfer`` (closed-loop static transfer over 17 levels) replaces the
       open-loop bench, which folded. On the first cut it finds 16 sign changes of the slope at
       typ, so the gain target is not met (design notes 13 and 19). The spectrum row (model bench
       spectrum) carries the fitted Cs/Cf and gain pattern of each sample and misses 58 dB.
   * - DR-2 fit definition
     - serious
     - Fitting (D Vref + r)/2 against vin lets a flat gain error of 0.22% alone reach 0.57 mV.
     - The fit is r = G (vin - D Vref/2) + O by least squares, worst deviation over G.
     - tests/test_measure.py: a pure gain error gives 0, a Cs/Cf error delta gives
       0.2 V x delta.
   * - DR-3 mid-rail switches
     - serious
     - At slow, -40 C, 1.08 V a top-plate switch at VCM has about 0.1 V of gate drive.
     - Summing node reset to VREFN by a short NMOS. The DAC's VCM switch has a boosted gate
       (circuits/vcm_switch.spice) and is used for every D = 0 decision.
     - function rows at every corner and the linearity row at slow (both missed so far, for the
       ringamp causes in doc/design_notes.md), power row (met).
   * - DR-4 stage 1 at slow
     - serious
     - Short devices at VDD/2 run deep in subthreshold at ss, -40 C, so a 1 mV decision
       takes over 2 ns and the ringamp's first stage is three decades slower than at fast.
     - Longer channels for every device at VDD/2, stage-1 current from VB1N and VB1P,
       PHI2D timed from the slow decision time.
     - ``make comparator`` (benches/comparator.sp at slow with +/-1 mV overdrive); settling
       and stability rows at slow and fast.
   * - DR-5 residue release
     - serious
     - The next stage samples a gate delay after CLK rises, after PHI2 has already opened
       the loop.
     - PHI2E falls first and times the next stage's sampling. PHI2 and PHI2D fall at least
       0.3 ns later.
     - Every whole-stage bench reads the residue held on the next-stage load after PHI2E.
   * - DR-6 threshold ladder
     - serious
     - A resistor ladder's 80 uA through 10 ohm of reference impedance shifts Vref by 1.6 mV
       in the outer segments.
     - Thresholds come from a capacitive divider at each comparator. No DC reference current.
     - Linearity and function rows with a reference source impedance in the benches.
   * - DR-7 DZD bridge
     - serious
     - In sleep and in phi1 the DZD devices conduct from rail to rail, about 0.1 mA each at
       fast.
     - A series switch in each DZD branch, closed only in PHI2D, and one consistent logic
       state in sleep.
     - powerdown row at fast, power row at typical.
   * - DR-8 sleep needs a clock
     - serious
     - If SLEEP passes the synchroniser and the clock stops, BIAS_EN stays high.
     - SLEEP clears the sequencer's flip-flops through their asynchronous resets. Only the
       release is synchronised.
     - benches/powerdown.sp stops the clock 5 ns before SLEEP rises, so no clock edge follows
       it (powerdown row met). The sequencer's self-checking bench is not built yet.
   * - DR-9 metastable benches
     - minor
     - Held inputs exactly at a threshold never resolve, and latches that never strobe sit at
       VDD/2 in sleep.
     - Held inputs at least 10 mV from the thresholds (enforced by benches/post/measure.py),
       an undecided comparator gives D = 0, latches reset by RST_N and in sleep.
     - stage, powerdown and comparator benches.
   * - DR-10 dead stage passes wake-up
     - minor
     - A wake-up bench that takes its steady state from the end of the same run passes a
       stage whose bias never starts.
     - The wakeup figure fails unless READY rises and the late residues lie on the ideal
       transfer within the function row's error.
     - wakeup row; tests/test_measure.py; the bias start-up fault.
   * - DR-11 CPU time
     - minor
     - With the sequencer in every deck one clock may cost 15 to 25 s.
     - One whole-stage clock is timed and recorded in the README. The sequencer is only in
       the benches where it acts.
     - ``make cputime``; README.
   * - DR-12 auto-zero noise
     - minor
     - Noise frozen on a 200 fF C_OS is 0.25 mV input-referred at 85 C.
     - C_OS is 0.5 pF per side.
     - circuits/stage_core.spice; the spectrum row, whose model takes the frozen noise from
       .noise in the auto-zero state (model/decks/noise.sp).
   * - DR-13 strobe kickback
     - minor
     - Strobing on the sampling edge puts comparator kickback on the sampling nodes while the
       top-plate switch opens.
     - STROBE 0.2 ns after phi1e.
     - function row; comparator bench.
   * - R2-1 early READY
     - serious
     - Waking at slow with the input common mode 50 mV high, the CMFB preset leaves about
       56 mV of output common-mode error at clock 9, so a full-scale residue needs 0.996 V,
       outside the range where the ringamp's gain holds. READY at clock 9 would flag bad
       samples as good.
     - READY rises at clock 15, after eight conversions of CMFB settling and within the
       16 clocks allowed. The wakeup figure fails if READY rises before every later residue
       has settled.
     - wakeup row with a 50 mV input common-mode error; tests/test_measure.py.
   * - R2-2 in-phase limit cycles
     - serious
     - Two identical ringamps oscillating in phase show no differential ripple, so a
       differential-only stability bench passes them.
     - The stability figure is the worst peak-to-peak of VOUTP, VOUTN and their difference,
       at residues of zero, mid-range and both ends of the swing.
     - ringamp_stability row.
   * - R2-3 threshold network released during the decision
     - serious
     - A network driven by PHI1 alone returns to its charging state 0.1 ns into a decision
       that takes up to 2 ns at slow, and the comparator decides on the reset level.
     - The network holds the sampled input minus threshold from the sampling edge (PHI1E
       falling) until PHI1E rises again in the next phi1, long after PHI2D latched the
       decision.
     - comparator bench; function row.
   * - R2-4 decision-dependent common mode
     - minor
     - With shorted Cs plates for D = 0 the output common mode depends on D, which the
       integrating CMFB cannot follow.
     - The shorted-plate option is dropped. Cs always goes to VCM through the boosted switch
       for D = 0.
     - cmfb bench, whose held input changes segment between conversions.
   * - R3-1 common-mode loop without gain
     - serious
     - A passive switched-capacitor loop leaves 80 mV of a 100 mV output common-mode error, so one
       output reaches 1.02 V at slow with 1.08 V of supply.
     - The plan text did not state the integrator. sc_cmfb integrates on a five-transistor OTA, and
       doc/plan_changes.md now says so.
     - cm_loop row at every corner.
   * - R3-2 injection capacitor against beta
     - minor
     - A 100 mV correction needs at least 74 fF of injection capacitance, so beta falls to about
       0.40 and 66 dB of open-loop gain no longer gives a 0.11% gain error.
     - Beta is restated as about 0.40 with the 150 fF injection capacitors. The gain target is
       67.2 dB. Not verified yet, because the open-loop transfer folds (design note 2).
     - spectrum row (not built yet); a closed-loop gain bench is needed.
   * - R3-3 wake-up tolerance
     - serious
     - The wakeup row accepts residues within 1 mV of their steady state, so a residue after READY
       may sit 1.2 mV input-referred off the best-fit line, more than the nonlinearity row's 0.8 mV.
     - None in this step. The 1 mV is the wakeup row's own definition and is locked. The static
       error of the late residues is held by the wakeup figure's check against the ideal transfer
       (the function row's error).
     - wakeup row and its unit tests.
   * - R3-4 CPU time
     - minor
     - At about 17 s a clock, the benches total about 16,900 CPU seconds, 35 to 52 minutes on 8
       cores against the 30 minutes aimed at.
     - Recorded. The wake-up sequence is simulated only where the sequencer acts. No row's counts
       are reduced.
     - README (CPU time of one clock) and the CI log.
   * - R3-5 ringamp enabled before the DAC
     - minor
     - The DAC connects a delay cell after PHI2D while the ringamp starts at PHI2D, so for about
       1 ns the loop runs with beta near 0.87 against a floating Cs.
     - The ringamps run from the DAC window (dac_logic output RUN).
     - settling and stability rows.

Review of the first cut
-----------------------

The first cut was run at the three corners with its internal nodes saved, and the revised plan was
reviewed by reading against the specification alone. R4-1 to R4-4 come from the waveforms and
R4-5 to R4-8 from the reading. The fixes stand in the plan. Where the circuit does not carry the
fix yet, the row says so and the rows it covers stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 10 8 30 30 22

   * - Name
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R4-1 dead zone fixed across corners
     - serious
     - At fast the output stage sits deep in its dead zone and the summing nodes are 3 to 5 mV off
       when PHI2E falls. At slow the VBP stack does not fit in 1.08 V, the dead zone vanishes and
       both ringamps oscillate with 60 mV at the outputs.
     - Not carried yet. Replica stacks, decoupled lines, a resized first cut and a new core were
       tried (design notes 14 to 16). None holds at slow, where every variant keeps a limit cycle,
       so the first cut stays with its two-diode stacks.
     - settling, ringamp_stability, function and linearity rows at every corner (pending at slow
       and fast); ``make ringamp-quiescent``.
   * - R4-2 comparator kick at the sampling edge
     - serious
     - The next stage's comparators opened their input switches on the edge that samples the
       residue, and the held residue differed from the outputs just before the edge by up to
       1.7 mV at typ and 4.3 mV at fast.
     - The comparators' input switches open on PHI1, after PHI1E, and the threshold step and the
       strobe follow. PHI2D waits for the slowest decision at slow with 1 mV of overdrive.
     - function_typ row (met); ``make readout``.
   * - R4-3 shared bias lines move
     - serious
     - VBN and VBP carry 20 fF and move by 50 mV with the slow limit cycle.
     - Not carried yet. 1.3 pF on every line, with the line currents raised four times for
       start-up, made the first cut settle worse at typ (stage bench 3.18 mV against 2.31 mV), so
       it waits for a ringamp that does not ring at slow (design note 14).
     - ringamp_stability row at every corner (pending at slow).
   * - R4-4 read-out at the sampling edge
     - minor
     - Outputs read at PHI2E's midpoint carry the kick, and the plates read later carry part of it.
     - Benches read the next stage's plates 0.15 ns after PHI2E's midpoint. With the kick gone the
       outputs just before the edge and the held residue agree within 0.091 mV at typ and
       0.035 mV at fast. At slow they differ by 6.9 mV, because the outputs themselves move with
       the ringamps' limit cycle.
     - every whole-stage bench; ``make readout``.
   * - R4-5 replica regulated in a state the ringamps never reach
     - serious
     - A replica held at VCM through a DC path can carry unequal NMOS and PMOS currents, 0.37 to
       2.7 times k I_ref.
     - Not carried yet. A replica ringamp in unity feedback oscillated or relaxed rail to rail in
       every form tried (design note 16), so no regulation loop is built.
     - ``make ringamp-quiescent`` (nine levels, five process corners, eight samples).
   * - R4-6 ringamp targets looser than the budgets
     - serious
     - Settling adds with sign to the gain error, so a ringamp that just meets the 1 mV row leaves
       57.1 dB.
     - The settling bench keeps the 1 mV row and does not print +/-0.8 V residues yet. The pair
       alone is run with 0.8 V steps by ``signoff sim signoff/stage.toml pair_step --at
       step=0.8``, which gives 1.77 mV at typ on the first cut against the 0.2 mV target.
     - settling row; spectrum row (not built yet).
   * - R4-7 pole ratio falls cold
     - serious
     - Stage poles fall as T while the crossover rises, so a margin set at 27 C is lost at -40 C.
     - Measured with ``make ringamp-loop``. The new core of design note 16 reached 57 to 91
       degrees at the three corners in small signal, but its transient still rang at slow.
     - ``make ringamp-loop`` at slow and fast.
   * - R4-8 CI time
     - minor
     - The rows' transients add up to about 800 whole-stage clocks, 27 minutes on 8 cores before
       extraction, DRC, LVS and the flow.
     - Each bench's time is recorded from the CI log in the README.
     - the CI log of each landing.

Review of the changes
---------------------

The changes in doc/plan_changes.md (above all the comparators that sample on PHI1 and the later
PHI2D) were reviewed by reading, against the specification and the plan alone, and gave R5-1 to
R5-7.

.. list-table::
   :header-rows: 1
   :widths: 10 8 30 30 22

   * - Name
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R5-1 capacitor step after the fit
     - serious
     - The fit r = G (vin - D Vref/2) + O correlates with D, so a 2 sigma step of 0.124 % leaves
       0.34 to 0.36 mV after the fit, not the 0.25 mV budgeted, and the nonlinearity budget
       reaches 0.79 to 0.81 mV of the 0.8 mV.
     - The line is budgeted at 0.36 mV and the ringamp's gain-variation line at 0.19 mV, about
       4 dB more open-loop gain at the ends of the swing. Not carried yet, since the ringamp is
       not redesigned.
     - residue_nonlinearity_mismatch row (pending); tests/test_model.py plants a capacitor step
       and a gain error and checks the D Vref/2 (Delta - delta) pattern.
   * - R5-2 comparator load on the outputs
     - minor
     - 164 to 200 fF a comparator puts 1114 fF on each output instead of 1014 fF and leaves
       20.4 ns at slow, so a loop that just met 0.2 mV leaves 0.52 mV and the SNDR budget falls
       to 58.7 dB.
     - None now. A network of half the size needs 37.5 fF units, below the kit's smallest
       cap_cmim of 73.5 fF.
     - settling row at slow; ``make ringamp-loop``.
   * - R5-3 comparator skew
     - minor
     - At 9.7 MHz and -0.5 dBFS the input crosses the thresholds at 44 mV/ns, so the 0.71 ns from
       PHI1E to PHI1 at slow costs 31.5 mV against the 25 mV line, and the comparator total is
       96.5 of the 100 mV redundancy before the tracking lag.
     - Budget with the measured skew. A full-scale 9.7 MHz sine bench for the comparators at slow
       is not built yet.
     - function row; the spectrum row, whose comparators decide on the input at the PHI1E to
       PHI1 delay measured in model/decks/thresholds.sp (0.33 to 0.73 ns).
   * - R5-4 threshold polarity
     - minor
     - Pulling the bottom plates to VSS inverts the input at the gates, so a step on the gate
       that samples INP would trip at -Vref/4.
     - The step is on GP, whose plates sample INN, and plan_changes.md now says so.
     - ``make comparator`` (thresholds +200.7 and -197.6 mV at typ, no DAC error at any corner).
   * - R5-5 auto-zero noise referred to the input
     - minor
     - An error v on C_OS appears at the output as v/beta, 1.25 v at the input, so the 0.14 mV
       line is 0.175 mV and the noise line 0.22 mV.
     - The model multiplies the frozen noise by (Cs + Cf + Cinj)/Cf, 2.38 at typ, before the
       residue gain.
     - spectrum row (pending for the ringamp's scatter).
   * - R5-6 RUN overlapping PHI1
     - minor
     - If PHI2D were a plain delay it would fall 0.43 to 0.56 ns after PHI2, while PHI1 may rise
       0.5 ns after PHI2 falls.
     - PHI2D is the AND of PHI2 and its delayed copy, so it falls with PHI2. No change.
     - ``make crossed`` (clock_gen gaps at every crossed corner).
   * - R5-7 CI time
     - minor
     - 800 whole-stage clocks at 17.2 s take 28.7 minutes on 8 cores before extraction, DRC, LVS
       and the flow.
     - Each bench's time from the CI log is in the README.
     - the CI log of each landing.

Review of the revised ringamp
-----------------------------

The revised ringamp and bias (doc/plan_changes.md, "Ringamp and its bias") were reviewed against
the specification and the plan alone, before the stage was run with them. The reviewer worked the
cases in decks of its own with the kit's models: one ringamp of the plan, its bias stacks fed by
one-unit mirrors from an ideal I_ref, and the flip-around's capacitors. R6-1 to R6-5 are the
faults it could show.

.. list-table::
   :header-rows: 1
   :widths: 10 8 30 30 22

   * - Name
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R6-1 VBP stack at slow
     - serious
     - At ss, -40 C the VBP stack (a load copy on an AP copy) needs 1.069 V at 3.9 uA, so with its
       sink VBP sits at 62 mV and the output stage idles at 0.36 to 0.55 of I_ref/2 over VCM
       +/- 0.4 V, with about 0.17 V left across the AP devices.
     - Open. The stage's rows at slow hold with it (reconstruction error, settling, nonlinearity).
     - ``make ringamp-quiescent``; function, settling and stability rows at slow.
   * - R6-2 open-loop gain
     - serious
     - Three low-gain stages give 63.8 dB at tt and 61.9 dB at ff over VCM +/- 0.4 V against the
       67 dB target, a gain error of 0.12 to 0.15 % in the D Vref/2 pattern.
     - Open. Stacks that copy the loads 1:1 (each load at I_ref, the output stage at I_ref/4) gave
       5 dB more at fast and brought the reconstruction error at fast from 1.58 to 1.20 mV, but
       the lower output current raised the nonlinearity at the swing's lower end at slow to
       0.63 mV and one slow mismatch sample to 0.89 mV, so it was reverted. Longer output devices
       and loads added under 1 dB and slowed the settling.
     - function row at every corner; sndr row; ``make ringamp-transfer``.
   * - R6-3 DZD fold
     - serious
     - With the DZD devices the reviewer's DC sweeps jump by 0.12 to 0.5 V with 6 to 60 uV of
       hysteresis at the three corners, and are monotonic without them.
     - Not changed. The diode loads hold CP and CN at low impedance, so the DZD current (a few uA
       through the 0.15/8 um switches) moves them by millivolts. No row shows a fold.
     - ``make ringamp-transfer`` (slope sign changes over 17 levels); residue_nonlinearity rows.
   * - R6-4 slew set by stage 2
     - minor
     - The 1:4 load mirror limits the output current to 34 to 58 uA, below the head's 16 I_ref,
       so the head bounds nothing and slewing takes about 13 ns at ss.
     - The plan now says that the load mirror sets the slewing current. The settling rows hold.
     - settling row at every corner, with the full-swing figure at +/-0.8 V residues.
   * - R6-5 VB1N at the first auto-zero
     - minor
     - GN and G2N sit at VSS in sleep, so the first auto-zero after wake takes their charge from
       the 0.3 pF VB1N line, which falls from 0.50 V to 0.17 V at ss and needs about 80 ns to
       recover.
     - Not changed. The sequencer gives the first conversions no weight before READY (clock 15).
     - wakeup row at every corner.
   * - R6-6 mirror finger widths
     - minor
     - In this kit the current per um depends on the finger width at ss, -40 C: a 16/0.25 um NMOS
       mirrored from one 1/0.25 um diode carried 142 uA instead of 62 uA, and one 32 um PMOS
       finger 0.7 uA where sixteen 2 um fingers carried 64 uA. The ringamp's mirrors from the
       1 um VB1N diode have 3 and 4 um fingers.
     - Not changed. The stage-1 and stage-2 currents at slow are above their nominal ratios, which
       speeds the internal stages where they are slowest; the stage's rows hold.
     - function, settling and stability rows at slow; ``make ringamp-quiescent``.

The reviewer found sound: stage 1's headroom at slow (V1 at 0.529 V, 0.42 V to spare on the
NMOS), the open-loop output range (0.067 to 1.008 V at slow), the small-signal phase margin (48
to 51 degrees at ss, 41 to 43 at tt and ff, DZD off), the floating gates' leakage (0.3 uV in an
amplification) and their switches' injection (a fixed offset), the pair's sleep current (0.31 uA
at fast) and the power at typ (about 0.63 mW). It did not check the CPU time of the longest run,
the transient at ff, the crossed corners, or the bias core's own start-up.

Review of the revised ringamp, the model and CI
-----------------------------------------------

The landed stage was run from a clean clone at the three corners, and the review added runs of its
own (the linearity levels in alternating order, the transistor stage on a coherent sine, the stage
without its DZD devices, with the drawn pair extracted, and with KLU). The plan was then read once
more against the specification. R7-1 to R7-8 are its findings. Where the fix is not in the circuit
yet, its item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 10 8 30 30 22

   * - Name
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R7-1 gain short of the spectrum row
     - serious
     - The residue gain is 0.28, 0.15 and 0.43 % short of 2 (typ, slow, fast). The transistor
       stage on a coherent sine gives 60.3, 59.7 and 56.3 dB through an ideal 9-bit backend, so
       the SNDR row fails at fast on the circuit alone.
     - Open (pending item ringamp_gain). Output devices and loads at 0.5 um gave 0.20, 0.11 and
       0.29 % but lost the stage bench's operating point at slow; every variant with more
       stage-2 gain or longer output channels settled too slowly at slow (design notes, ringamp
       31 to 37).
     - ``make sine`` (benches/sine.sp, SNDR and SFDR before and after the backend); the linearity
       bench's fitted gain; function and sndr rows.
   * - R7-2 memory between conversions
     - serious
     - A jump across the full scale changes the next residue by 2.1 to 2.7 mV at slow and 0.7 to
       0.9 mV at fast, which a staircase of nearby levels does not show.
     - Open (pending item ringamp_memory). The bench that measures it is built. At slow the
       output settles with a time constant of about 3 ns from a start that depends on the next
       stage's previous charge.
     - ``make memory`` (benches/memory.sp): 0.099, 2.23 and 0.92 mV at typ, slow and fast.
   * - R7-3 auto-zero noise referred too low
     - serious
     - The noise frozen on the ringamp input, referred through the loop as built, is about
       0.5 mV rms at the input against a 0.2 mV line.
     - Open (pending item autozero_noise). .noise by decade shows that the input carries the
       stage-1 loop's own noise over its bandwidth rather than the kT/C of C_OS, so a larger
       C_OS gave only 5 to 7 % less; longer auto-zero switches gave 10 % less (ringamp note 36).
     - the model's noise parameters; the sndr row.
   * - R7-4 model fitted instead of built
     - serious
     - Fitting Cs/Cf with a quadratic error per side returns unequal ratios for equal capacitors
       and draws 1 to 2.4 mV rms of what it cannot follow as noise at slow.
     - Open with the model rows (pending rows sndr and model_agreement).
     - model_agreement row; ``make sine`` records for a comparison conversion by conversion.
   * - R7-5 CI time
     - serious
     - 380 minutes of one thread in the clean-clone run; on 2 cores CI would pass its 120-minute
       stop.
     - Partly. KLU for the stage's configuration, a 1 ns step in the threshold search, 100 ps in
       the sampling deck and 10 ns through the power-down bench's sleep save about 25 of about
       284 thread-minutes summed over the runs (benches notes 20 to 23). The rest needs fewer
       whole-stage clocks, above all a model without the whole-stage fit deck.
     - the CI log; the README's table of run times.
   * - R7-6 nonlinearity budget after the fit
     - minor
     - A 2 sigma capacitor step leaves 0.35 mV after the fit, and memory had no budget line.
     - The plan's budget has the lines; the memory line is not met yet (R7-2).
     - residue_nonlinearity_mismatch row.
   * - R7-7 offset of the drawn pair
     - serious
     - With the extracted pair the residue carried 24 mV (typ) and 20 mV (slow) of differential
       offset, from coupling that differed between the two sides' floating gates.
     - Each floating trunk and track is shielded on VSS, the twin nets get equal spans and
       crossings, and the capacitor row is mirrored. The worst P/N coupling difference fell from
       2.69 to 1.07 fF, and the stage's input-referred offset from 12.2 to 0.09 mV (typ) and
       from 10.1 to 0.03 mV (slow). The stage benches stay on the schematic pair, because with
       the extracted pair's 36 to 55 fF of wiring the reconstruction error at fast is 2.31 mV
       (layout notes 9 to 11, pending item stage_extracted_pair).
     - scripts/pair_coupling.py on the extracted netlist; the linearity bench's offset_mv;
       ``signoff run signoff/ringamp_pair.toml``.
   * - R7-8 DZD as a uniform boost
     - minor
     - Without the DZD devices the gain error rises by about a third everywhere, while the
       nonlinearity hardly moves: the devices boost the gain rather than hold it up at the rails.
     - Open. DZD devices returned to VCM flattened the open-loop sweep but made the closed-loop
       residue at typ worse (ringamp note 34).
     - ``make ringamp-transfer``, which now also runs a copy of the circuits without the DZD
       devices.

Review of the common-mode feedback change
-----------------------------------------

The turned injection phases of the CMFB (doc/plan_changes.md, "Common-mode feedback") were
reviewed against the specification and the changed plan alone, after the circuit had been run on
the cmfb and wake-up benches. The reviewer worked the cases in decks of its own: the OTA at
transistor level with the kit's capacitors, and a loop with 300 ohm switches and a behavioural
stage common mode, so its figures are estimates. R8-1 to R8-5 are the faults it could show. None
is fixed. The change itself was reverted after the clean-clone run of the stage's configuration,
in which the first conversion of the linearity bench at slow came 2.4 to 7.2 mV off, the start-up
case of R8-1 (design notes, CMFB note 10). The rows stand for the next version of the CMFB.

.. list-table::
   :header-rows: 1
   :widths: 10 8 30 30 22

   * - Name
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R8-1 preset level
     - serious
     - CM_PRESET holds CORRECT at VCM, 0.16 V below the level of no correction, and turns the OTA's
       tail off, so at the release the tail node pulls the inverting input down (0.542 to 0.419 V
       at ss) and CORRECT runs towards the top rail. In the reviewer's loop the output common mode
       is 0.2 V off at clock 8 with +50 mV of input common mode, and with -50 mV still 3 to 8 mV
       off at READY (clock 15). The wake-up bench (+50 mV) meets its row in 10, 12 and 10 clocks,
       since its figure is differential.
     - Proposed: run the OTA as a follower during the preset with the tail enabled from BIAS_EN,
       or preset CORRECT to VCM + 0.16 V.
     - not built: the wake-up bench at -50 mV of input common mode, printing the output common
       mode of every residue.
   * - R8-2 OTA range and gain
     - serious
     - -50 mV of input common mode needs CORRECT up to VCM + 0.38 V (0.92 V at ss, 1.04 V at ff),
       where the five-transistor OTA has a gain of 4 to 6, so the reviewer's loop leaves about
       20 mV of output common mode there and decays by only 0.5 a clock. The cmfb bench steps the
       input common mode to +50 mV and back to nominal, so it does not reach this case (nor did
       the earlier CMFB, whose OTA had to go below VCM - 0.27 V for it).
     - Proposed: a two-stage OTA (5T and a PMOS common source) biased from I_ref with a gain of
       about 150 over 0.45 V to VDD - 0.25 V.
     - not built: the cmfb bench with -50 mV steps; an OTA range sweep.
   * - R8-3 OTA power
     - minor
     - The 4/4 um triode tail draws 65, 77 and 88 uA (ss, tt, ff), 93 uW at typ, most of the
       0.12 mW line it shares with the clock generator, DAC logic and switch drives.
     - Proposed: bias it at 8 to 10 uA from I_ref and check that CORRECT settles within phi1.
     - supply_power row.
   * - R8-4 kT/C line
     - minor
     - With 180 fF of injection capacitance, about 51 fF of summing-node parasitic and 85 C, the
       sampling noise is 0.126 mV rather than the 0.10 mV line, so the noise line becomes 0.212 mV
       and the SNDR total 59.2 dB.
     - Proposed: the model's noise parameters carry the measured capacitances.
     - sndr row at fast.
   * - R8-5 plan text
     - minor
     - The budget still gives 150 fF of injection a side and beta 0.40, and the CMFB's ports lack
       VREFP.
     - Moot after the revert; a new version must state its capacitances and ports.
     - reading.

The reviewer found sound: the level of no correction (VCM + 0.162 V), that the far plates' step
after PHI1E does not reach the sampled charge, the loop's stability (first order with a clock of
delay), that nothing slews while the next stage samples, beta of about 0.39 against the 68 dB
gain budget, the sleep current in preset (5 pA at ss, 21 nA at ff), and the CPU time. It did not
check the switches' sizing at ss, the OTA's random offset, the differential error that a common-mode
error causes, the ringamps' headroom with the shifted common mode, or wiring parasitics. It
computed the charge drawn from VREFP each clock (8.6 to 68.6 fC at ss) without showing a failure.

Findings in use
---------------

.. list-table::
   :header-rows: 1
   :widths: 10 8 30 30 22

   * - Name
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R9-1 power-up state
     - minor
     - Powered up with SLEEP low and RST_N high, the sequencer's count can start past its AMP_EN
       value, so READY rises with the ringamps stopped.
     - The datasheet requires RST_N low, or SLEEP high, until the supply is up and CLK runs.
     - reading.
   * - R9-2 full-scale jumps
     - serious
     - With a real next stage, a +0.8 V residue after -0.8 V ended 16.5 mV short at slow and
       91 mV at ss, 1.08 V, 85 C.
     - Comparator units of 3 um and I_ref doubled.
     - settling, linearity and stage benches; signoff/slow_hot.toml.
   * - R9-3 memory at slow
     - serious
     - At slow, levels converted right after the opposite full scale left the line by 1.58 mV: the
       auto-zero and gate-node switches did not settle their nodes within phi1.
     - Auto-zero switches of 2 um, gate-node switches of 2 and 4 um.
     - linearity_order bench, row residue_nonlinearity_order.
