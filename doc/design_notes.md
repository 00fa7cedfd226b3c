# Design notes

Each failure met while designing the stage, with its cause and the fix or the reason it is still
open. Figures name the run that made them, and come from schematic simulations unless they are
marked extracted or model. "Scratch deck" means a closed-loop flip-around deck kept outside the
project, with the real ringamp and bias generator, kit switches and the next-stage load.

## Ringamp and bias generator

1. DZD devices of 0.15/20 um conducted at mid-rail and latched the open-loop transfer. In this kit
   a longer channel has a lower threshold (NMOS 0.50 V at 0.13 um, 0.20 V at 10 um). The DZD
   devices are now 0.15/0.13 um, whose higher threshold keeps them weak at mid-rail.
2. With 1 um series switches, the short DZD devices held the output at a rail. In the whole-stage
   debug run at typical the N-side output stuck at 0.35 V while its summing node sat 60 mV below
   VREFN. The positive DZD loop sourced more current than stage 2 could override. The series
   switches are now 0.15/8 um, which caps the DZD current at a few uA. The open-loop DC transfer
   still folded (41 mV of input hysteresis in the first open-loop bench at typical), so the
   gain is taken in closed loop by benches/ringamp_transfer.sp.
3. Cf lands on the output at PHI2, before the ringamp runs. A free output was pushed 0.25 V from
   VCM there, which started the DZD latch. The output is now held at VCM until EN.
4. The ringamp was enabled at PHI2D while the DAC connected a delay cell later, so for about 1 ns
   the loop ran with beta near 0.87 against a floating Cs. The ringamps now run from the DAC
   window (RUN output of dac_logic).
5. A 1 um stage-1 input pair put a pole near 50 MHz and the loop oscillated. The pair is 0.35 um.
6. Wider or shorter output devices (2/0.5 um, 3/0.25 um) rang at typical with a period of about
   5 ns, because the path through stages 1 and 2 takes about 1.3 ns. The output devices are
   1.4/0.35 and 0.5/0.35 um.
7. A second-stage bias enhancement (an always-on pair between two stage-1 outputs) dropped 0.3 V
   instead of the intended 0.1 V, which kept the stage-2 PMOS on and the output could not rise.
   The scratch deck did not show it, because its error was taken against the end of a long phase
   rather than the ideal residue. The pair was removed, and the scratch deck now also prints the
   final value against the ideal.
8. Open: the reconstruction error at typical is 2.3 mV against 1.6 mV (stage bench, typical,
   schematic). The summing nodes settle 0.3 to 2 mV below VREFN, with the sign of an overshoot
   that stopped inside the dead zone rather than of a finite gain. The input-referred dead zone,
   about VDZ/(A1 A2), is of the order of a millivolt, and the creep that would close it is too slow
   within the 22 ns window. Smaller dead zones (wider AP-CMOS devices) rang. A second error of about
   1% of the residue appears when the next stage samples on PHI2E (the held value moves 2 to 4 mV
   in the first 0.3 ns), which points at the next stage's comparator inputs; it is not traced yet.
9. Open: slow has a limit cycle (70 mV of ripple in the scratch deck). The two-diode VBN and VBP
   stacks do not fit in 1.08 V at -40 C (VBP falls to 28 mV), so the AP-CMOS pair conducts too
   much and the dead zone collapses. Shifting VBN down and VBP up by up to 0.3 V and 0.45 V in the
   scratch deck reduced but did not remove the limit cycle.
10. Open: fast has 0.7 mV of ripple and 13 mV of error at 21 ns on the +0.4 V step in the scratch
    deck, with or without the DZD branches.
11. Open: the bias generator's power-down leakage is 0.88 uA at fast against its 0.3 uA share of
    the sleep budget. Its mirror devices keep their drain voltage in power-down.

## Ringamp across corners and with layout wiring

