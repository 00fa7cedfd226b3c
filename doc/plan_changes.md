# Changes to the plan

The stage follows the plan of the residue stage (architecture, clocking, budgets and verification)
with the changes below. Each was made before the circuits it affects were simulated as a whole.

## Wake-up and READY

The sequencer counts clocks after the two-flip-flop release synchroniser. BIAS_EN rises at the
second clock after SLEEP falls. AMP_EN rises, and CM_PRESET falls, four clocks later, at clock 6,
so the first conversion is at clock 7. READY rises at clock 15, after eight conversions in which
the common-mode loop settles from its preset. This is later than the clock 9 of the plan and
still within the 16 clocks that the specification allows.

| clock after SLEEP falls | event |
|---|---|
| 1 | first synchroniser flip-flop set |
| 2 | BIAS_EN |
| 6 | AMP_EN, CM_PRESET released |
| 7 | first residue |
| 15 | READY |

SLEEP high or RST_N low clears every flip-flop through its asynchronous reset, so BIAS_EN,
AMP_EN and READY fall and CM_PRESET rises without a clock. The wake-up bench runs with the input
common mode 50 mV high, and its figure fails when READY rises before every later residue is within
1 mV of its steady state, when READY never rises, or when the late residues are off the ideal
transfer by more than the function row's error.

## Comparator threshold network

Each comparator samples its input on the bottom plates of its own capacitors, C1 of 28 fF a side
(two 3 um cap_cmim units). While PHI1 is high the gate nodes are held at VDD and the bottom plates
track the inputs through an NMOS of 0.3 um and a short PMOS. PHI1 falling opens the gate switches,
which fixes the charge, then the input switches open, the bottom plates are pulled to VSS, and a
single unit C2 steps from VCM to VREFN on GP. Pulling the plates to VSS inverts the input at the
gates, so GP is the gate whose plates sample INN, and GP - GN rises with INP - INN. That leaves a
threshold of (VCM - VREFN) C2/C1 = Vref/4, set by a capacitor ratio alone, and the strobe is
released only once the step is in. The -Vref/4 comparator is the same cell with VREFP and VREFN
swapped. C2 on the negative gate is held at VREFN through copies of the step switches, so both
gates see the same impedance when the tail turns on.

The comparators therefore sample on PHI1, 0.32 to 0.71 ns after PHI1E has fixed the residue on the
summing nodes (clock_gen bench, fast to slow), and their switching charge lands on a node whose
charge is already held. Each input is loaded by 36 to 39 fF (3 x 3 um units, two for C1 and one
for C2). PHI2D rises a dlygate4sd3 after PHI2 and falls with it, 0.45 to 0.61 ns after the
slowest decision with 1 mV of overdrive (comparator bench), so the ringamps run 0.43 to 0.56 ns
later than in the first cut.

The decisions are taken into two flip-flops of dac_logic at the rising edge of PHI2D. An
undecided comparator leaves both outputs low, which gives DH = 0 and DL = 1, so D = 0. The DAC
drives open a delay cell after PHI2D rises and close with it.

## DAC

Cs always goes to VCM through the boosted switch (vcm_switch) for D = 0. The option of shorting
the two Cs bottom plates is dropped, because it made the output common mode depend on D.

## Common-mode feedback

sc_cmfb senses the output common mode at the end of amplification on two 73.5 fF capacitors. In
phi1 their charge goes to the virtual ground of an integrator, a five-transistor OTA with a 73.5 fF
integrating capacitor, which adds twice the sensed error to the correction voltage every clock.
The correction is injected into both summing nodes through 150 fF capacitors whose far plates
move from VCM to the correction voltage in phi2. The loop gain is about 0.75 a clock. The
injection capacitors lower beta from about 0.47 to about 0.40. CM_PRESET shorts the integrating
capacitor and turns the OTA off.

## Ringamp enable

The ringamps run from the DAC drive window of dac_logic (output RUN), which opens a delay cell
after PHI2D, so the loop never starts against a floating Cs. Each ringamp holds its output at VCM
until it runs, because Cf lands on the output at PHI2.

## Verification

One whole-stage clock (residue_stage with the sequencer, next-stage load and references) costs
about 17 s of CPU at typical: the stage bench simulates 25 clocks in 430 s. The longest deck, the
wake-up bench, simulates 45 clocks. signoff runs the decks in parallel on the machine's cores.

