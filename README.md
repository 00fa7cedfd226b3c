# handrail-stage

A hard macro on IHP SG13G2: the front 1.5-bit residue stage of a 10-bit, 20 MS/s pipelined
ADC for a microcontroller. The stage samples a 1.6 Vpp differential input on a 1.08 to 1.32 V
supply, compares it with plus and minus a quarter of the reference, and amplifies the residue by
two in a pseudo-differential flip-around MDAC. Each side has its own three-stage ring amplifier,
whose dead-zone degeneration (DZD) devices hold the open-loop gain up as the output swings toward
the rails. Sampling is bootstrapped, the thresholds come from switched capacitors, a
switched-capacitor loop sets the output common mode, and a small sequencer sleeps and wakes the
stage. The datasheet is doc/datasheet.md.

```
 VINP ─[bootstrap_switch]─┬─ Cs ─┐                 ┌─ Cf ─ VOUTP ──▶ next stage
                          └─ Cf ─┤ SUM_P ─C_OS─[ringamp]─┘
 VREFP / VCM / VREFN ─[DAC: PMOS, boosted vcm_switch, NMOS]─ Cs   (amplify phase)
 VINN ─ (mirror image) ─────────────────────────── [ringamp] ─ VOUTN
 VINP,VINN ─[strongarm +Vref/4]─┐  [strongarm -Vref/4]─┐   (both sample on PHI1)
                                └──── dac_logic ───────┴─▶ DH, DL, DAC drives
 [sc_cmfb]       senses VOUTP/VOUTN, injects a common correction into SUM_P and SUM_N
 [ringamp_pair]  both ringamps as one drawn, common-centroid cell (layout/ringamp_pair.py)
 [ringamp_bias]  VBN, VBP, VB1N, VB1P ─▶ both ringamps      [clock_gen]  CLK ─▶ phases
 [wake_sequencer] SLEEP, CLK, RST_N ─▶ BIAS_EN, AMP_EN, CM_PRESET, READY
```

## Ports of residue_stage

| port | direction | function |
|---|---|---|
| VINP, VINN | in | differential input, 1.6 Vpp full scale around VCM |
| VREFP, VREFN | in | references, VREFP - VREFN = 0.8 V |
| VCM | in | common mode, VDD/2 |
| CLK | in | 20 MHz; high samples (phi1), low amplifies (phi2) |
| SLEEP | in | high puts the stage to sleep at once, low wakes it |
| RST_N | in | asynchronous reset, active low |
| VOUTP, VOUTN | out | residue, 2 vin - D Vref, held for the next stage until PHI2E falls |
| DH, DL | out | thermometer decisions, D = DH + DL - 1 |
| READY | out | high from the 15th clock after SLEEP falls |
| VDD, VSS | supply | 1.08 to 1.32 V |

## Results

The ringamp pair is drawn (layout/ringamp_pair.py), DRC clean and LVS matched, and simulated
extracted in its own configuration. The figures below were taken with the schematic pair in the
stage benches, which carries 25 fF of estimated wiring on each of its internal nodes (V1, CP, CN,
GN, G2N), and the other blocks as schematics with their estimated wire loads. signoff/stage.toml
now simulates the extracted pair in every stage bench (see below). The sndr and agreement rows come from the
numpy stage model (model/) with parameters from block simulations at the same corner and sample.
The row figures come from `signoff run` on signoff/stage.toml and signoff/ringamp_pair.toml in a
fresh clone of this revision, the run made before it landed, and the clean-clone CI run of the
same code (`bash .ci/run` with an empty HOME) gave the same figures. The pair's configuration
ended SIGNOFF PASS and the stage's SIGNOFF OPEN: every failure is listed in signoff/pending with
its reason.