The items below come from the second round, which tried to make the ringamp hold at every corner
and with the wiring of a drawn pair. Two scratch decks were used besides the project's benches.
The closed-loop deck holds one side of the flip-around (kit switches, Cs, Cf, C_OS, CMFB injection
capacitor, the next stage's 400 fF behind its switch, 600 fF of comparator input and 35 fF of wire)
and drives its phases from ideal sources. It prints, for 12 held residues, the summing node at the
end of phi2 and the output's peak-to-peak swing over the last 10 ns. The loop-gain deck holds one
ringamp with the same capacitors, closes the loop for DC through a very large inductor and injects
a test voltage at the output for the return ratio. Both are kept outside the project, and their
ideal sources stand in only for the bench's phases and loop break.

12. The drawn pair fails its own row. Two independent layouts of the first-cut ringamp, both DRC
    clean and LVS matched, put 16 to 31 fF of wire on each of V1, CP and CN. The pair_step bench
    (typ) went from 0.29 mV on the schematic to 31 mV and 112 mV extracted. Adding the same
    capacitance to the schematic reproduced it: 5 fF on V1, CP and CN gave 1.6 mV and 10 fF gave
    11 mV, and 20 fF on V1 alone gave 10 mV. The first-cut stages carry 2 to 9 uA at their quiescent
    point, so their nodes cannot take any real wiring. The ringamp has to be designed for about
    25 fF on each internal node, and the stage benches therefore still simulate the schematic pair.
13. The DZD devices invert the loop at the quiescent point. The loop-gain deck at typ shows the
    return ratio at 1 kHz at -174 degrees with the first-cut DZD branches (8 um switches) and at
    -27 degrees without them, so the DZD positive feedback exceeds one there and the open-loop
    transfer folds, as the 41 mV hysteresis of the old open-loop bench showed. Longer switches
    (20, 40 and 80 um) reduce it only at fast. Removing the DZD devices or using 40 um switches
    gave 2.69 mV and 2.43 mV on the stage bench at typ, against 2.31 mV with them, so the first
    cut keeps its DZD branches until the ringamp is redesigned.
14. Attempt 1 at the corners, the bias. VBN and VBP were taken from replica stacks (an AP device
    on an output device, both at the ringamp's lengths, fed from the core) with 1.3 pF of
    decoupling on every line. The output stage still idled at 2 to 17 nA instead of the 0.5 uA the
    stacks aimed at, because the AP devices of the ringamp carry a stage-2 current that the stacks
    do not copy. pair_step gave 2.9 mV at typ (0.29 mV before), 38.6 mV at slow and 12.4 mV at fast.
    The decoupling alone, with the first-cut stacks scaled up four times so that start-up stays
    within 130 to 160 ns, gave 2.75 mV on pair_step and 3.18 mV on the stage bench at typ (2.31 mV
    without it). The first cut settles at typ partly because its 20 fF bias lines move with the
    ringing, so neither change was kept. Over any VBN and VBP, from a dead zone of zero to the AP
    devices nearly off, the closed-loop deck at slow kept a limit cycle of 130 to 190 mV.
15. Attempt 2 at the corners, the first-cut core resized. Stage 2 and 3 two to three times wider
    rang at typ with 210 to 240 mV. Stage 1 and 2 current-starved by heads that limit at their
    quiescent point (8 and 4 times the core current) rang at every corner, because a stage whose
    head and tail are both current sources has no conductance at its output and so a very low
    pole. A stage-1 load of rsil (10 kohm to VCM) and a current-limited stage 2 gave 50 to 60 mV of
    static error, since a starved stage has no small-signal gain at balance.
16. Attempt 3 at the corners, a new core sized for 25 fF on V1, CP, CN and IN. Stage 1 got a
    shorted-inverter load (0.5 and 0.25 um at 0.35 um) that sets its gain near 7 and moves its
    pole above 300 MHz. Stage 2 got eight times the width at 0.13 um, the AP devices 2.4 and 4.8 um.
    The DZD branches were left out. With VBN and VBP from ideal sources the closed-loop deck gave at
    typ (VBN 1.0 V, VBP 0.15 V) 0.6 mV of spread on the summing node over 12 residues and 0.4 mV
    of output activity at the end, and the loop-gain deck 50 MHz of crossover with 65 degrees of
    margin. At fast the best point needed wider AP devices (4.8 and 9.6 um, 0.5 mV and 1.2 mV). At
    slow every point of a 60-case grid (stage-1 width 1 to 3 times, stage-2 width 4 to 32 times at
    0.13, 0.25 and 0.35 um, loads from 0.15 to 3 um, output stage halved, VBN and VBP over their
    range) kept a limit cycle of 21 to 350 mV. The waveforms show its cause: at ss, 1.08 V, -40 C
    the output slews at about 55 mV/ns while V1 needs 2 to 3 ns to turn round, because the PMOS
    input carries 1.6 uA per um at mid-rail, so each overshoot of about 0.1 V ends outside the
    dead zone. A bias built from a stage-1 replica in auto-zero and a stage-2 replica feeding the
    stacks gave a crossover of 13 to 36 MHz with 57 to 91 degrees of margin at the three corners,
    but the transient still rang at typ (13 mV) and slow (190 mV). A replica ringamp in unity
    feedback, as the plan's regulation loop needs, oscillated with 50 to 120 mV on a 3 pF output
    capacitor and relaxed from rail to rail with 1.35 pF on its stage-1 output.
17. At the crossed corners the pair alone (pair_step, schematic) meets 1 mV only at fs, 1.32 V,
    85 C (0.28 mV). It gives 1.5 mV at ff, 1.32 V, -40 C, 3.2 mV at sf, 1.32 V, 85 C, and 20 to
    41 mV at every crossed corner at 1.08 V, and at ss, 1.32 V, 85 C it loses its operating point.
    The start-up of the bias holds everywhere (51 to 76 ns).
18. Open: the rows that need the ringamp at slow and fast (function, settling, ringamp_stability,
    cm_loop and wakeup at slow, settling at fast, residue_nonlinearity and its mismatch row, and the
    drawn pair's pair_settling) stay pending with the first-cut figures. The three attempts above
    show that the ringamp needs a new core rather than another bias: internal stages fast enough
    at slow with 25 fF of wiring, which the inverter stages at mid-rail do not give within the
    power row, and a replica loop that settles. The first cut is kept because it is the only one
    that meets the typical rows it met before.
19. The comparator change below moved PHI2D 0.43 to 0.56 ns later, and the first cut's figures
    at typ moved with it: settling 1.07 mV, cm_loop 10.5 mV. They also move with any small
    change, because the ringamp stops at a different place in its dead zone. Five candidates were
    run through the stage, settling, cmfb and wakeup benches at typ. In the one kept, the VBP
    stack's upper diode went from 8 to 12 um (VBP 21 mV higher at typ, 5 mV at slow and 28 mV at
    fast, a wider dead zone on the P side) and the CMFB amplifier from 2 um to 3 um channels (see
    the CMFB note below). It met every typical row met before (function 1.57 mV, settling
    0.17 mV, cm_loop 9.5 mV, wakeup 11 clocks). With 10 or 14 um of VBP diode, or 4 um CMFB
    channels, the wake-up bench found the late residues up to 2.2 mV off the ideal transfer
    (input-referred) and failed. Six more candidates followed: CMFB loads of 16/4, 18/4.5, 20/5
    and 24/6 um, 3.5 um channels throughout, and the VBP diode at 11 um. Where measured they held
    cm_loop at fast at 2.6 to 8.4 mV, but two failed the wake-up check, three lost the operating
    point of a whole-stage deck at typ, and two missed the typical reconstruction error (1.71 and
    1.88 mV). The margins are thin, and the choice says more about the first cut's spread than
    about the design.
20. The loop-gain bench (make ringamp-loop) confirms note 13 on the first cut with its 8 um VBP
    diode. The return ratio is non-inverting at low frequency at typ and slow (48 and 50 dB at
    -180 degrees), so the bench fails there, and at fast it crosses at 0.76 MHz with 91 degrees.
    The closed-loop transfer bench (make ringamp-transfer) at typ finds 16 sign changes of the
    slope over the 17 levels and 10.7 mV of deviation from a line (12 and 9.9 mV with the 12 um
    diode, in a run of this revision's bench). The quiescent bench, with the
    12 um VBP diode, finds the output stage idling at 7 to 17 nA at typ. These are the first
    cut's figures, kept as the reference for a new core.

## Revised ringamp

The notes above led to a fourth attempt, in which every current of the ringamp comes from the bias
generator's reference I_ref (about 5 uA at typ) instead of from thresholds at mid-rail. Stage 1 is
a bias-enhanced inverter after "A 4.6K to 400K Functional PVT-Robust Ringamp-Based 250MS/s 12b
Pipelined ADC with Pole-Aware Bias Calibration": its PMOS takes IN, its NMOS gate GN is coupled
from IN by 150 fF and charged to VB1N in auto-zero, so both carry 16 I_ref at every corner.
Stage 2 has the same form at 6 I_ref, with the AP devices between CP and CN and diode loads on
both, which keep its gain low and its poles fast. The output stage mirrors the loads at a quarter
of their width. doc/plan_changes.md gives the circuit, and doc/design_review.rst its review
(R6-1 to R6-5). Schematic figures below carry 25 fF of estimated wiring on V1, CP, CN, GN and
G2N.

21. The pair bench (pair_step, schematic) on the way to the kept circuit. Stage 1 at 4 I_ref
    limit-cycled at slow with a 16 ns period, because V1 at about 10 uA needed 5 ns to turn round.
    At 16 I_ref with CP and CN unloaded it still limit-cycled (45 mV at the output), since stage 2
    switched like a relay and never gave a linear approach, and VBN and VBP bounced by 0.25 V
    without decoupling. Diode loads on CP and CN settled it at slow and typ, but drew about
    300 uA per ringamp in auto-zero, where CP and CN sat at the rails. Switching the head and tail
    gates locally to turn the output off kicked the VB1P line, so the head starved for 20 ns and
    slow gave 112.9 mV. Series EN switches in the head and tail paths fixed it: 0.08, 0.12 and
    0.14 mV at slow, typ and fast for 0.4 V steps, 0.53, 0.22 and 0.28 mV for 0.8 V steps.
22. Two other directions were tried on the same bench. Source degeneration of the output devices
    with 4 kohm of rsil, a stage-1 gain of 4 and 2:1 diode mirrors met 0.4 V steps (0.52, 0.39
    and 0.11 mV) but gave 9.1 mV at slow for 0.8 V steps, because the resistors hold the slew to
    about 20 mV/ns. A resistive dead zone between diode loads, after "A 100 MS/s, 10.5 bit,
    2.46 mW Comparator-less Pipeline ADC Using Self-Biased Ring Amplifiers", met 0.4 V steps
    (0.32, 0.14 and 0.14 mV) with 49 to 51 dB of open-loop gain and 1.43 mV at slow for 0.8 V
    steps; with its DZD devices returned to the rails the loop was positive at DC at every corner.
23. With the bench clock low at t = 0 the stage sits between phases, where GN, G2N, IN and V1 have
    no DC path, and the operating point failed (every node NaN) at typ in the linearity, cmfb and
    model decks and in the extracted pair at typ, at slow after a layout change. The benches now
    start with the clock high, in phi1, where the coupled gates are tied to VB1N. The wake-up deck
    at typ also stopped at 1.55 us with "timestep too small" at the references with rshunt at
    1e12, and runs with 1e10. 100 pS to ground moves a floating gate by under 10 uV in an
    amplification.
    Both are fixes at the benches' depth for one fault of the circuit: between the phases GN, G2N,
    IN and V1 have no DC path. The clock-start source is repeated in twelve decks, and one slow
    mismatch sample still finds no operating point. Open: the fix belongs in the ringamp, a state
    between the phases in which those nodes are driven without disturbing the charge that
    auto-zero stores, after which the start source and the lower rshunt can go.
24. The reconstruction error at typ and fast is a gain error: residues come out 0.3 % (typ) and
    0.5 % (fast) smaller than ideal, about 55 dB of loop gain at fast, where the review's decks
    (R6-2) found 62 to 64 dB open-loop. The three stages are of low gain by design, since the
    linear approach at slow needs it.
25. The residue nonlinearity on the eight slow mismatch samples moved by up to 0.4 mV between two
    runs of the same circuit that differed only in rshunt and the clock's first edge (0.12 to
    0.75 mV, then 0.18 to 0.51 mV), so part of it still depends on where the loop stops.

26. The stability figure at fast (0.112 mV) was no ringing: both outputs drifted together from the
    leakage of the 0.5 um sleep pulls onto IN, GN and G2N, which float behind their capacitors
    while the ringamp runs. Minimum-width pulls (0.15/0.13 um) brought it to 0.008 mV in a run at
    fast; 1 um channels leaked ten times more in this kit's model.
27. The stability figure at slow (0.113 mV) was the bench's: its input changed on the clock edge
    that ends the held phi2, and at slow PHI2E falls 0.25 ns after that edge, so the window's end
    caught the input step feeding through the open sampling switches (0.25 mV on CS). The
    settling, stability and pair benches now change their inputs 2 ns into phi1.
28. Stacks that copy the loads 1:1 (each load at I_ref, the output stage idling at I_ref/4) raise
    stage 2's gain against its loads from 1.7 to 2.4 to 2.7 while the output stage's gm falls by
    the same factor, so the crossover stays. The open-loop gain at fast rose from 62 to 67 dB in
    the pair deck, and the reconstruction error at fast fell from 1.58 to 1.20 mV (0.29 mV at typ).
    But the residue nonlinearity at slow rose from 0.33 to 0.63 mV, almost all of it at the most
    negative residue, where VOUTP sits 0.14 V above VSS, and one slow mismatch sample reached
    0.89 mV. The change was reverted.
29. Open: at slow the wake-up bench (input common mode 50 mV high) finds the late residues about 1 %
    small, 2.2 mV input-referred. The cause is the CMFB amplifier, not the ringamps. With the input
    common mode high, CORRECT settles at 0.86 V, and at each phi2 the injection capacitors (about
    300 fF at VCM) pull it to about 0.56 V. The amplifier's 0.5 um triode tail (about 5 uA) slews
    it back for the whole of phi2, so both outputs ramp down together at about 4 mV/ns while the
    next stage samples. A wider tail slews faster but lowers the amplifier's gain: 2, 4 and 8 um
    woke the stage at slow in 11 clocks, but cm_loop rose to 11.9 mV at fast (2 um) and 11.4 and
    14.1 mV at slow (4 and 8 um), against 10 mV. More gain and more slew together (longer input and
    load devices with the wider tail, or a reservoir capacitor on CORRECT) were not tried.
30. At the crossed corners that the specification's ranges allow (sf and fs at 1.08 V, -40 C and
    1.32 V, 85 C, ss hot and ff cold at both supply ends, with res and cap against the
    transistors), the pair alone (pair_step, schematic with the estimated wiring) gives 0.002 to
    0.033 mV, where the first cut gave 20 to 41 mV at 1.08 V and lost its operating point at ss
    hot. The bias starts in 98 to 132 ns at every crossed corner. With the 1:1 stacks of note 28
    the bench's operating point did not converge at sf, 1.32 V, 85 C; with the kept circuit it
    did.

31. To see where the gain goes, one ringamp was swept open loop in a scratch deck with its coupled
    gates driven as in amplification (GN and G2N at VB1N plus 0.7 of the move of IN and V1 from the
    auto-zero point), schematic with the estimated wiring. The previous circuit gave 63.3 dB at its
    worst point over VCM +/- 0.4 V at typ (61.7 dB at -0.45 V), close to the 62 to 64 dB of the
    review. At typ, channels of 0.5 um in stage 1 and stage 2 added under 0.5 dB, while 0.5 um in
    the output devices and the loads they mirror added about 2 dB, so the output resistance of
    stage 3 sets the gain. The candidate of note 37 has its output devices, the stage-2 loads and
    the stacks' load copies (XBNLO, XBPHI) at 0.5 um, with the widths and ratios unchanged. A first
    try lengthened the stage-1 PMOS alone, which broke its 3/8 mirror into stage 2 (75 uA in XI2P
    against 41 uA in XI2N at typ). The sweep then showed 69 dB, but only from an unbalanced stage
    2, and the mirrors now keep equal lengths.
32. More stage-2 gain settled too slowly at slow, in pair_step with 0.8 V residues (`--at
    step=0.8`, schematic). These trials had stages 1 and 2 at 0.5 um and the DZD devices of note
    34. Loads and output devices at half width (stage 2 at about 1:1, as in note 28) gave 68.5 dB
    at fast in the sweep without DZD, but 1.8 mV at slow. Loads alone at half width gave 2.5 mV at
    slow and 0.13 mV at fast. Doubling the stage-2 current (12 I_ref, each AP device at 7 I_ref)
    gave 1.5 mV at slow and 2.1 mV at typ. With the committed DZD devices, stages 1 and 2 at 0.5 um
    on the 0.5 um output stage gave 0.57 mV at slow and 1.01 mV at typ, where the long
    amplification ended 1 mV below the normal one. Runs K2_, L_, M_ and F0_pair08_slow and _typ.
    None was kept.
33. The output stage at 0.7 um and 1 um (loads and stack copies with it) raised the residue at typ
    from 0.79796 V (0.5 um) to 0.79850 and 0.79901 V of the ideal 0.8 V, but at slow the output
    rang past its final value at the read (0.545 and 1.72 mV in pair_step with 0.8 V residues,
    against 0.251 mV at 0.5 um). Runs H7_ and H1_pair08_typ and _slow. The 0.5 um stage became the
    candidate of note 37.
34. DZD devices that return to VCM through their EN switches instead of to the rails (long
    channels, 0.7/5 um NMOS and 4/3 um PMOS) stay off until the output is about 0.3 V from VCM. In
    the open-loop sweep they held the gain up at both ends (65.5 to 70 dB at typ, 64.7 to 69.6 dB
    at fast, monotonic at typ, slow, fast, sf and fs) instead of boosting the middle as the
    committed devices do (65 dB at the ends, 75 dB at VCM). In closed loop the opposite showed,
    with the leakage pairs of note 35 in place: pair_step with 0.8 V residues gave 0.79715 V at typ
    against 0.79796 V with the committed devices, and 0.34 mV at slow against 0.251 mV. We take it
    that their large-signal offset adds to the gain error at the ends, which the small-signal sweep
    does not show. Runs C1_ and A_pair08_typ and _slow. Not kept.
35. Back-to-back PMOS diodes from IN to V1 and from GN and G2N to VB1N, as leakage paths for the
    operating point between the phases, left no room for the layout script's Metal3 trunks. Their
    conductance near zero bias is also no larger than that of the off auto-zero switches, which
    already join the same nodes, so they could not have made the operating point better
    conditioned. Not kept. Note 23 stays open.
36. Frozen auto-zero noise, from a scratch copy of model/decks/noise.sp at typ (.noise from 1 kHz
    to 100 GHz on AMP_IN_P, schematic). The previous circuit gives 187 uV rms. By decade from 1 kHz
    the parts are 48, 49, 61, 103, 88, 61, 49 and 47 uV, so flicker below 1 MHz is about 92 uV, the
    amplifier's thermal noise between 1 MHz and 1 GHz about 150 uV, and the part above 1 GHz about
    68 uV. A larger C_OS hardly helps (0.94 and 1.35 pF gave 5 and 7 % less than 0.5 pF), because
    the input's noise is not the kT/C of C_OS but the stage-1 loop's own noise over its bandwidth.
    Auto-zero switches of 0.15/2 um instead of 0.5/0.5 um narrowed that bandwidth and gave 168 uV
    (about 109 uV without the flicker fit), and 200 fF more on V1 gave 190 uV. The longer switches
    were not kept, since their drive at VDD/2 at slow was not checked against the auto-zero time.
    The figure of the candidate of note 37 is the same.
37. The best candidate had the output devices, the stage-2 loads and the stacks' load copies at
    0.5 um (notes 31 to 33), everything else as before. It is not kept, because the stage bench
    finds no operating point with it at slow, as the last paragraph says. Schematic figures with the
    estimated wiring, `--samples 0`, run folders under build/signoff/:

    | figure (bench, run folder) | typ | slow | fast | before |
    |---|---|---|---|---|
    | residue gain short of 2, slope of the linearity bench (final_linearity) | 0.203 % | 0.111 % | 0.294 % | 0.28, 0.15, 0.43 % |
    | residue nonlinearity, inl_mv (final_linearity) | 0.287 mV | 0.214 mV | 0.147 mV | 0.34, 0.33, 0.17 mV |
    | reconstruction error, error_mv (stage bench, final_stage) | 0.70 mV | no operating point | 1.11 mV | 0.96, 0.34, 1.59 mV |
    | settling after a 0.4 V step, error_mv (settling bench, final_settling) | 0.027 mV | 0.057 mV | 0.039 mV | 0.034, 0.035, 0.049 mV |
    | residues of +/-0.8 V, full_swing_mv (settling bench, final_settling) | 0.19 mV | 0.186 mV | 0.236 mV | 0.15, 0.58, 0.13 mV |
    | pair alone, 0.8 V residues (pair_step, A_pair08_typ and A_pair08_slow) | 0.041 mV | 0.251 mV | | |
    | common-mode error, cm_error_mv (cmfb bench, final_cmfb) | | 4.96 mV | | 5.07 mV |
    | drawn pair alone, 0.4 V steps, extracted (pair_step in `signoff run signoff/ringamp_pair.toml`, SIGNOFF PASS) | 0.388 mV | 0.139 mV | 0.134 mV | 0.196, 0.282, 0.049 mV |
    | frozen auto-zero noise per side, .noise from 1 kHz (scratch copy of the noise deck) | 187 uV, about 132 uV without flicker | | | 187 uV |
    | worst open-loop gain over VCM +/- 0.4 V, with and without DZD (scratch sweep of note 31) | 65.2 and 64.8 dB | 70.5 and 69.4 dB | 64.3 and 63.1 dB | 63.3 and 63.0 dB at typ |

    The gain error fell by a quarter to a third at every corner, so the 0.1 % aimed at would
    still be missed, narrowly at slow. But the stage bench at slow stopped at its operating
    point with this circuit (source stepping failed, then "timestep too small" at VREFP, runs
    final_stage and final_stage_slow2), while the same bench with the previous lengths
    converged by source stepping (base_stage_slow), so the function row would lose its value at
    slow. The circuit was returned to the previous lengths. An op-only copy of the deck had
    failed with both, so only the full bench shows the difference. The stability bench gave
    0.037, 0.040 and 0.059 mV at typ, slow and fast with the candidate (final_stability). The
    quiescent and transfer benches were not run on it, and its noise is unchanged, far from the
    80 uV aimed at.
38. With the driven next stage of benches note 24, a full-scale residue after the opposite full
    scale started phi2 with both outputs pulled toward VSS by the next stage's comparator plates
    and its Cs and Cf plates, then slewed at about 33 mV/ns a side at slow and 25 mV/ns at ss,
    1.08 V, 85 C. The output current is a quarter of the stage-2 load current, so it scales with
    I_ref, which was about 5 uA at typ, 3.9 uA at slow and 4.1 uA at ss hot (op of the bias
    generator alone). A scratch copy of the settling deck with only the full-scale jumps
    (+0.8 V after -0.8 V and the reverse, each against a ten times longer phi2; schematic pair,
    driven next stage, run folders build/scratch/fs_*) gave, in mV:

    | circuit | slow | ss, 1.08 V, 85 C |
    |---|---|---|
    | as it was | 14.5, 16.1 | 90.9, 94.0 |
    | I_ref doubled (XR1 425 um) | 2.3, 1.2 | 13.3, 13.1 |
    | I_ref tripled (XR1 283 um) | 1.85, 0.26 | 4.5, 3.75 |
    | comparator units of 3 um (comparator note 13) | 1.27, 0.40 | 10.2, 9.86 |
    | both, I_ref doubled | 1.19, 0.29 | 0.75, 0.24 |

    Tripling I_ref raised the slew at ss hot only from about 25 to 37 mV/ns a side. The stage now
    has both changes. With I_ref doubled and the previous comparators the supply power at typ was
    1.067 mW (power bench, build/scratch/k2_rows_typ), and the bias starts in 106 ns at slow.
39. Changes to the drawn ringamp on top of the doubled I_ref, with the previous comparators, on
    the same scratch deck (schematic, run folders fs_*, errors in mV, +0.8 V after -0.8 V and the
    reverse; slew is the steepest 2 ns slope from 5 ns into phi2, a side, at ss hot):

    | change | ss, 1.08 V, 85 C | slow | slew at ss hot |
    |---|---|---|---|
    | none | 13.3, 13.1 | 2.3, 1.2 | |
    | output devices at twice the width (mirror 1:2) | 0.80, 0.49 | 0.92, 0.13 | 54, 50 mV/ns |
    | loads at half the width (mirror 1:2) | 1.50, 1.06 | 1.24, 0.34 | 48, 43 mV/ns |
    | head and tail at twice the width | 5.26, 4.59 | 1.61, 0.38 | 39, 31 mV/ns |
    | AP devices and their stack copies at twice the width | 5.16, 4.63 | | 39, 33 mV/ns |
    | mirror 1:2 with head and tail at twice the width | 0.47, 0.14 | 1.03, 0.22 | 69, 59 mV/ns |
    | mirror 1:2 with the AP devices at twice the width | 0.61, 0.31 | 0.95, 0.18 | 61, 56 mV/ns |

    The output mirror, not the head and tail, bounds the slew, and near the rails the head, its
    EN switch and the output device share about 150 mV at ss hot. None of these showed a limit
    cycle in the long phases, and the mirror 1:2 with the wider head and tail gave 0.040 and
    0.060 mV on the stability bench at slow and fast (schematic). At slow about 1 mV stays on the
    +0.8 V jump whatever the slew, with the output common mode about 21 mV below its settled level
    when the residue is read, which points at the CMFB. These changes redraw the pair and were not
    taken, because the comparator change and the doubled I_ref alone settle the jumps at ss hot
    (0.75 and 0.24 mV on this deck).
40. The stability row's drift, traced on a scratch copy of the bench with waveforms (fast,
    extracted pair): from 700 to 849 ns both outputs rise by 1.42 mV, SUM_P by 0.50 mV and
    AMP_IN_P by 0.23 mV, the ratios of the capacitive dividers from the output through Cf and
    C_OS. The output moves and the ringamp does not resist it: both sides sit in the dead zone
    with the output stage off, and a net current of roughly 10 nA (about 1 pF at 9.5 uV/ns)
    charges the output node. Two
    causes were ruled out. The drawn pair splits every device into half-width fingers (0.25 um
    for the auto-zero and gate-charging switches on IN, GN and G2N); the schematic with those
    switches split the same way gives 0.0598 mV at fast, as without (runs stab_split,
    stab_sch). Solver error: reltol 1e-4 gives 0.18285 mV, as with the default (run stab_xa);
    the trapezoidal method gives 0.456 mV (stab_xb). Nor do the output devices, the stage-2 NMOS
    load and the output reset switches split into half-width fingers as drawn (0.0594 mV,
    stab_split2), nor the extracted wiring to ground on dzn, dzp, hs, ts, CP, CN and OUT added to
    the schematic (9 to 23 fF a node, 0.0598 mV, stab_parA and stab_parB), nor the wiring of V1,
    CP, CN, GN, G2N and IN at the extracted 36 to 55 fF (0.0616 mV, stab_P1), nor the fingering
    of XI2P and XHD as drawn (0.0597 mV, stab_S1 and stab_S2). The extracted netlist itself, run
    as the pair's schematic, gives 0.183 mV (stab_X0); with every coupling between two signal
    nets moved to ground on both nets 0.184 mV (stab_X1), with pre_layout=1 0.177 mV (stab_X2),
    and without its junction areas 0.183 mV (stab_X3). Its devices, merged by parallel fingers,
    match the schematic's in every width and length. Which current charges the output in the
    extracted pair and not in the schematic is still open. The extracted-level wiring also
    moves the gain: pair_step with 0.8 V residues at typ gives 0.796464 V on the schematic and
    0.795942 V with that wiring (runs ps_base and ps_P1), 0.44 and 0.51 % short of 0.8 V.
