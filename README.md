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
| RST_N | in | asynchronous reset, active low; hold it low, or SLEEP high, while the supply comes up and until CLK runs |
| VOUTP, VOUTN | out | residue, 2 vin - D Vref, held for the next stage until PHI2E falls |
| DH, DL | out | thermometer decisions, D = DH + DL - 1 |
| READY | out | high from the 15th clock after SLEEP falls |
| VDD, VSS | supply | 1.08 to 1.32 V |

## Results

The ringamp pair is drawn (layout/ringamp_pair.py), DRC clean and LVS matched, and simulated
extracted in its own configuration. The stage benches simulate the schematic pair, which carries
25 fF of estimated wiring on each of its internal nodes (V1, CP, CN, GN, G2N), and the other blocks
as schematics with their estimated wire loads. The sndr and agreement rows come from the numpy
stage model (model/) with parameters from block simulations at the same corner and sample. Every
figure below comes from the clean-clone CI run of this revision (`bash .ci/run` with an empty HOME,
@CI_TIME@ on 8 cores), which ended SIGNOFF PASS for the pair's configuration and SIGNOFF OPEN for
the stage's: every failure is listed in signoff/pending with its reason.

| row | limit | typ | slow | fast | status |
|---|---|---|---|---|---|
| function_typ: reconstruction error (stage bench) | 1.6 mV | 0.963 | | | met |
| function: the same at every corner | 1.6 mV | 0.963 | 0.344 | 1.586 | met |
| residue_nonlinearity (linearity bench, schematic; the specification holds it on extracted ringamps) | 0.8 mV | 0.218 | 0.327 | 0.120 | met on the schematic |
| residue_nonlinearity_mismatch, 8 samples at slow (schematic) | 0.8 mV | | 0.17 to 0.51 on seven, 0.856 on sample 1 | | missed on sample 1 |
| settling after a 0.4 V step (settling bench) | 1 mV | 0.034 | 0.035 | 0.049 | met |
| supply_power (power bench) | 1.2 mW | 0.649 | | | met |
| powerdown_current (powerdown bench) | 5 uA | | | 2.44 | met |
| wakeup (wakeup bench, input common mode 50 mV high) | 16 clocks | 7 | no value | 7 | missed at slow |
| ringamp_stability (stability bench) | 0.1 mV | 0.037 | 0.039 | 0.058 | met |
| cm_loop (cmfb bench) | 10 mV | 8.98 | 5.07 | 7.87 | met |
| bias_startup (startup bench) | 200 ns | 117 | 178 | 62 | met |
| pair_settling (pair_step bench, extracted pair alone) | 1 mV | 0.161 | 0.363 | 0.058 | met |
| sndr (spectrum bench, model, worst of 5 samples) | 58 dB min | 56.9 | 50.2 (no value on sample 3) | 52.7 | missed |
| sfdr, stretch (spectrum bench, model, worst of 5 samples) | 70 dB min | 63.7 | 57.9 | 58.9 | missed |
| model_agreement (model bench, model against the schematic stage core) | 0.25 mV | 0.109 | 2.41 | 0.895 | met at typ, missed at slow and fast |
| logic_bench (logic bench, failed checks, RTL and gates) | 0 | 0 | | | met |
| logic_reset (logic bench, unknown outputs after reset in Icarus) | 0 | 0 | | | met |
| flow_violations (flow bench, routed sequencer) | 0 | 0 | | | met |
| flow_setup_slack, flow_hold_slack (flow bench, slow and fast, 5 % derate) | 0 ns min | 8.88, 0.129 | | | met |

With the input held over many conversions, the settling bench also reads residues of +/-0.8 V,
the ends of the full scale: 0.152, 0.578 and 0.130 mV at typ, slow and fast, against the plan's
aim of 0.2 mV for the ringamp. After a full-scale residue of the opposite sign, a full-scale
residue does not settle within the amplify phase at any corner. The linearity bench prints the
fit's gain and input-referred offset beside the nonlinearity: the residue gain is 1.9945, 1.9970 and 1.9915 at typ,
slow and fast, so it is 0.28, 0.15 and 0.43 % short of 2 against the plan's 0.1 %.