| row | limit | typ | slow | fast | status |
|---|---|---|---|---|---|
| function_typ: reconstruction error (stage bench) | 1.6 mV | 0.96 | | | met |
| function: the same at every corner | 1.6 mV | 0.96 | 0.34 | 1.59 | met |
| residue_nonlinearity (linearity bench, schematic; the specification holds it on extracted ringamps) | 0.8 mV | 0.34 | 0.33 | 0.17 | met on the schematic |
| residue_nonlinearity_mismatch, 8 samples at slow (schematic) | 0.8 mV | | 0.20 to 0.51 on seven; no value on sample 4 | | missed: sample 4's operating point does not converge |
| settling after a 0.4 V step (settling bench) | 1 mV | 0.034 | 0.035 | 0.049 | met |
| supply_power (power bench) | 1.2 mW | 0.65 | | | met |
| powerdown_current (powerdown bench) | 5 uA | | | 2.44 | met |
| wakeup (wakeup bench, input common mode 50 mV high) | 16 clocks | 7 | no value | 7 | missed at slow |
| ringamp_stability (stability bench) | 0.1 mV | 0.037 | 0.040 | 0.059 | met |
| cm_loop (cmfb bench) | 10 mV | 8.96 | 5.07 | 7.87 | met |
| bias_startup (startup bench) | 200 ns | 117 | 178 | 62 | met |
| pair_settling (pair_step bench, extracted pair alone; shielded layout, `signoff run` in the work tree) | 1 mV | 0.161 | 0.363 | 0.058 | met |
| sndr (spectrum bench, model, worst of 5 samples) | 58 dB min | 56.9 | 50.2 | 52.8 | missed |
| sfdr, stretch (spectrum bench, model, worst of 5 samples) | 70 dB min | 63.7 | 57.9 | 59.0 | missed |
| model_agreement (model bench, model against the schematic stage core) | 0.25 mV | 0.108 | 2.41 | 0.886 | met at typ, missed at slow and fast |
| logic_bench (logic bench, failed checks, RTL and gates) | 0 | 0 | | | met |
| logic_reset (logic bench, unknown outputs after reset in Icarus) | 0 | 0 | | | met |
| flow_violations (flow bench, routed sequencer) | 0 | 0 | | | met |
| flow_setup_slack, flow_hold_slack (flow bench, slow and fast, 5 % derate) | 0 ns min | 8.88, 0.129 | | | met |

The settling bench also reads residues of +/-0.8 V, the ends of the full scale: 0.15, 0.58 and
0.13 mV at typ, slow and fast, against the plan's aim of 0.2 mV for the ringamp.

The ringamps are the revised ones (doc/plan_changes.md, "Ringamp and its bias"): every current
comes from the bias generator's reference, stage 1 is a bias-enhanced inverter whose NMOS gate is
coupled from the input and tied to the reference mirror in auto-zero, and stage 2 has the AP-CMOS
devices between diode loads that the output stage mirrors. They settle without a limit cycle at
every corner, and the first cut's three failed attempts, this fourth one and two other directions
tried beside it are in doc/design_notes.md. What remains open is recorded there and in
signoff/pending: at slow the wake-up bench, whose input common mode is 50 mV high, finds the late
residues 1 % small, because the CMFB amplifier slews its correction node for the whole of phi2
(ringamp note 29); the open-loop gain is 62 to 64 dB rather than the plan's 67 dB, so the
reconstruction error at fast, 1.59 mV, is a gain error with little margin; and the extracted
pair carries 36 to 55 fF on its internal nodes against the 25 fF designed for (layout note 11).

The drawn pair used to put 24 mV of differential offset on the residue (layout note 9). Its
floating nets now see the same coupling on both sides, and the stage benches simulate it
extracted. These figures come from `signoff sim` runs with `--samples 0` on this configuration:

| bench, extracted pair | typ | slow |
|---|---|---|
| stage: reconstruction error | 1.135 mV | 0.700 mV |
| linearity: nonlinearity | 0.470 mV | 0.531 mV |
| linearity: offset, input-referred | 0.091 mV | 0.029 mV |
| linearity: fitted gain | 1.9942 | 1.9971 |
| settling: 0.4 V step, and at full swing | 0.223 mV, 0.14 mV | 0.451 mV, 2.35 mV |

The same linearity run on the schematic pair at typ gives 0.202 mV, 0.008 mV and 1.9949, and the
table above has the schematic pair's stage and settling figures. Before the change the extracted
pair gave 12.2 mV (typ) and 10.1 mV (slow) of input-referred offset on the linearity bench.