41. At slow a residue carried the previous conversion, so levels right after the opposite full
    scale left the line (linearity_order bench, 1.58 mV against 0.8 mV). Traced on scratch copies
    of that deck with the drawn pair extracted (slow, build/scratch): the charge sampled on Cs and Cf
    agreed with the input within 0.1 mV in every conversion, but AMP_IN at the end of phi1 moved
    with the previous conversion, and a fit with a term in the previous input took -0.51 mV per
    volt (run diag). The auto-zero switches (0.5 um) and the switches that recharge GN and G2N to
    VB1N (0.5 and 1 um) have about 0.1 V of overdrive at ss, -40 C, and did not settle their nodes
    within phi1. With only the auto-zero switches four times wider in the extracted netlist the
    figure fell to 1.02 mV and the previous-input term to 0.07 mV/V (run vazw); with the GN and
    G2N switches four times wider as well, to 0.76 mV (run e7). These did not move it: 1 pF on
    each bias line (1.68 mV, run vbias), VBN and VBP from stacks with 0.3 V of extra headroom
    (1.09 mV, e1), the same with two and four times the output stage's idle current (1.11 and
    1.12 mV, e3 and e4), the pair without its DZD devices (0.98 mV, e5) and output reset switches
    four times wider (1.02 mV, e8). The auto-zero switches alone, redrawn at 2 um, raised the
    full-scale jump at slow from 0.86 to 1.41 mV, since their junctions load V1; redrawn at 1 um
    each, at 2 and 0.5 um, or at 1 and 0.5 um (NMOS and PMOS), they gave 1.76, 1.98 and 2.06 mV
    and full-scale jumps of 1.61 to 1.93 mV, the drawn wiring moving with each placement. With the
    wider gate-node switches, the layout script wrote no GDS for auto-zero switches of 1 or
    0.5 um, and those were not pursued. The kept circuit has
    auto-zero switches of 2 um and gate-node switches of 2 and 4 um, redrawn and extracted: at
    slow the linearity_order bench gives 0.621 mV, the shuffled linearity bench 0.366 mV (was
    0.768), and the settling bench 0.059 mV for the 0.4 V step and 0.163 mV for the full-scale
    jumps (was 0.838 and 0.860; runs m2 and m2b). What remains at slow is a spread of the end
    state for one input that follows the previous conversion (up to 0.6 mV input-referred at the
    full scale), which none of the changes above reduced. In the clean-clone CI run of 7656abf
    (extracted pair) the linearity_order row gives 0.083, 0.594 and 0.223 mV at typ, slow and fast and 0.206 mV at
    ss, 1.08 V, 85 C, and `make memory` (scratch run, extracted pair) 0.042, 0.741 and 0.184 mV at typ, slow and
    fast, where the circuit before the change gave 0.099, 2.23 and 0.92 mV.

