# handrail-stage: 1.5-bit ringamp residue stage for IHP SG13G2

handrail-stage is the front stage of a 10-bit, 20 MS/s pipelined ADC, delivered as a hard macro
for IHP SG13G2 on the 1.2 V core devices. It samples a 1.6 Vpp differential input, decides
D = -1, 0 or +1 against plus and minus a quarter of the reference, and hands the residue
2 vin - D Vref to the next stage. The MDAC is a pseudo-differential flip-around with 400 fF
sampling and feedback capacitors per side, amplified by one three-stage ring amplifier per side
with dead-zone degeneration. Sampling is bootstrapped, the comparators are StrongARM latches with
capacitor-ratio thresholds, a switched-capacitor loop sets the output common mode, and a small
synthesised sequencer sleeps and wakes the stage.

Every stage bench simulates the drawn ringamp pair extracted. With a changing input and a real
next stage, the stage settles every residue within the amplify phase at every corner, full-scale
jumps of the opposite sign included, and meets its power, power-down, settling, stability and
common-mode rows and its nonlinearity rows at every corner, on every slow mismatch sample and
with each level right after the opposite full scale. The reconstruction error misses its 1.6 mV
at typ, at fast and at ss, 1.08 V, 85 C, because the drawn pair's residue gain is 0.4 to 0.7 %
short of 2. The wake-up row at slow and the model's rows are not met either. Those rows are
listed as open below, with their figures.

## Results

Figures come from the clean-clone CI run of 7656abf (`signoff run` on signoff/stage.toml,
signoff/slow_hot.toml and signoff/ringamp_pair.toml), whose circuits and benches are those of
this revision. "Extracted pair" is a transistor simulation of the stage with the drawn ringamp
pair extracted and the other blocks as schematics with estimated wire loads, "schematic" one with
every block as a schematic, and "model" the numpy stage model with parameters from block
simulations at the same corner.

| row | limit | typ | slow | fast | source | status |
|---|---|---|---|---|---|---|
| function_typ: reconstruction error | 1.6 mV | 1.95 |  |  | extracted pair | missed |
| function: the same at every corner | 1.6 mV | 1.95 | 1.36 | 2.64 | extracted pair | missed at typ and fast |
| residue_nonlinearity, 33 levels in a shuffled order | 0.8 mV | 0.075 | 0.348 | 0.128 | extracted pair | met |
| residue_nonlinearity_order, each level after the opposite full scale | 0.8 mV | 0.083 | 0.594 | 0.223 | extracted pair | met |
| residue_nonlinearity_mismatch, 8 samples at slow | 0.8 mV |  | 0.412, 0.381, 0.490, 0.424, 0.353, 0.529, 0.440, 0.490 |  | extracted pair | met |
| settling after a 0.4 V step, from a residue of 0 and held | 1 mV | 0.045 | 0.067 | 0.058 | extracted pair | met |
| full-scale residues, held and after the opposite full scale |  | 0.037 | 0.156 | 0.079 | extracted pair |  |
| supply_power | 1.2 mW | 1.043 |  |  | extracted pair | met |
| powerdown_current | 5 uA |  |  | 2.51 | extracted pair | met |
| wakeup (input common mode 50 mV high) | 16 clocks | 7 | no value | 7 | extracted pair | missed at slow |
| ringamp_stability, differential peak-to-peak | 0.1 mV | 0.0006 | 0.0012 | 0.0017 | extracted pair | met |
| cm_loop | 10 mV | 9.14 | 4.09 | 8.00 | extracted pair | met |
| bias_startup | 200 ns | 84 | 116 | 57 | schematic | met |
| sndr (model, worst of 5 samples) | 58 dB min | 56.1 | 57.6 | 54.1 | model | missed at every corner |
| sfdr, stretch (model, worst of 5 samples) | 70 dB min | 61.4 | 68.1 | 58.1 | model | missed at every corner |
| model_agreement (model against the extracted stage core) | 0.25 mV | 0.105 | 0.529 | 0.143 | model and extracted pair | missed at slow |
| logic_bench, logic_reset (failed checks, unknown outputs after reset) | 0 | 0, 0 |  |  | RTL and gate netlist | met |
| flow_violations (routed sequencer) | 0 | 0 |  |  | routed sequencer | met |
| flow_setup_slack, flow_hold_slack (slow and fast, 5 % derate) | 0 ns min | 8.88, 0.129 |  |  | routed sequencer | met |
| pair_settling (drawn pair alone, extracted; signoff/ringamp_pair.toml) | 1 mV | 0.020 | 0.102 | 0.017 | extracted, pair alone | met |

A full-scale residue settles within the amplify phase after a full-scale residue of the opposite
sign: the full-scale row gives the worst of both signs, held and after the opposite full scale,
against the value that a ten times longer amplification reaches. The function rows miss on the
drawn pair's gain, which the linearity bench fits at 1.9900, 1.9927 and 1.9869 (typ, slow, fast).
The wake-up row at slow is taken up under Wake-up and sleep.

At ss, 1.08 V, 85 C with worst-case passives (signoff/slow_hot.toml), where the bias current and
the slew are lowest (extracted pair):

| row | limit | ss, 1.08 V, 85 C | status |
|---|---|---|---|
| function: reconstruction error | 1.6 mV | 1.92 | missed, gain fitted at 1.9893 |
| residue_nonlinearity, 33 levels in a shuffled order | 0.8 mV | 0.274 | met |
| residue_nonlinearity_order, each level after the opposite full scale | 0.8 mV | 0.206 | met |
| settling after a 0.4 V step, from a residue of 0 and held | 1 mV | 0.158 | met |
| full-scale residues, held and after the opposite full scale |  | 0.346 |  |