The model solves each side's flip-around charge balance with a residual fitted on twelve
conversions of the stage core with its decisions forced from the bench, each input now inside the
segment of its decision (stage model note 9), and draws what that fit leaves in the differential
residue as a random term. With the revised ringamps that term is 0.22 mV rms at typ, 1.23 mV at slow and 0.64 mV at fast, and the model agrees with the transistor stage core within 0.108 mV at typ, 0.886 mV at fast and 2.41 mV at slow. The worst SNDR of five samples is 56.9 dB at typ, 52.8 dB at fast and 50.2 dB at slow: the ringamps' gain error adds in the D Vref/2 pattern with the capacitor mismatch, and at slow the fit's sides differ by about 1 % in Cs/Cf. The sequencer meets its rows: 12837 checks on the RTL and as
many on the synthesised gates with no failure, no unknown output after reset, and the routed block
with no violation and 8.88 ns of setup and 0.129 ns of hold slack at the slow and fast Liberty
corners with a 5 % derate.

Block figures, schematic unless marked, from `signoff sim` on this revision (the make targets run
the same benches):

| figure | typ | slow | fast | bench |
|---|---|---|---|---|
| comparator decision after STROBE, +/-1 mV overdrive (DR-4) | 1.24 ns | 2.25 ns | 0.88 ns | comparator |
| margin from the slowest decision to PHI2D | 0.54 ns | 0.40 ns | 0.46 ns | comparator |
| comparator thresholds | +200.7 / -197.6 mV | +200.5 / -192.3 mV | +201.1 / -197.8 mV | comparator |
| comparator input load | 183 fF | 186 fF | 170 fF | comparator |
| comparator kick on a 400 fF node through 50 ohm, at PHI1 | 7.8 mV | 4.0 mV | 12.8 mV | comparator |
| held residue against the outputs just before PHI2E (R4-4), first-cut ringamps | 0.091 mV | 6.89 mV (limit cycle) | 0.035 mV | readout |
| next stage's common-mode kick on the outputs at PHI2E, first-cut ringamps | 34.9 mV | 69.9 mV | 40.1 mV | readout |
| ringamp output-stage quiescent current over 9 output levels, against its target I_ref/2 | 2.04 to 2.66 uA (2.59) | 0.66 to 1.08 uA (1.56, R6-1) | 3.97 to 4.73 uA (3.78) | ringamp_quiescent |
| ringamp loop gain and closed-loop transfer | not run on the revised ringamp | | no crossover found in one run (the bench fails) | ringamp_loop, ringamp_transfer |
| ringamp pair alone, 0.4 V steps, schematic with estimated wiring | 0.009 mV | 0.050 mV | 0.010 mV | pair_step |
| sampling switch Ron, both devices | 15.6 ohm | 21.3 ohm | 14.1 ohm | bootstrap |
| largest voltage across a boost-circuit device | 1.31 V | 1.20 V | 1.42 V | bootstrap |
| ringamp pair layout: area, wiring (extracted) | 9216 um2, 931 fF | | | signoff run signoff/ringamp_pair.toml, floating nets shielded (layout note 10) |
| model: fitted Cs/Cf, P and N sides (Cs = Cf drawn) | 1.0028, 0.9968 | 1.0101, 0.9916 | 1.0017, 0.9967 | model bench, fit deck |
| model: scatter left in the differential residue, rms | 0.22 mV | 1.23 mV | 0.64 mV | model bench, fit deck |
| model: noise frozen on C_OS, rms, from .noise (estimate) | 187 uV | 153 uV | 204 uV | spectrum bench sample 1, noise deck |
| model: Cs + Cf per side, kT/C sampled on it | 805 fF | 885 fF | 725 fF | spectrum bench sample 1, capacitor deck |
| model: comparator thresholds, delay from PHI1E to PHI1 | +201 / -197 mV, 0.46 ns | +201 / -187 mV, 0.73 ns | +201 / -199 mV, 0.33 ns | model bench, threshold deck |
| time of one whole-stage clock (DR-11), first-cut ringamps | 12.2 s (305 s for 25 clocks) | 13.4 s | 12.0 s | stage bench in the previous clean-clone run, one ngspice thread, wall clock (`make cputime` runs it alone) |

The first cut's output stage idled at 7 to 17 nA and its loop gain was non-inverting at low
frequency at typ and slow (the folded transfer of its DZD loop). The revised output stage idles
within a factor of 1.3 of its target at typ and 1.4 at fast, and at 0.42 to 0.69 of it at slow,
where the VBP stack runs out of headroom (R6-1). The loop-gain and transfer benches were not rerun
on the revised ringamp.