## Comparator, clock generator and DAC logic

1. The threshold step arrived after the strobe at typical. The inverter driving the tracking PMOS
   was minimum size. It was enlarged, the reference switches widened, and the strobe is now gated
   by the end of the local delay chain.
2. At fast the 1 mV cases decided the wrong way, because STROBE came before the threshold step had
   settled. Two long-channel inverters were added to the gating chain.
3. The comparator bench's operating point did not converge at slow, with or without gear, because
   of the floating gate nodes. The bench sets rshunt to 1 Tohm on every node, which adds well
   under 1 nA.
4. A first clock generator measured the phi2-to-phi1 gap from phi2d, which falls a gate later than
   phi2. Phi1 now waits for both phi2 and phi2d to be low.
5. The first threshold network used 7 x 7 um units (73.5 fF), taken for the smallest cap_cmim,
   and each comparator input was about 300 fF. That is the rfcmim minimum. The cmim PCell goes
   down to 1.14 um (cmim_minLW), and the units are now 3 x 3 um, about 14 fF (note 13).
6. The next stage's comparators opened their input switches on the edge that samples the residue
   and kicked the outputs by 75 to 100 mV. The comparators now sample on PHI1. The read-out bench
   gives 0.091 mV at typ and 0.035 mV at fast between the outputs just before PHI2E and the held
   residue (it was 0.7 to 1.7 mV at typ and up to 4.3 mV at fast). At slow it reads 6.9 mV, all
   from the ringamp's limit cycle (the outputs move 18.6 mV in the 0.2 ns before the edge).
7. A first bottom-plate network left the plates floating and the gates settled at 0.43 V at typ.
   The plates are now driven.
8. Returning plates and gates to VCM left the NMOS short about 0.4 V of drive at slow, and the
   low threshold read -409 and then -271 mV. The gates are now held at VDD through a PMOS and the
   plates return to VSS through an NMOS, both with full drive at every corner. This also removed
   17 fC of injection from long-channel gate switches.
9. The tail's turn-on pulls both gates down by about 50 mV. With C2 switched on one side and tied
   to VCM on the other, the gates parted while the latch decided and thresholds were 5 to 10 mV
   off. C2 on the other gate now goes through copies of the step switches. The comparator bench
   finds thresholds by a search on the decisions, because the gate difference at the strobe
   misreads them.
10. With sampling on PHI1 the decisions at slow with 1 mV came about 0.15 ns after PHI2D. The
    PHI2D delay cell is now a dlygate4sd3, which leaves 0.40 to 0.54 ns of margin.
11. At fast_cold_high the gaps PHI2E to PHI2, PHI1 to PHI2 and PHI2 to PHI1 were 0.299, 0.499 and
    0.487 ns against 0.3 and 0.5 ns. The last was short in the first cut too. P2EDLY and P1DLY are
    now dlygate4sd3 and a dlygate4sd1 follows the P2GONE delay.
12. With 7 x 7 um units each comparator input was 164 to 200 fF against the plan's 150 fF,
    because the input switch's channel added about as much as C1's plates. With the 3 x 3 um
    units of note 13 it is 36 to 39 fF. The threshold furthest from Vref/4 is now the low one at
    typ, -193.1 mV, inside the 10 mV budget with 3.1 mV to spare.