The ringamps are the revised ones (doc/plan_changes.md, "Ringamp and its bias"): every current
comes from the bias generator's reference, stage 1 is a bias-enhanced inverter whose NMOS gate is
coupled from the input and tied to the reference mirror in auto-zero, and stage 2 has the AP-CMOS
devices between diode loads that the output stage mirrors. They settle without a limit cycle at
every corner. The plan's targets for the ringamp beyond the rows are not met yet, and each stands
in signoff/pending with its figure:

| plan target | typ | slow | fast | aim | bench |
|---|---|---|---|---|---|
| residue gain short of 2 | 0.28 % | 0.15 % | 0.43 % | 0.1 % | linearity (CI run) |
| dependence on the previous conversion, input-referred | 0.099 mV | 2.23 mV | 0.92 mV | 0.10 mV | `make memory` |
| coherent 9.6875 MHz sine, 64 conversions: SNDR, SFDR before the backend | 63.5, 65.2 dB | 62.2, 64.2 dB | 57.1, 58.2 dB | 65, 72 dB | `make sine` |
| the same through an ideal 9-bit backend | 60.4, 66.4 dB | 59.4, 65.1 dB | 56.3, 58.2 dB | | `make sine` |
| noise frozen on the ringamp input, per side (.noise from 1 kHz, estimate) | 187 uV | | | about 80 uV | noise deck |

The memory and sine figures come from the make targets on this circuit (schematic, design notes
benches 16 and 17), the noise from the model's noise deck. Output devices and loads at 0.5 um
brought the gain error to 0.20, 0.11 and 0.29 %, but the stage bench then found no operating point
at slow, so that change was not kept (ringamp notes 31 to 37). A CMFB whose far plates are moved by
the references in phi2 woke the stage at slow in 12 clocks, but the first conversions of the
linearity bench at slow then came 2.4 to 7.2 mV off while the output common mode settled from its
start, so it was reverted (CMFB notes 9 and 10, review R8).

The drawn pair used to put 24 mV of differential offset on the residue (layout note 7). Its
floating nets now lie between shields on VSS with the same spans and crossings as their twins, so
the worst difference in coupling between the two sides fell from 2.69 to 1.07 fF
(scripts/pair_coupling.py on the extracted netlist), and with the extracted pair in the stage the
linearity bench's input-referred offset is 0.09 mV at typ and 0.03 mV at slow, down from 12.2 and
10.1 mV (layout notes 9 and 10, `signoff sim` runs). The stage benches stay on the schematic pair,
because the redrawn pair carries 36 to 55 fF on its internal nodes, and with it the reconstruction
error at fast is 2.31 mV against the function row's 1.6 mV (layout note 11, pending item
stage_extracted_pair).

The model solves each side's flip-around charge balance with a residual fitted on twelve
conversions of the stage core with its decisions forced from the bench, each input now inside the
segment of its decision (stage model note 9), and draws what that fit leaves in the differential
residue as a random term. With the revised ringamps that term is 0.22 mV rms at typ, 1.23 mV at slow and 0.64 mV at fast, and the model agrees with the transistor stage core within 0.109 mV at typ, 0.895 mV at fast and 2.41 mV at slow. The worst SNDR of five samples is 56.9 dB at typ, 52.7 dB at fast and 50.2 dB at slow (four samples there: the threshold search of slow sample 3 stops at 'timestep too small'): the ringamps' gain error adds in the D Vref/2 pattern with the capacitor mismatch, and at slow the fit's sides differ by about 1 % in Cs/Cf. The sequencer meets its rows: 12837 checks on the RTL and as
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