The stability figure is the worst peak-to-peak of VOUTP, VOUTN and their difference over the
last 20 ns of a ten times longer amplification, at residues of zero, +0.4 V and about +/-0.76 V.
The cmfb bench changes D on every conversion while the input common mode steps by +50 mV and
back. In the stage, linearity and settling benches the next stage is a copy of the core with 200 fF
Cs and Cf, on its own clock generator from the inverted CLK, so its Cs plates sit at its DAC level
and its Cf plates at its own residue when it starts to sample, and its comparators' plates at VSS.
The linearity levels come in a shuffled order with both full-scale jumps, and the settling bench
adds a 0.4 V step from a residue of 0 and full-scale residues after the opposite full scale. The
other whole-stage benches load the stage with the input network of a stage scaled by two
(bootstrap switches, 200 fF capacitors, a summing-node reset switch and two comparators),
sampling on this stage's PHI2E.

## Stage model

The plan takes the ringamp's static transfer from the closed-loop DC transfer bench and its
settling from the step response. On the first cut the transfer bench runs over 30 minutes at slow,
where the limit cycle sets the time step, and a fault reruns the spectrum row at every corner and
sample. The model therefore takes both from one fit deck (model/decks/mdac.sp) at the stage's
own timing: twelve conversions of the stage core itself with its decisions forced from the bench,
four residues a segment, with the next stage as load. Each side is fitted as vout = v + (Cs/Cf) (v - vdac) + error(vout), so the error at
the end of amplification holds the finite and output-dependent gain and the settling from VCM
together. What the fit leaves in the differential residue is drawn as a random term. The fit
deck's netlist is derived from circuits/stage_core.spice, and the capacitor, sampling and noise
decks read their capacitor sizes from it, so a change there reaches the model.

The frozen auto-zero noise is taken from .noise with the ringamps in auto-zero and the summing
nodes reset. The ringamp's noise during amplification is left out, because a ringamp that has
settled in its dead zone has its output stage off, and ngspice has no periodic noise analysis to
show what it adds before then.

## Ringamp and its bias

The first cut's dead zone came from diode stacks that did not fit in 1.08 V at ss, -40 C, and
its internal stages sat in weak inversion at mid-rail while its output devices switched fully on,
so at slow the output slewed faster than the first stage could turn round and the loop
limit-cycled. The revised ringamp takes every current from the bias generator's reference I_ref
(the beta-multiplier core with rsil, about 10 uA at typ), so the ratio of its internal poles to
its output's slew and bandwidth follows the reference rather than the thresholds. The plan's
replica loop for the dead zone is replaced by mirrors, and the AP devices now stand between diode
loads.

| stage | devices | current at the auto-zero point |
|---|---|---|
| 1 | PMOS 32/0.25 um on IN; NMOS 16/0.25 um on GN, coupled from IN by 150 fF and tied to VB1N in auto-zero | 16 I_ref |
| 2 | PMOS 12/0.25 um on V1; NMOS 6/0.25 um on G2N, coupled from V1 by 96 fF and tied to VB1N in auto-zero; AP NMOS 8/0.5 um on VBN and PMOS 16/0.25 um on VBP between CP and CN; diode loads PMOS 16/0.35 um on CP and NMOS 4/0.35 um on CN | 6 I_ref, 2 I_ref in each load |
| 3 | PMOS 4/0.35 um on CP and NMOS 1/0.35 um on CN, a quarter of the loads, with a head (PMOS 32/0.25 um on VB1P) and a tail (NMOS 16/0.25 um on VB1N) behind EN switches | I_ref/2 |

In auto-zero IN is shorted to V1, so the stage-1 PMOS is diode-connected and carries what the
NMOS mirror sets, and C_OS stores the trip point as before. In amplification the input moves the
PMOS gate directly and the NMOS gate through its coupling, about 0.7 of it. The diode loads hold
CP and CN one gate-source voltage from their rails, keep both nodes' poles fast and stage 2's gain
near 1.7, so the approach to the final value is linear rather than a relay's. VBN and VBP
come from class-AB stacks in the bias generator, each a copy of half a load under a copy of a
quarter of an AP device, fed by I_ref, so that at balance each load carries 2 I_ref, each AP
device 4 I_ref and the output stage I_ref/2 at every corner. The 1:4 load mirror, not the head and tail, sets the slewing
current, so I_ref sets the slew rate. The head and tail cut the output stage off outside EN. The DZD devices
stay as in the first cut. Every bias line carries 0.3 pF of cap_cmim.

In sleep, IN is pulled to VDD, V1, CN, GN and G2N to VSS and CP to VDD, and the bias generator
clamps its lines. The pulls on IN, GN and G2N are of minimum width, because those nodes float
behind their capacitors while the ringamp runs and a wider pull's leakage ramped both outputs at
fast. The pair and bias draw about 0.25 mW more than the first cut at typ.