13. C1 and C2 are now 3 x 3 um units (two and one, about 14 fF each), and the input, return and
    C2 step switches were scaled with them by about a fifth, so their RC is unchanged. Estimated
    wiring of 2 fF on each gate node and 1 fF on each plate node was added, because it is no
    longer small next to C1. Each gate node is about 60 fF in all, so the signal reaching the
    gates fell from 0.62 to 0.47 of the input at typ (held gates before the strobe, same copy of
    the deck as below). The input pair's and the latch's own offsets are therefore about a third
    larger referred to the input. This was not simulated with mismatch. The unit capacitors'
    mismatch moves the thresholds by under 1 mV (1 sigma). Comparator bench, schematic, run
    folders build/signoff/cmp_before (7 x 7 um) and build/signoff/cmp_small (3 x 3 um):

    | figure | typ | slow | fast |
    |---|---|---|---|
    | decision after STROBE, 1 mV overdrive | 1.236 to 1.162 ns | 2.249 to 2.218 ns | 0.884 to 0.820 ns |
    | margin from the slowest decision to PHI2D | 0.536 to 0.606 ns | 0.404 to 0.447 ns | 0.457 to 0.522 ns |
    | threshold, high | +200.7 to +203.0 mV | +200.5 to +201.5 mV | +201.1 to +206.0 mV |
    | threshold, low | -197.6 to -193.1 mV | -192.3 to -194.0 mV | -197.8 to -193.8 mV |
    | input capacitance | 182.8 to 38.7 fF | 186.2 to 38.4 fF | 170.1 to 36.4 fF |
    | kick on a 400 fF node at PHI1 | 7.8 to 1.7 mV | 4.0 to 1.0 mV | 12.8 to 2.6 mV |
    | two comparators' power | 22.2 to 15.9 uW | 17.3 to 12.1 uW | 28.9 to 21.4 uW |
    | logic power | 43.0 to 43.0 uW | 35.7 to 35.7 uW | 52.7 to 52.7 uW |
    | comparators' sleep current | 12.3 to 11.2 nA | 0.49 to 0.52 nA | 221 to 217 nA |

    DAC errors were 0 at every corner in both runs. The midpoint of the two thresholds moved from
    +1.6 to +5.0 mV at typ and from +1.7 to +6.1 mV at fast (+4.1 to +3.7 mV at slow), an offset
    common to both comparators rather than an error of the step.

    At the next tracking each input draws the charge that its VSS-returned plate needs: 53.5 fC
    at typ before, 12.4 fC now (12.7 fC at slow). It is less than C1 times the input voltage,
    because the gate switches lift the floating plate before the input switch closes. The figure
    is the integrated current of the bench's third comparator, from a copy of the comparator deck
    that saves the internal nodes. With two comparators on each ringamp output the charge there
    falls from about 107 to 25 fC, so the dip at the start of amplification should shrink in
    proportion. The stage, linearity and settling benches were not run with this change.

## Sampling switch, VCM switch and CMFB

1. The protection device went over VDD at PHI1 falling, because the clock-low inverter pulled to
   VSS while GATE was still at VIN + VDD. The inverter's NMOS now returns to the boost capacitor's
   bottom plate.
2. Turn-off stalled at the top of the range. The LINK pull-up now runs from the internal clock, so
   the pass device keeps GATE on the top plate until the bottom plate is down.
3. The bottom plate was dragged 0.4 V below ground at PHI1 rising, because it was released before
   GATE had its charge. A NAND of PHI1 and the internal clock keeps it grounded until then.
4. Floating internal nodes kicked above VDD or below ground. A gate load on the internal clock and
   a keeper on the middle node of the hold stack fixed both.
5. The CMFB correction clipped at typical with 120 fF injection capacitors and a 2/1 um mirror, and
   the error stayed at 15 mV. The injection capacitors are 150 fF and the mirror 8/1 um.
6. The CMFB left -9.5 mV at fast, because its five-transistor OTA had too little gain with 1 um
   channels at 85 C. Its devices now have 2 um channels.
7. Open: for about 50 ps at PHI1 rising the boost capacitor's bottom plate dips to about -0.1 V,
   and device stress reaches VDD + 0.11 V at typical and VDD + 0.10 V at fast (bootstrap bench,
   sampling and VCM switches).
8. With the comparators sampling on PHI1 the common-mode residue after a +50 mV input step rose to
   10.4 to 10.5 mV at typ and fast, from the 5-transistor amplifier's finite gain (the
   correction of about 0.27 V over a gain near 30). Its channels are now 3 um (6/3 um inputs,
   12/3 um loads), which gives 9.5 mV at typ but still 10.55 mV at fast. Longer loads (16/4,
   18/4.5 and 24/6 um) or 4 um throughout brought both to 2.1 to 6.5 mV, and each of them failed
   the wake-up bench at typ, lost an operating point or lost the typical reconstruction error
   (note 19 of the ringamp), so cm_loop at fast is open.

9. Four attempts in two directions at the wake-up failure at slow (ringamp note 29), each run on the wake-up
   bench at slow and the cmfb bench at typ (schematic, `signoff sim`, runs wk_* and cm_* of
   2026-12-21), and none kept:
   - A 1 pF reservoir on CORRECT, cut from the amplifier in phi2 and topped up in phi1, so that
     the injection charge comes from the reservoir and nothing slews while the next stage
     samples. The amplifier then settles the reservoir with a time constant of over 100 ns
     (about 12 uS of transconductance through the integrator's 0.3 feedback factor into
     1.3 pF), so after a +50 mV input step the output common mode crawled from 74 to 40 mV off
     in eight clocks (cm_loop 47.5 mV at typ). 1.5 pF with a 1 um tail gave 40.4 mV, and the
     same with 4.5 um amplifier channels 42.0 mV.
   - The injection phases turned round: the far plates sit at CORRECT in phi1, while the
     summing nodes are held, and the VCM reference moves them to VCM in phi2; the sense
     capacitors hand over with their plates turned, so the integrator inverts. Nothing slews in
     phi2, and the wake-up bench at slow met its row (12 clocks, late residues within 0.8 mV of
     the ideal transfer). But a high input common mode now needs CORRECT below VCM (0.33 V at
     typ for +50 mV), and the five-transistor amplifier's output stops about 0.43 V, where its
     input device leaves saturation above the tail node, so cm_loop was 36.8 mV at typ. The
     negative step settled to 5.7 mV.
   Open: the turned phases are the direction to take, with an integrator whose output reaches
   VCM - 0.3 V at slow (a second, inverting gain stage with the integrating capacitor as its
   compensation) or a far-plate level in phi2 above VCM.

10. Tried last: the turned phases of note 9 with the level of no correction lifted. Each summing node
   now has two injection capacitors, 107 fF whose far plate moves to VCM in phi2 and 73 fF (the
   smallest MIM) to VREFP, so a correction of zero needs CORRECT at VCM + 0.16 V, in the middle
   of the amplifier's output range, and both signs of input common mode are in reach. With the
   old amplifier (6/3 um inputs, 0.5/4 um tail) the loop still stopped 34 mV off after a +50 mV
   step at typ, because the amplifier could not pull the far plates, 0.3 pF, back down from
   their charge sharing within phi1 (CORRECT at 0.62 V at PHI1E against 0.52 V in phi2). A tail
   of 2/4 um with 24/3 um devices gave cm_loop 6.7 mV at typ and 11.3 mV at fast and lost the
   cmfb deck's operating point at slow; 32/4 um devices with a 2.5/4 um tail gave 6.2, 5.2 and
   10.7 mV (typ, slow, fast), still settling at the eighth clock at fast. The last amplifier had
   32/4 um devices and a 4/4 um tail: cm_loop 5.6, 7.4 and 6.9 mV, wake-up in 10, 12 and 10
   clocks at typ, slow and fast, and the stage bench's reconstruction error at fast 1.59 mV as
   before (schematic pair, `signoff sim` runs cm_v3d_*, wk_v3d, v3d_wakeup_* and
   v3d_stage_fast). The larger injection capacitance lowers beta by about 3 %.
   It was then reverted. The clean-clone run of the stage's configuration found the
   nonlinearity at slow at 2.43 mV and on the eight slow samples at 2.4 to 7.2 mV, against
   0.8 mV, all of it in the first conversions: without the first level the slow figure is
   0.16 mV. The benches start from an operating point in which the integrator's virtual ground
   floats behind capacitors, and the preset, where there is one, holds CORRECT at VCM, 0.16 V
   below its level of no correction (review R8-1), so the output common mode starts far off and
   the first residue of -0.68 V lands near VSS. The linearity bench had not been run on this
   version before the clean-clone run. A version that starts at its level of no correction, with
   an OTA that reaches the whole correction range (review R8-2), is the next step.

11. On the full-scale jumps at slow (scratch settling deck, extracted pair, runs fsx_* of
   build/scratch/, still with the railed start of benches note 28), +0.8 V after -0.8 V ended
   1.86 mV short of its long value. A 1 pF cap_cmim from CORRECT to VSS gave 1.27 mV. The hold of
   note 9 (1 pF, fed from CORRECT in phi1 and onto the far plates in phi2) gave 1.35 mV and again
   cm_loop of 47.1, 49.4 and 43.2 mV at typ, slow and fast. Neither was kept.

## Benches and simulation

1. The stage bench first read each residue one clock early, so the record of clock 16 held the
   input of clock 15. The read times now count clocks from the first edge after SLEEP falls.
2. `meas ... find v(a,b)` is refused inside .control. The decks build difference vectors with
   `let` and measure those.
3. With reltol = 1e-4 the whole stage's operating point failed ("timestep too small") and a clock
   cost 36 s. With the default reltol and gear it converges and a clock costs about 15 s.
4. At slow every whole-stage deck lost its operating point ("timestep too small"), from the
   floating gate nodes of the comparators' threshold networks. The sign-off configuration sets
   rshunt = 1e12 for every deck, which draws about 1 pA a node (1e10 since the revised ringamp,
   ringamp note 23).
5. The stability window first ended at PHI2E's midpoint and so took in the start of the next
   stage's sampling, which moves the outputs by tens of millivolts (38 mV of apparent ripple at
   typical). The window now ends 0.2 ns before that midpoint.
6. With the start-up fault planted, the start-up deck stopped with an error, which is no catch.
   A sample within 0.1 V of its line's off rail now counts as outside the 2% band, so a bias
   that never starts stays outside to the end of the run. With the fault the figure is 2000 ns
   at typical and slow, computed from the waveforms; the clean circuit gives 58 to 74 ns.
7. At fast one linearity input measured 9.6 mV from a threshold, because the pin voltage sits a
   few millivolts off the source level. The 33 levels now run from -0.74 V to 0.74 V in steps of
   46.25 mV, at least 15 mV from the thresholds.
8. The read-out was first taken at PHI2E's midpoint. Benches read the next stage's plates 0.15 ns
   after it, and the read-out bench compares them with the outputs as PHI2E starts to fall (95 %
   of VDD).