At the crossed corners (sf and fs at 1.08 V, -40 C and 1.32 V, 85 C; ss hot and ff cold at both
supply ends, with res and cap against the transistors) the comparator meets its budget everywhere
(decision 0.82 to 2.02 ns with 0.39 to 0.68 ns to spare, thresholds within 7.8 mV of +/-200 mV),
the clock gaps hold after three delay cells were lengthened and one added, and the bootstrap circuits put 0.07 to
0.10 V more than VDD across one device (the VCM switch up to 0.11 V), the item already open at the
main corners. These blocks did not change in this revision. The revised ringamp pair alone
(pair_step, schematic with the estimated wiring, 0.4 V steps) gives 0.002 to 0.033 mV at the eight
crossed corners, where the first cut gave 20 to 41 mV at 1.08 V and lost its operating point at ss
hot, and the revised bias generator starts within 98 to 132 ns everywhere. `make
crossed` runs these benches at the eight crossed corners.

The planted faults are caught in the run before landing: the bias start-up fault by the start-up
row (2000 ns and 273 ns against 200 ns), the layout fault, in which the gates of each
common-centroid group follow A B A B while the halves sit A B B A, by LVS, the sequencer fault,
whose release synchroniser is cleared only on a clock edge, by the logic bench, and the
feedback-capacitor fault (Cf drawn 16.5 um square against 16.33 um for Cs) by function_typ
(5.87 mV). The same capacitor fault must also fail the sndr row, which it moves in the
model. That [[fault]] entry waits in signoff/pending until the sndr row passes without it, because
signoff judges a catch only against a row that passes, and its fifteen spectrum runs would add
about half an hour to CI.

Run times of the row benches, one ngspice thread each (a command bench runs its decks one after
another), from their run folders. The previous revision's figures come from its clean-clone CI run
with eight runs at a time on 8 cores. This revision's come from one run of each bench at its
slowest corner while other simulations kept the 8 cores overloaded (load 7 to 10), so they run
high by about 0 to 40 % against the same benches unchanged.

| bench | runs in CI | previous revision, seconds a run | this revision, seconds (corner) |
|---|---|---|---|
| model (fit deck, thresholds, 16-level stage core) | 3 | 522 to 597 | 740 (slow) |
| wakeup | 3 | 510 to 552 | 726 (slow) |
| linearity | 3 corners and 8 samples at slow | 53 to 486 | 578 (slow) |
| power | 1 | 468 | 671 (typ) |
| stage | 3, and 1 for the capacitor fault | 317 to 361 | 416 (slow) |
| spectrum (capacitors, fit deck, thresholds, Ron, noise, model) | 3 corners x 5 samples | 228 to 351 | 359 (slow, sample 1) |
| cmfb | 3 | 267 to 317 | 364 (slow) |
| settling (0.4 V and 0.8 V residues) | 3 | 196 to 246 | 341 (slow) |
| stability | 3 | 136 to 174 | 173 (slow) |
| powerdown | 1 | 160 | 105 (fast) |
| flow (stock OpenROAD flow on 2 cores, then STA at slow and fast) | 1 | 73 | not rerun |
| startup | 3, and 3 for the bias fault | 16 to 19 | 27 (slow) |
| logic | 2 | under 1 | not rerun |
| pair_step, extracted | 3 | 143 to 182 | 304 (slow) |

Summed over its runs, the previous revision's CI took about 284 minutes of one thread, and
`bash .ci/run` took 47 minutes on 8 cores. This revision saves about 25 of those thread-minutes:
the threshold search runs with a 1 ns largest step (about 50 s less in each of the 18 model and
spectrum runs), the sampling deck with 100 ps (10 s less in each spectrum run) and the power-down
bench with 10 ns through its sleep (70 s), and KLU runs the decks with the sequencer about 11 %
faster (the stage bench at typ in 414 s of CPU against 468 s), while it gives the stage-core decks
nothing and slows the extracted pair, which stays on the sparse solver. One CI run therefore takes
about 260 thread-minutes, which is over the 180 that CI allows. The longest run is the model bench
at slow, about 540 s in the previous run's conditions and 740 s in today's, within the 15 minutes
allowed for one run.