The planted faults are caught in the clean-clone CI run: the bias start-up fault by the start-up
row (2000 ns and 273 ns against 200 ns), the layout fault, in which the gates of each
common-centroid group follow A B A B while the halves sit A B B A, by LVS, the sequencer fault,
whose release synchroniser is cleared only on a clock edge, by the logic bench, and the
feedback-capacitor fault (Cf drawn 16.5 um square against 16.33 um for Cs) by function_typ
(5.87 mV). The same capacitor fault must also fail the sndr row, which it moves in the
model. That [[fault]] entry waits in signoff/pending until the sndr row passes without it, because
signoff judges a catch only against a row that passes, and its fifteen spectrum runs would add
about half an hour to CI.

Run times of the row benches in the clean-clone CI run of this revision, one ngspice thread each
(a command bench runs its decks one after another), from their run folders. For its first 40
minutes that run shared the 8 cores with other simulations (load up to 16), so the linearity,
stage, wake-up and settling runs took up to twice their usual time; the benches that ran after
that (spectrum, model, cmfb, stability) show the machine's normal speed.

| bench | runs in CI | seconds a run |
|---|---|---|
| linearity | 3 corners and 8 samples at slow | 559 to 1050 (shared machine) |
| stage | 3, and 1 for the capacitor fault | 823 to 845 (shared machine) |
| wakeup | 3 | 625 to 686 (shared machine) |
| model (fit deck, thresholds, 16-level stage core) | 3 | 581 to 652 |
| power | 1 | 491 (shared machine) |
| cmfb | 3 | 313 to 328 |
| settling (0.4 V and 0.8 V residues) | 3 | 294 to 312 (shared machine) |
| spectrum (capacitors, fit deck, thresholds, Ron, noise, model) | 3 corners x 5 samples | 271 to 343 |
| stability | 3 | 161 to 181 |
| flow (stock OpenROAD flow on 2 cores, then STA at slow and fast) | 1 | 100 |
| powerdown | 1 | 82 |
| startup | 3, and 3 for the bias fault | 24 to 26 |
| logic | 1, and 1 for the sequencer fault | under 2 |
| pair_step, extracted | 3 | 473 to 486 (shared machine) |

`bash .ci/run` took 69 minutes: the stage's rows 3170 s and its three faults 393 s, the pair's
configuration with DRC, LVS, extraction, its row and its fault about 10 minutes. The runs add up
to about 430 minutes of one thread on the shared machine. On a quiet machine the previous
revision's runs added up to about 284, and this revision saves about 25 of those: the threshold
search runs with a 1 ns largest step, the sampling deck with 100 ps, the power-down bench with
10 ns through its sleep, and the stage's configuration uses KLU, which runs the decks with the
sequencer about 11 % faster (benches notes 20 to 22). That leaves about 260 thread-minutes, over the
180 that one CI run may take, and a CI machine with 2 cores would need about 130 minutes against
its 120-minute stop (pending item ci_time). Most of the time is in the eleven linearity runs, the
fifteen spectrum runs (four fifths of each in the model's whole-stage fit deck), the wake-up runs
and the model runs. The whole-stage decks need their 1 ns step and their warm-up clocks (benches
notes 21 and 23), so what is left to cut is the number of whole-stage clocks in CI, above all a
model whose parameters come from cheaper block decks (stage model note 10).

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
| `make signoff` | builds the sequencer netlist, the next stage's copy of the core and the pair's layout, runs `signoff run` on every configuration in signoff/ at once (logs in build/NAME.signoff.log, printed at the end), then prints signoff/pending |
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
| benches/ | ngspice decks; benches/lib holds the next-stage loads (the input network alone, and the driven next stage built from the core by the Makefile), the references, the tie-cell enables and the pair's flip-around environment shared by pair_step and the ringamp benches; benches/post the measurement scripts; benches/logic the sequencer's Icarus testbenches and their command script |
| signoff/ | the locked limits, the stage's and the pair's sign-off configurations, the stage's rows at ss, 1.08 V, 85 C (slow_hot.toml) and the pending list; signoff/crossed the crossed-corner block benches, kept out of CI |
| tests/ | unit tests of the scripts; tests/faults the planted faults |
| doc/ | the datasheet with its plots, design notes, the design review, the changes to the plan and the pair's layout picture |