9. In ngspice, `$name.gp` reads as one variable name, and vectors made with `let` vanish at each
   new `tran`, so the comparator bench's threshold search keeps its bounds in shell variables.
10. The closed-loop transfer needs reltol 1e-5 to see 22 uV on the summing node, and no operating
    point converged at slow with it. The transfer and quiescent benches start from zero with a
    20 ns supply ramp and four warm-up clocks, which gives the same figures at typ. At slow the
    ringamp's limit cycle makes the transfer run longer than 30 minutes, so its entry allows 60.
11. A failed .meas keeps its old value. The ringamp benches start every measured value at a
    sentinel, which the post script rejects.
12. The next-stage subcircuit has no DC level on its bootstrapped gate, so the loop-gain bench
    copies the next stage's input network and the comparators' tracking inputs with their
    switches held on. Those copies must follow later edits to strongarm.spice.
13. Some netlists of the whole stage lose their operating point at typ ("timestep too small",
    NaN on the thermal node of the references' rsil), for example with the VBP diode at 11 um or
    with a CMFB load of 20/5 um. The committed netlist converges in every deck at every corner.
14. The drawn pair's configuration first ran without rshunt, and pair_step lost its operating
    point at slow on the next stage's floating comparator gates, as the stage benches did before.
    It now sets rshunt as the stage does (1e10 since the revised ringamp).
15. pair_step, the closed-loop transfer and the quiescent bench each carried their own copy of the
    pair's flip-around network, bias and next-stage load, and pair_step computed its settling
    error in the deck while the settling bench left it to measure.py. The network is now one
    subcircuit (benches/lib/pair_flip_around.spice), and pair_step prints settle records for the
    same post script as the settling bench.
16. The memory bench (benches/memory.sp, `make memory`) converts ten levels from -0.72 V to
    0.72 V, each once right after a conversion of -0.78 V (-FS) and once right after +0.78 V
    (+FS), and prints memory_mv, the worst input-referred difference (D Vref + residue)/2 after
    +FS minus after -FS, with each level's difference in its post log. On the current circuit
    (schematic with estimated wiring, run folders build/signoff/memory/spec/memory/typ, slow and
    fast) it gives 0.099 mV at typ, 2.23 mV at slow and 0.92 mV at fast against the plan's
    0.10 mV, so the target is met at typ with no margin and missed at slow and fast.

    | level | typ | slow | fast |
    |---|---|---|---|
    | -0.72 V | +0.079 mV | +2.232 mV | +0.925 mV |
    | -0.56 V | -0.004 mV | +0.415 mV | +0.200 mV |
    | -0.40 V | +0.012 mV | -0.086 mV | +0.059 mV |
    | -0.24 V | -0.084 mV | -0.681 mV | +0.005 mV |
    | -0.08 V | -0.020 mV | -1.143 mV | -0.012 mV |
    | +0.08 V | -0.008 mV | -1.069 mV | +0.005 mV |
    | +0.24 V | -0.082 mV | -0.543 mV | +0.007 mV |
    | +0.40 V | +0.012 mV | +0.006 mV | +0.064 mV |
    | +0.56 V | -0.010 mV | +0.472 mV | +0.194 mV |
    | +0.72 V | +0.099 mV | +2.204 mV | +0.911 mV |

    The sampled inputs of a level agree within 9 uV after both jumps, so the memory is in the
    residue. It is largest at the ends of the range with the same sign at both ends, so it is no
    fixed fraction of the previous input, and at slow it also reaches -1.1 mV near zero input.
    The ends agree with the 2.1 to 2.7 mV at slow and 0.7 to 0.9 mV at fast found for a jump
    across the range (design review, R7-2). Each run took 830 to 865 s for 46 clocks, three runs
    beside other simulations on 8 cores.
17. The transistor sine bench (benches/sine.sp, `make sine`) converts 64 samples of a coherent
    9.6875 MHz sine (31 cycles) at -0.5 dBFS, fed through 50 ohm of rsil a side, after six
    warm-up clocks. Its post script (benches/post/sine.py) reconstructs each conversion with the
    model's reconstruct and takes SNDR and SFDR with the model's spectrum figures, once as the
    stage leaves the residue and once through an ideal 9-bit backend of weight 2. The record
    format that the model will be compared with is described there. Schematic with estimated
    wiring, run folders build/signoff/sine/spec/sine/typ, slow and fast:

    | figure | typ | slow | fast | plan |
    |---|---|---|---|---|
    | sndr_db, before the backend | 63.53 | 62.21 | 57.11 | 65 min |
    | sfdr_db, before the backend | 65.15 | 64.20 | 58.19 | 72 min |
    | sndr_q_db, ideal 9-bit backend | 60.39 | 59.42 | 56.25 | |
    | sfdr_q_db, ideal 9-bit backend | 66.36 | 65.07 | 58.18 | |

    Both targets are missed at every corner. The largest spur is the third harmonic (bin 29 after
    folding) at every corner. Before the backend the reconstruction differs from the sampled input
    by 0.85, 1.24 and 1.76 mV rms at typ, slow and fast. Against the review's run of the same
    stage (R7-1), SNDR before and after the backend is within 0.1 dB at typ and fast and 0.3 dB
    lower at slow, and the review's SFDR (66.1, 65.3 and 58.2 dB) matches ours through the
    backend within 0.3 dB. That run's deck is not in the project, so its sine phase and warm-up
    are not known, and the 0.3 dB at slow, where the memory is largest, was not traced further.
    Each run took 1316 to 1416 s for 70 clocks, three at a time beside other simulations.
18. The memory deck first held its slot number on a node of its own (a B source with floor of
    the time), and at fast the node sat a hair below the integer, so the level expression took
    every -FS and +FS slot for the previous level (trial run at fast). The source now computes
    the slot number from time inside its own expression.
19. In a trial of the memory deck at fast and of the sine deck at typ, the measure that looks for
    the first PHI2E fall after 45 ns found it near 100 ns, so the first conversion was read one
    clock late and the next one twice. The reads now start after the six warm-up clocks, and the
    memory and sine post scripts refuse sampling times that repeat or are not one clock apart,
    so a missing edge fails the run instead of shifting the records. Why the first PHI2E fall
    after the operating point goes missing was not looked into.
20. KLU speeds up only the decks with the sequencer. Side by side, the stage bench at typ took 414
    s of CPU with KLU and 468 s with the sparse solver (0.962622 against 0.962611 mV), but the fit
    deck at slow, sample 1, took 269 s with KLU and 278 s without, with residues within 12 uV.
    ngspice's rusage shows why: 126 s of a 137 s stage-core run went into loading the devices and 7
    s into factoring and solving the matrix. On the extracted pair KLU was far slower, and
    pair_step at slow had not finished after 1150 s of CPU, where the sparse solver took 304 s for
    the same 0.282 mV. The stage's configuration therefore uses KLU and the pair's does not, and
    the noise deck selects the sparse solver itself, because .noise fails under KLU. Once the stage
    benches simulate the extracted pair, KLU must be timed on them again.
21. The whole-stage decks keep their 1 ns largest step. With 5 ns the fit deck's differential
    residues moved by up to 1.7 mV at slow (sample 1, schematic), because the outputs still creep
    between the clock edges. A larger step is kept only where nothing moves: the power-down bench
    runs its 2.5 us of sleep with a 10 ns step (2.43624 uA against 2.43626 uA at fast, 98 s of CPU
    against 168 s), and the sampling deck uses 100 ps in place of 10 ps (every Ron within 0.01 %
    at slow and fast, 2.5 s against 12 to 14 s).
22. The threshold search ran its six transients with a 100 ps largest step. With 1 ns it gives the
    same thresholds at typ, slow and fast (sample 1), skews within 3 ps, in 44 to 57 s against 71
    to 149 s, with eight simulations sharing the machine. At slow sample 2 the low threshold moved
    from -201 to -199 mV, one step of the search's 2 mV resolution, which moves that sample's SNDR
    from 55.198 to 55.192 dB and its SFDR from 63.11 to 63.09 dB (model, same block records
    otherwise). At slow the direct operating point fails in every run of the search and gmin
    stepping finds it. Skipping gmin stepping gained nothing once the step was 1 ns, and at slow
    sample 2 source stepping then failed and the deck stopped, so gmin stepping stays.
23. The fit deck's output common mode is still settling when its first level is read, so its
    warm-up can't be shortened. With four warm-up clocks in place of six, both outputs of level 0
    read 25 mV lower and its differential residue moved by 0.8 mV, and the shift shrinks by a factor
    of about 0.57 a clock (slow, sample 1). Extrapolated, level 0 still sits about 12 mV off its
    final common mode after six clocks, close to the spread of up to 15 mV between levels in stage
    model note 9.
24. The stage, linearity and settling benches held each input over many conversions, and their
    next stage was the input network alone, sampling on this stage's phases, with its Cs and Cf
    plates left floating in its amplify phase. Every amplification therefore started from the
    state that its own residue had left. A real next stage leaves its Cs plates at its DAC level
    and its Cf plates at its own residue, and its comparators' plates at VSS. Those benches now
    load the stage with a copy of the core whose Cs and Cf are 200 fF (build/next_stage_core.spice,
    made by the Makefile), clocked by its own clock generator on the inverted CLK and loaded by
    400 fF a side, and read the residue where it samples (its PHI1E falling). The linearity levels
    come in a fixed shuffled order with both full-scale jumps, the stage bench converts each level
    once with both full-scale jumps, and the settling bench reads a 0.4 V step from a residue of
    0 and full-scale residues after the opposite full scale beside the held cases. With the
    schematic pair the linearity bench then gives 0.206 mV at typ and 2.01 mV at slow (gain
    1.9881), and a +0.8 V residue after -0.8 V ends 1.9 mV (typ) and 16.5 mV (slow) short of its
    long value (runs lin_driven_sch and set_driven_sch). signoff/slow_hot.toml runs the three
    benches at ss, 1.08 V, 85 C with worst-case passives.
25. In an ngspice `echo`, `$&reads[0]` expands to nothing. The settling deck copies each element
    into a scalar first.
26. With the 3 um comparator units and the doubled I_ref together, pair_step lost its operating
    point at fast in the clean-clone run (gmin and source stepping failed, then "Transient op
    failed, timestep too small"), while either change alone converged by source stepping.
    itl1 = 500, gminsteps and srcsteps of 100 and rshunt = 1e9 did not help. A nodeset of the
    next stage's comparator gates at VDD, where they sit while that stage tracks, converged by
    dynamic gmin stepping, and `signoff run signoff/ringamp_pair.toml` then passed with 0.121,
    0.117 and 0.024 mV at typ, slow and fast.
27. With the driven next stage and both pairs extracted, the first clean-clone run of this
    revision took about 16 minutes for each stage run and about 33 for each linearity run under
    full load, and it would have needed about 140 minutes against CI's 120. Its configurations
    also ran one after another, so the pair's and the ss-hot configuration's runs left five of
    the eight cores idle for about 40 minutes. The next stage now simulates its ringamps from
    their schematic (build/next_stage_core.spice renames the pair and the ringamp to
    next_ringamp_pair and next_ringamp), and `make signoff` starts the configurations at once.
    In that first run the linearity bench gave 0.174, 0.902 and 0.172 mV at typ, slow and fast,
    0.782 and 1.09 mV on slow samples 1 and 2, and the stage bench 1.88, 1.37 and 2.67 mV.
    The next clean-clone run took 99 minutes with the configurations at once (about 730 minutes
    of one thread), and its figures moved by under 0.02 mV from the first run's (linearity at
    slow 0.903 mV, stage bench 1.88, 1.38 and 2.69 mV). Its tail was the model bench, listed after
    the shorter benches, and then the capacitor fault's stage run alone (930 s); the model bench
    is now listed right after the settling bench.
28. The decks that drive stage_core through core_controls tied CM_PRESET low, so the operating
    point left the CMFB integrator's output CORRECT at VDD (its virtual ground has no DC path
    between the phases), and the output common mode started far low and came back at the
    amplifier's slew. In a scratch copy of the settling deck with only the full-scale jumps (slow,
    extracted pair, run build/scratch/fsx_base) it was 0.364 V at the end of the first phi2,
    0.478 V at 200 ns and 0.534 V at 625 ns, against VCM = 0.54 V, so the
    linearity bench's first levels and the settling bench's first jumps were read with the
    common mode 20 to 50 mV low. The sequencer presets the integrator to VCM before READY;
    core_controls and the next stage of the driven benches now hold CM_PRESET high for the first
    20 ns, in the first phi1, through a kit buffer. The common mode then ends the first phi2 at
    0.550 V and stays within 6 mV of VCM from the second clock on, through the jumps (run
    fsx_pre). With the extracted pair
    (`signoff sim`, runs lin_all, set_pre, set_pre2, cm_pre, stab_pre, stab_pre2 under
    build/scratch/):

    | figure | typ | slow | fast | before |
    |---|---|---|---|---|
    | linearity, inl_mv | 0.168 | 0.768 | 0.185 | 0.178, 0.903, 0.184 |
    | settling, error_mv | 0.112 | 0.838 | 0.044 | 0.109, 0.838, 0.043 |
    | settling, full_swing_mv | 0.174 | 0.860 | 0.179 | 0.174, 0.859, 0.178 |
    | cmfb, cm_error_mv | 9.758 | 3.173 | 9.297 | 9.74, 2.86, 9.29 |
    | stability, ripple_mv | 0.136 | 0.124 | 0.183 | 0.136, 0.125, 0.183 |

    The slow mismatch samples are in the pending list. At slow the linearity error left is mostly
    a segment offset: fitted with an offset a segment, the D = +1 segment sits 0.57 mV above and
    the D = -1 segment 0.23 mV below the D = 0 one (0.39 to 0.78 mV and 0.09 to 0.40 mV on the
    eight samples, 0.06 and 0.01 mV at typ), so the DAC's step and the sampled input's gain
    differ at slow. Its cause is not traced. After those offsets 0.45 mV remain at slow and 0.56
    to 1.18 mV on the samples.