The corners are tt, 1.2 V, 27 C (typ), ss, 1.08 V, -40 C with worst-case passives (slow) and
ff, 1.32 V, 85 C with best-case passives (fast). VCM is VDD/2 and VREFP - VREFN is 0.8 V.

## Ports

| port | direction | function |
|---|---|---|
| VINP, VINN | in | differential input, 1.6 Vpp full scale about VCM, 50 ohm source assumed |
| VREFP, VREFN | in | references, VCM +/- 0.4 V; no DC current is drawn |
| VCM | in | common mode, VDD/2 |
| CLK | in | 20 MHz, 50 % duty; high samples (phi1), low amplifies (phi2) |
| SLEEP | in | high puts the stage to sleep at once; falling starts the wake-up sequence |
| RST_N | in | asynchronous reset, active low; hold it low, or SLEEP high, while the supply comes up and until CLK runs |
| VOUTP, VOUTN | out | residue per side, valid to the next stage when its PHI2E falls |
| DH, DL | out | thermometer decisions, D = DH + DL - 1, updated at PHI2D |
| READY | out | high once the common-mode loop has settled after a wake-up |
| VDD, VSS | supply | 1.08 to 1.32 V |

The outputs drive the next stage's sampling network directly: 200 fF sampling and 200 fF feedback
capacitors behind a bootstrapped switch, two comparator inputs of 36 to 39 fF, and about 35 fF
of wiring per side.

## Timing

CLK rising starts phi1. The summing nodes open on PHI1E, the comparators and the bottom plates
sample on PHI1, and the ringamps amplify in phi2. The next stage takes the residue when this
stage's PHI2E falls, which is also the end of amplification. Gaps between the internal phases,
from the clock_gen bench (schematic):

| from CLK edge or phase | to | typ | slow | fast |
|---|---|---|---|---|
| CLK falling | PHI1E falling | 0.18 ns | 0.27 ns | 0.13 ns |
| PHI1E falling | STROBE | 0.24 ns | 0.41 ns | 0.16 ns |
| PHI1E falling | PHI1 falling | 0.45 ns | 0.71 ns | 0.32 ns |
| PHI1 falling | PHI2 rising | 0.91 ns | 1.40 ns | 0.68 ns |
| STROBE | PHI2D rising | 1.71 ns | 2.57 ns | 1.30 ns |
| CLK rising | PHI2E falling | 0.16 ns | 0.25 ns | 0.11 ns |
| PHI2E falling | PHI2 falling | 0.62 ns | 0.89 ns | 0.48 ns |
| PHI2 falling | PHI1 rising | 0.82 ns | 1.21 ns | 0.62 ns |

A comparator decides within 2.25 ns of STROBE at slow with 1 mV of overdrive, which leaves 0.40 ns
before PHI2D captures the decision.

## Wake-up and sleep

SLEEP high or RST_N low clears the sequencer's flip-flops through their asynchronous resets, so
the bias turns off, the ringamps go to their sleep state and READY falls even if CLK stops on the
same edge. Only the release is synchronised. The flip-flops have no power-on reset, so RST_N
must be held low, or SLEEP high, while the supply comes up and until CLK runs. Otherwise the
count can start past its AMP_EN value, and READY then rises with the ringamps stopped. Clocks
are counted as CLK rising edges after SLEEP falls:

| clock | event |
|---|---|
| 1 | first synchroniser flip-flop set |
| 2 | BIAS_EN, the bias generator starts (58 to 75 ns) |
| 6 | AMP_EN rises and CM_PRESET falls, the ringamps and the CMFB run |
| 7 | first residue |
| 15 | READY, after eight conversions of common-mode settling |

The wake-up bench wakes the stage with the input common mode 50 mV high and counts the clocks to
the first residue from which every later one is within 1 mV of its steady state: 7 clocks at typ
and at fast. At slow the late residues are off the ideal transfer, because the common-mode
loop's amplifier slews its correction for the whole amplify phase, so the bench gives no figure
there.

![Wake-up at typ](wakeup.png)

## Power

| condition | figure | bench |
|---|---|---|
| running at typ, 1.2 V, 27 C, 16 conversions of a near full-scale sine | 1.043 mW | power |
| asleep at fast, 1.32 V, 85 C, clock stopped, sequencer included | 2.51 uA | powerdown |

The benches run with the simulator's 10 Gohm shunt (rshunt = 1e10, 100 pS from every node to
ground), which the floating gate nodes of the comparators' threshold networks and of the ringamps
need for an operating point. At 1.32 V that is up to about 0.13 nA a node, so it is included in
the sleep figure.

## Curves

![Residue transfer at typ](residue_transfer.png)

![Residue nonlinearity at the three corners](nonlinearity.png)

![Settling to a +0.4 V residue at typ](settling.png)

![Model spectrum at the worst sample](spectrum.png)

## Layout of the ringamp pair

Both ringamps are drawn as one common-centroid cell (layout/ringamp_pair.py): every matched
device is split in two and placed A B B A, with dummies at the row ends and guard rings, and the
four coupling capacitors sit in a row between the NMOS and PMOS blocks over a Metal4 shield. It
is DRC clean and LVS matched, 8563 um2 with 931 fF of extracted wiring, and the extracted pair
meets its settling row. The floating gate nets of each side lie between shields on VSS, and each
has the same track spans and trunk height as its twin, so the two sides see the same coupling.
Every stage bench simulates the extracted pair. Its internal nodes carry 40 to 55 fF of wiring
against the 25 fF that the schematic estimates, and that is where its gain goes.

![Ringamp pair layout](ringamp_pair_layout.png)

The plots are drawn by scripts/datasheet_plots.py from the run folders of the CI run of 7656abf
(`signoff run signoff/stage.toml`), and the layout picture by `make layout-png`.