Most of the time is in the eleven linearity runs (about 78 thread-minutes), the fifteen spectrum
runs (about 58, four fifths of it in the fit deck), the three wake-up runs (about 27) and the three
model runs (about 26). ngspice spends 92 % of a stage-core run evaluating the devices, the
whole-stage decks need their 1 ns step and their warm-up clocks (doc/design_notes.md, benches notes
16 to 19), and they save only a few nodes each, so what is left to cut is the number of whole-stage
clocks simulated in CI. The linearity run of slow sample 4 stops at its operating point after 53 s.

## Tools

The sign-off needs `signoff`, the project's sign-off command. Its last line is the verdict, and
only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list
(signoff/pending). Besides it the build uses ngspice, Yosys with read_slang, KLayout (the pair's
layout script and picture), Icarus Verilog 13 (iverilog and vvp, for the sequencer's testbench
and reset test), OpenROAD-flow-scripts with OpenROAD in `$FLOW_HOME` (default /opt/orfs/flow,
for the sequencer's layout and its own two-corner STA), the IHP SG13G2 kit under `$PDK_ROOT`, GNU
make and Python 3 with NumPy and pytest (Debian's python3-numpy and python3-pytest, installed by
the build when missing). The datasheet's plots need matplotlib (Debian's python3-matplotlib),
which CI does not use. signoff itself runs KLayout, Magic and netgen for the pair's DRC, LVS and
extraction.

## Set-up and use

On a fresh machine, as root, with the kit under `$PDK_ROOT`:

| command | what it does |
|---|---|
| `make signoff` | builds the sequencer netlist and the pair's layout, runs `signoff run` on every configuration in signoff/, then prints signoff/pending |
| `make test` | the test command: builds, runs the unit tests (pytest), then the same sign-off |

`make comparator`, `make readout CORNER=slow`, `make ringamp-transfer`, `make ringamp-loop`,
`make ringamp-quiescent`, `make crossed` and `make cputime` run the block benches, the crossed
corners and the timing of one whole-stage clock, which are kept out of CI. `make memory` and
`make sine` run two benches of the whole stage core at typ, slow and fast, three runs at a time
(about 15 and 24 minutes). The memory bench converts ten levels each right after -FS and right
after +FS and prints the worst input-referred difference (memory_mv). The sine bench converts
64 samples of a coherent 9.6875 MHz sine at -0.5 dBFS and prints SNDR and SFDR before the
backend's quantisation and through an ideal 9-bit backend. Their figures are in
doc/design_notes.md. `make logic` runs the sequencer's testbench and reset test (logs in
build/logic), `make flow` lays it out with the stock flow (build/flow, NUM_CORES cores, 2 by
default, about a minute), and `make model CORNER=fast` and `make spectrum CORNER=typ` run the
model's command benches at one corner.
`make layout` writes the pair's GDS into build/gds and `make layout-png` redraws
doc/ringamp_pair_layout.png. After `make signoff`, `python3 scripts/datasheet_plots.py` redraws
the datasheet's curves from build/signoff/stage/spec.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one block a file as an ngspice subcircuit; stage_core and residue_stage are the top levels |
| model/ | the numpy stage model, its command benches (model.bench) and its block decks (model/decks) |
| flow/ | the sequencer's stock OpenROAD flow: design files, the script that runs it and its STA |
| layout/ | the ringamp pair's layout script (klayout.db and the kit's PCells) and its picture script |
| rtl/ | the wake-up sequencer in SystemVerilog |
| scripts/ | synthesis of the sequencer to kit cells, the netlist writer and the datasheet's plots |
| benches/ | ngspice decks; benches/lib holds the next-stage load, the references, the tie-cell enables and the pair's flip-around environment shared by pair_step and the ringamp benches; benches/post the measurement scripts; benches/logic the sequencer's Icarus testbenches and their command script |
| signoff/ | the locked limits, the stage's and the pair's sign-off configurations and the pending list; signoff/crossed the crossed-corner configuration, kept out of CI |
| tests/ | unit tests of the scripts; tests/faults the planted faults |
| doc/ | the datasheet with its plots, design notes, the design review, the changes to the plan and the pair's layout picture |