29. The linearity_order bench converts 25 levels, each right after the opposite full scale, and
    fits all 50 conversions with one line (row residue_nonlinearity_order, every corner and
    ss, 1.08 V, 85 C). Read as the
    stage's own output 1 ns before the next stage samples, the residues differ from the voltage
    that the next stage holds by up to 0.9 mV: its summing-node reset switch, opening, kicks the
    output common mode down by about 7 mV, and the two sides take it differently. The row reads
    what the next stage holds, as the linearity bench does; the kick was left as it is.

## Layout of the ringamp pair

1. The first LVS run found no ringamp subcircuit in the pair's schematic. circuits/ringamp_pair.spice
   now includes circuits/ringamp.spice.
2. Two KLayout runs that wrote the kit's compiled PCell code at once broke the library load
   (FileNotFoundError in the kit's Python). The Makefile points PYTHONPYCACHEPREFIX into build/.
3. A nine-row trial netlist failed the latch-up rules LU.a and LU.b, with devices more than 20 um
   from a tie. A tie strip now runs between rows of the same kind.
4. Devices of 0.15 um cannot be halved (XDZN, XDZNSW, XDZP, XDZPSW), so they sit A B instead of
   A B B A.
5. Open: the extracted pair misses its own row by far (see the ringamp notes 12 and 17). A second
   placement, with an annealed order and mirrored PMOS block, reached 3220 um2 and 448 fF with
   16 to 24 fF on V1, CP and CN, against 4831 um2 and 465 fF with 24 to 31 fF for the committed
   script, and pair_step still gave 112 mV at typ. The shorter script was kept.

6. The revised pair adds four cap_cmim coupling capacitors, drawn with the kit's cmim PCell in a
   row over the gap between the NMOS and PMOS blocks and joined to their trunks by the kit's
   via_stack PCell. The first placement was DRC clean and LVS matched, but the extracted pair had
   46 to 60 mV of differential offset (long reads of +0.442 and -0.354 V at slow): Metal3 trunks
   0.96 um apart over about 50 um put GN of one side between both sides' CP (4.9 fF each) and
   GN of the other beside AZ (3.1 fF), and the floating gates turned that into offset.
7. The second placement lets only quiet nets (supplies, VCM, the bias lines) or nothing sit on the
   tracks and trunks beside GN, G2N and IN, keeps the two sides' V1 apart and shields the
   capacitors' bottom plates with Metal4 on VSS. The extracted pair then met its row (0.16 to
   0.23 mV) with long reads about 5 mV short of the schematic's (0.394 against 0.399 V). With the
   minimum-width sleep pulls of ringamp note 26 it still meets its row (0.196, 0.282 and
   0.049 mV at typ, slow and fast), but the long reads are +0.422 and -0.373 V at every corner,
   24 mV of differential offset that the schematic (+/-0.399 V) does not have. Its wiring is 24 to
   47 fF on V1, CP, CN, GN and G2N, against the 25 fF designed for, and coupling that is not
   equal on the two sides (G2N of one side 1.3 fF to the other's azb, V1 of one side 2.7 fF to the
   other's enb) is left from crossings and gate stubs. A mirror-image order of the capacitors cut
   the V1 coupling between the sides but moved the trunks and brought 25 mV of offset back.
8. KLayout's batch mode exits 0 when the script stops with an error, which left a stale GDS for
   the extraction. The Makefile removes the GDS first and fails if none is written.
9. With the extracted pair in the stage (signoff/stage.toml now lists ringamp_pair with its layout),
   the linearity bench found +12.2 mV of input-referred offset at typ and +10.1 mV at slow (24.5 and
   20.3 mV on the residue), with fitted gains of 1.9897 and 1.9956 (runs lin_before_typ and
   lin_before_slow, extracted). The schematic pair gives 0.008 mV and 1.9949 at typ (run
   lin_schematic_typ). scripts/pair_coupling.py lists, from the extraction, the coupling of each
   floating net (IN, GN, G2N) of side P to every other net beside that of its twin on side N to the
   mirrored net. The worst difference was 2.69 fF (GN to VB1N), and among the nets that switch,
   IN of side P had 1.88 fF to side N's idle against 0.09 fF for IN of side N, and 1.01 against
   0.10 fF to the other side's azb. Four things in the script caused it:
   - A net that opened a new track was never checked against the track below it, so INP lay beside
     side P's V1 in one channel.
   - Only the trunk slots right beside a floating trunk were checked. INP's trunk ran 1.9 um from
     side N's idle trunk over the whole height of the cell.
   - In an A B B A group side A's terminals reach further than side B's, so side A's tracks were
     longer and were crossed by more trunks.
   - Each plate trunk went to its own net's median, so a floating net and its twin got different
     lengths (GN 34.7 and 36.8 fF, G2N 28.4 and 32.5 fF).
10. Each floating trunk now has a Metal3 line on VSS in the slot on each side, and each floating
    track a Metal2 track on VSS above and below over its whole span, tied to those lines. The
    track and trunk of a floating net and of its twin take the span and height of the two
    together, and the plate trunks of the two sides are chosen as a pair for equal track length,
    with the capacitor row in mirror order (side P left, side N right). Twin stacks closer than
    the Metal4 width left a 20 nm sliver in the shield sheet (M4.a), so holes that close are
    merged. The worst difference is now 1.07 fF, all on supplies and bias lines (G2N to VSS), and
    no switching net differs by more than 0.37 fF (G2N to side N's tl). The stage's offset is
    0.091 mV at typ and 0.029 mV at slow, gains 1.9942 and 1.9971 (runs lin_after1_typ and
    lin_after1_slow, extracted), and pair_step at typ reads +0.3988 and -0.3986 V where it read
    +0.422 and -0.373 V (0.161 mV, run ps_after1_typ). `signoff run signoff/ringamp_pair.toml`
    ends SIGNOFF PASS with pair_step at 0.161, 0.363 and 0.058 mV at typ, slow and fast, where
    the previous layout gave 0.196, 0.282 and 0.049 mV.
11. Open: the shields cost area and wiring. The cell grew from 60.6 x 119.0 um to 60.3 x 152.8 um,
    and the wiring of the internal nodes (totals of scripts/pair_coupling.py) rose from 28 to 45 fF
    to 36 to 55 fF against the 25 fF that the schematic carries (G2N 55 fF, GN 46 fF). A blank
    track between a floating track and its shields made the cell 187 um tall and brought G2N only
    to 46 to 49 fF while V1, CP and CN rose, because the trunks grew with the cell. The
    linearity bench's nonlinearity with the extracted pair is 0.470 mV at typ and 0.531 mV at slow,
    against 0.318 and 0.461 mV before. At both corners the worst point is the first conversion,
    taken while the output common mode settles from the start, as on the schematic (review R7-2).
    The settling bench at slow gives 0.451 mV for the 0.4 V step and 2.35 mV at full swing with
    this layout, 0.497 and 1.13 mV with the previous one and 0.110 and 0.561 mV with the schematic
    pair (runs settling_after1_slow, settling_before_slow and settling_schematic_slow). The row
    holds, but the full-swing figure doubled, which points at the added wiring on GN and G2N.

12. With wider auto-zero switches the capacitor row moved left, and one top plate's TopMetal1 pad
    stood 0.2 um beyond the plate's TopMetal1, which the PCell insets 0.22 um from the MIM (DRC
    TM1.a). The pad's slot is now chosen inside the PCell's TopMetal1.

## Stage model

The model (model/) solves each side's flip-around charge balance,
vout = v + (Cs/Cf) (v - vdac) + error(vout), where error(vout) is a quadratic in the side's
output fitted together with Cs/Cf to twelve conversions of the fit deck (model/decks/mdac.sp,
four residues a segment). That deck simulates the stage core itself, with the two decision nets
driven from the bench: the runner writes stage_core_forced from circuits/stage_core.spice, with
QH and QBL as ports and the comparators' decision outputs on nets of their own. What the fit leaves in the differential residue is
kept as a random term, the scatter of the ringamps' stops in their dead zones. Sampling kT/C comes
from the measured Cs + Cf, the noise frozen on C_OS from .noise in the auto-zero state (an
estimate, since ngspice has no periodic noise analysis) times (Cs + Cf + Cinj)/Cf, the bottom
plates' lag from the switch's Ron over the input range, and the comparators' thresholds and their
delay after PHI1E from a bisection deck. The model bench compares it with the transistor stage
core at 16 levels that no fit uses. The spectrum bench runs a 4096-point coherent 9.70 MHz sine at
-0.5 dBFS with an ideal 9-bit backend of weight 2.

1. The threshold deck first read the decisions in the first cycle after reset. At slow the low
   comparator's first decision was wrong at every step, the search ran to the end of its window
   (-136.5 mV), and the model decided D = -1 where the stage decided 0, which gave 384 mV of
   disagreement at one level (model bench at slow). Both comparators are now read in the second
   cycle, which gives -187 mV at slow, within 5 mV of the comparator bench.
2. Each side's fit leaves 1.3 to 1.8 mV rms, but at fast most of it is common mode, which the
   residue never sees. Drawn per side it put the worst spectrum sample at 52.7 dB at fast. The
   random term now comes from the differential residue (0.6 to 0.9 mV at fast, 1.4 to 2.1 mV at
   typ), which gives 57.8 dB at fast, recomputed from the same block records of the first fit
   deck (note 8).
3. A cubic error polynomial over twelve levels follows the scatter as much as the ringamp's gain.
   Degrees 1 to 3 gave 2.4 to 2.7 mV of agreement at typ and 0.31 to 0.36 mV at fast on the same
   records, so the quadratic is kept for the output-dependent gain.
4. At typ the fitted Cs/Cf is 1.001 to 1.004 with equal capacitors. It takes up the part of the
   ringamps' error that follows the decision, and the fit noise from the scatter. Holding it at
   1.000 changed the agreement by less than 0.5 mV, so the fitted value is kept.
5. The agreement at fast (0.48 mV in the clean-clone run) has a pattern with the decision (+0.3 to
   +0.5 mV for D = -1, near zero for D = 0, -0.2 to -0.4 mV for D = +1), the size of the fitted
   ratio's uncertainty with the scatter of twelve levels. At typ the difference is the scatter
   itself (2.67 mV at one level), and at slow the limit cycle (37.3 mV). The agreement row stays
   open with the ringamp.
6. The threshold search took 119 s with nine halvings of 105 ns runs. It now halves six times
   (2 mV, far inside the 200 mV of redundancy), about 65 s a run.
7. ngspice refused the noise analysis ("ac input not found") until the input source had an AC
   value.
8. The first fit deck carried its own copy of the stage's sampling network, DAC, switches, CMFB
   connection and wire loads, beside circuits/stage_core.spice and
   benches/lib/pair_flip_around.spice, so only the capacitor sizes followed the stage. It now
   simulates stage_core with the decisions cut loose as described above, so every edit to the
   stage reaches the model's fit. In the clean-clone run this moved the agreement at fast from
   0.35 to 0.48 mV and the worst SNDR at typ from 51.8 to 50.2 dB. Which difference between the
   two netlists moved them was not isolated.

9. With the revised ringamps the fit deck's four levels outside their segments (D = 0 at
   +/-0.3 V, D = +1 at +0.05 V, D = -1 at -0.05 V) gave up to 3.5 mV of input-referred error at
   slow, because a decision forced across a threshold kicks the summing nodes harder than any
   real conversion; the fit took it for scatter (2.8 mV rms at slow, sample 1) and the worst SNDR
   at typ was 53.3 dB. Every fit level now lies in its own segment (D = 0 at +/-0.08 and
   +/-0.17 V, D = +/-1 at +/-0.22, 0.39, 0.57 and 0.76 V), which brought the worst SNDR at typ to
   56.9 dB in the same circuit. At slow the fitted Cs/Cf still differs by about 1 % between the
   sides. The fit deck changes its input on every conversion, and its output common mode differs
   by up to 15 mV between levels; whether that explains the difference was not tested.

10. A model built from block decks instead of the whole-stage fit was tried: Cs/Cf, C_OS and
    the injection capacitors from the capacitor deck of the sample, the static error over the
    swing and the dependence on the previous output from 13 held conversions of the pair in its
    flip-around (benches/lib/pair_flip_around.spice), the plates' lag from a ramp conversion, the
    frozen noise from .noise weighted by 4 sin^2(pi f T) for auto-zero with T = 25 ns and referred
    as n (C_sum (1 + Cg/C_OS) + Cg)/Cf (3.24 at typ, Cg = 104 fF from the input node's divider).
    Against the transistor stage core it agreed within 0.101, 0.741 and 0.396 mV at 16 levels
    (typ, slow, fast), and against the transistor sine records within 0.286, 0.781 and 0.505 mV
    rms, conversion by conversion, where 0.1 mV is aimed at. The worst SNDR of five samples was
    55.5, 55.2 and 53.4 dB, with the frozen noise at 201, 123 and 225 uV per side alone limiting
    typ to about 61 dB. At fast the stage's gain is about 0.05 % below the pair deck's, whose
    injection capacitor is a static 150 fF to VCM rather than the CMFB's switched plates, and at
    slow the pair deck's conversions scatter by 1.2 to 1.4 mV a side. A flip-around deck derived
    from stage_core itself, with forced decisions and the ramp conversion, is the likely way to
    meet both; it would cost about 60 s more a run than the pair deck (530 to 590 s for the model
    bench, 220 to 265 s for each spectrum run, against 740 and 359 s). It was built against the
    CMFB of CMFB note 10, which was reverted, and did not land; the model stays as in note 9.

11. With the CMFB preset in the decks' first phi1 (benches note 28) the agreement is 0.080, 0.529
    and 0.216 mV at typ, slow and fast (run build/scratch/model_pre), against 0.074, 0.277 and
    0.207 mV before. At slow the difference falls smoothly across the D = -1 segment, 0.529,
    0.450, 0.308, 0.214 and 0.175 mV at -0.77, -0.68, -0.57, -0.49 and -0.38 V, and stays within
    0.15 mV above it. Twelve start-up clocks in both decks in place of six gave 0.547 mV (run
    model_w12) with the levels deck's output common mode settled from its first level, so it is
    not the decks' start-up; the fit leaves that part of the slow stage's error out. The decks
    keep six clocks.

## Sequencer bench and flow

1. The synchronous count with no upper limit changes no output, so the self-checking bench
   cannot see it. Seven other slips tried on a copy (READY or AMP_EN on the wrong clock, CM_PRESET
   inverted, one synchroniser stage, SLEEP ignored, a synchronously cleared count, READY without
   its asynchronous clear) were each caught. The planted one clears the synchroniser only on a
   clock edge, and the bench counts 1958 failed checks with it.
2. Cores smaller than 55.7 x 56.7 um stopped the flow's power grid (PDN-0185), because the
   platform's TopMetal straps need 53.6 um each way. The die is 92.16 x 94.5 um for about 20
   cells.
3. On the platform's own tracks global and detailed routing took 8 and 10 s. Tracks on the cells'
   grid (0.48 by 0.42 um) and a layer adjustment of 0.3 brought them to 3 and 4 s.
4. The routing and antenna reports are empty when the block is clean, so an empty report alone
   would read as zero. The flow script also checks their counts against the final counts in the
   routing log.
5. Open: the STA check uses the flow's one extraction, with nominal rules, at both corners, not
   worst RC at slow and best at fast.
