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
extracted in its own configuration. The other transistor figures come from schematic simulations
in ngspice, because the stage benches still simulate the schematic pair (see below), and the sndr
and agreement rows from the numpy stage model (model/) with parameters from block simulations at
the same corner and sample. The row figures
come from `make test` (its `signoff run` on signoff/ringamp_pair.toml and signoff/stage.toml) on
a clean clone of this revision with an empty HOME. Both ended SIGNOFF OPEN: every failure is
listed in signoff/pending with its reason.

| row | limit | typ | slow | fast | status |
|---|---|---|---|---|---|
| function_typ: reconstruction error (stage bench) | 1.6 mV | 1.57 | | | met |
| function: the same at every corner | 1.6 mV | 1.57 | 25.5 | 2.34 | missed at slow and fast |
| residue_nonlinearity (linearity bench, held on extracted ringamps; schematic figures) | 0.8 mV | 1.70 | 45.6 | 0.90 | missed |
| residue_nonlinearity_mismatch, 8 samples at slow (schematic) | 0.8 mV | | 35.6 to 45.3 | | missed |
| settling (settling bench) | 1 mV | 0.17 | 81.0 | 2.31 | missed at slow and fast |
| supply_power (power bench) | 1.2 mW | 0.34 | | | met |
| powerdown_current (powerdown bench) | 5 uA | | | 2.12 | met |
| wakeup (wakeup bench, input common mode 50 mV high) | 16 clocks | 11 | no value | 7 | missed at slow, where the stage does not settle |
| ringamp_stability (stability bench) | 0.1 mV | 0.020 | 93.0 | 0.91 | missed at slow and fast |
| cm_loop (cmfb bench) | 10 mV | 9.47 | 30.2 | 10.55 | missed at slow and fast |
| bias_startup (startup bench) | 200 ns | 64 | 75 | 58 | met |
| pair_settling (pair_step bench, extracted pair alone) | 1 mV | 325.5 | 239.3 | 14.0 | missed |
| sndr (spectrum bench, model, worst of 5 samples) | 58 dB min | 50.2 | 25.9 | 56.3 | missed |
| sfdr, stretch (spectrum bench, model, worst of 5 samples) | 70 dB min | 58.3 | 43.6 | 69.4 | missed |
| model_agreement (model bench, model against the schematic stage core) | 0.25 mV | 2.67 | 37.3 | 0.48 | missed |
| logic_bench (logic bench, failed checks, RTL and gates) | 0 | 0 | | | met |
| logic_reset (logic bench, unknown outputs after reset in Icarus) | 0 | 0 | | | met |
| flow_violations (flow bench, routed sequencer) | 0 | 0 | | | met |
| flow_setup_slack, flow_hold_slack (flow bench, slow and fast, 5 % derate) | 0 ns min | 8.88, 0.129 | | | met |

The comparators now sample on PHI1, after the summing-node switch has opened, so the next
stage's comparators no longer kick the residue while it is being held. That brought the typical
reconstruction error from 2.31 mV to 1.57 mV. The ringamps are still the first cut: they stop at
scattered places inside their dead zone, they have a limit cycle at slow, and they cannot take the
wiring of a drawn pair (25 to 31 fF on each internal node, which turns the pair's 0.29 mV
schematic settling into 14 to 325 mV). Three attempts at a ringamp that holds at every corner, a
regulated bias, a resized first cut and a new core sized for the wiring, are recorded in
doc/design_notes.md with their figures. None holds at slow, so the first cut is kept and the rows
that need it stand in signoff/pending. The cm_loop figure at fast went from 6.6 mV in the first
cut to 10.55 mV here: it moved with the later PHI2D and the CMFB amplifier, and every variant that
brought it back made the typical wake-up check fail (design note 19 of the ringamp).

The model solves each side's flip-around charge balance with a residual fitted on twelve
conversions of the stage core with its decisions forced from the bench, and draws what that fit leaves in the differential
residue as a random term (doc/design_notes.md, stage model). That term is the first-cut ringamp's
scattered stops: 1.5 to 2.7 mV rms of residue at typ and 0.4 to 1.1 mV at fast, against the 0.45 mV
of an ideal 10-bit quantiser input-referred. It is why the SNDR reaches only 50.2 dB at typ and
56.3 dB at fast, and why the model agrees with the transistors within 2.67 mV at typ and 0.48 mV
at fast but not within 0.25 mV. At slow the fit follows a limit cycle. The sequencer meets its
rows: 12837 checks on the RTL and as many on the synthesised gates with no failure, no unknown
output after reset, and the routed block with no violation and 8.88 ns of setup and 0.129 ns of
hold slack at the slow and fast Liberty corners with a 5 % derate.

Block figures, schematic unless marked, from `signoff sim` on this revision (the make targets run
the same benches):

| figure | typ | slow | fast | bench |
|---|---|---|---|---|
| comparator decision after STROBE, +/-1 mV overdrive (DR-4) | 1.24 ns | 2.25 ns | 0.88 ns | comparator |
| margin from the slowest decision to PHI2D | 0.54 ns | 0.40 ns | 0.46 ns | comparator |
| comparator thresholds | +200.7 / -197.6 mV | +200.5 / -192.3 mV | +201.1 / -197.8 mV | comparator |
| comparator input load | 183 fF | 186 fF | 170 fF | comparator |
| comparator kick on a 400 fF node through 50 ohm, at PHI1 | 7.8 mV | 4.0 mV | 12.8 mV | comparator |
| held residue against the outputs just before PHI2E (R4-4) | 0.091 mV | 6.89 mV (limit cycle) | 0.035 mV | readout |
| next stage's common-mode kick on the outputs at PHI2E | 34.9 mV | 69.9 mV | 40.1 mV | readout |
| ringamp loop gain at the settled point, first cut | non-inverting (48 dB at -180 deg) | non-inverting (50 dB at -180 deg) | 0.76 MHz, 91 deg | ringamp_loop |
| ringamp closed-loop transfer, first cut, 17 levels | 16 slope sign changes, 10.7 mV from a line | over 30 min, no value | | ringamp_transfer |
| output-stage quiescent current, first cut, 9 levels | 7 to 17 nA | | | ringamp_quiescent |
| sampling switch Ron, both devices | 15.6 ohm | 21.3 ohm | 14.1 ohm | bootstrap |
| largest voltage across a boost-circuit device | 1.31 V | 1.20 V | 1.42 V | bootstrap |
| ringamp pair layout: area, wiring (extracted) | 4831 um2, 465 fF | | | signoff run signoff/ringamp_pair.toml |
| model: fitted Cs/Cf, P and N sides (Cs = Cf drawn) | 0.9997, 1.0033 | 0.969, 0.986 (limit cycle) | 0.9990, 1.0020 | model bench, fit deck |
| model: scatter left in the differential residue, rms | 2.02 mV | 50.2 mV | 0.91 mV | model bench, fit deck |
| model: noise frozen on C_OS, rms, from .noise (estimate) | 122 uV | 97 uV | 145 uV | spectrum bench sample 1, noise deck |
| model: Cs + Cf per side, kT/C sampled on it | 805 fF | 885 fF | 725 fF | spectrum bench sample 1, capacitor deck |
| model: comparator thresholds, delay from PHI1E to PHI1 | +201 / -197 mV, 0.46 ns | +201 / -187 mV, 0.73 ns | +201 / -199 mV, 0.33 ns | model bench, threshold deck |
| time of one whole-stage clock (DR-11) | 12.2 s (305 s for 25 clocks) | 13.4 s | 12.0 s | stage bench in the clean-clone run, one ngspice thread, wall clock (`make cputime` runs it alone) |

The loop-gain and transfer figures marked first cut were taken with the VBP stack's upper diode
at 8 um, before it went to 12 um, and the quiescent currents with the committed 12 um. They are
the reference for a new core. The loop-gain bench fails where the ringamp's return ratio is
non-inverting at low frequency, which is the folded transfer of the DZD loop.

At the crossed corners (sf and fs at 1.08 V, -40 C and 1.32 V, 85 C; ss hot and ff cold at both
supply ends, with res and cap against the transistors) the comparator meets its budget everywhere
(decision 0.82 to 2.02 ns with 0.39 to 0.68 ns to spare, thresholds within 7.8 mV of +/-200 mV),
the clock gaps hold after three delay cells were lengthened and one added, and the bootstrap circuits put 0.07 to
0.10 V more than VDD across one device (the VCM switch up to 0.11 V), the item already open at the
main corners. The bias generator starts within 51 to 76 ns everywhere. The ringamp pair alone
(pair_step, schematic, 0.4 V steps) meets its 1 mV only at fs, 1.32 V, 85 C (0.28 mV). It gives
1.5 and 3.2 mV at ff cold and sf at 1.32 V, and 20 to 41 mV at every corner at 1.08 V, where the
first cut's limit cycle is back, and at ss hot at 1.32 V it loses its operating point. `make
crossed` runs these benches at the eight crossed corners.

The planted faults are caught in the clean-clone run: the bias start-up fault by the start-up row,
the layout fault, in which the gates of each common-centroid group follow A B A B while the
halves sit A B B A (LVS finds 46 NMOS in the layout against 34 in the schematic), the sequencer
fault, whose release synchroniser is cleared only on a clock edge, by the logic_bench row (1958
failed checks), and the feedback-capacitor fault (Cf drawn 16.5 um square against 16.33 um for
Cs) by function_typ. The same capacitor fault must also fail the sndr row, which it moves in the
model. That [[fault]] entry waits in signoff/pending until the sndr row passes without it, because
signoff judges a catch only against a row that passes, and its fifteen spectrum runs would add
about half an hour to CI.

Run times of the row benches in the clean-clone run, one ngspice thread each (a command bench
runs its decks one after another), from their run folders, with eight runs at a time on 8 cores:

| bench | runs | seconds a run |
|---|---|---|
| model (fit deck, thresholds, 16-level stage core) | 3 | 467 to 537 |
| wakeup | 3 | 406 to 478 |
| linearity | 3 corners and 8 samples at slow | 346 to 420 |
| power | 1 | 354 |
| stage | 3 | 300 to 334 |
| cmfb | 3 | 220 to 300 |
| spectrum (capacitors, fit deck, thresholds, Ron, noise, model) | 3 corners x 5 samples | 202 to 278 |
| stability | 3 | 107 to 208 |
| settling | 3 | 115 to 194 |
| powerdown | 1 | 99 |
| flow (stock OpenROAD flow on 2 cores, then STA at slow and fast) | 1 | 63 |
| startup | 3 | 9 to 12 |
| logic | 1 | under 1 |
| pair_step, extracted | 3 | 120 to 183 |

`bash .ci/run` took 40 minutes: the stage's rows 1969 s and its three faults 211 s, the pair's
configuration with DRC, LVS, extraction and its fault about 4 minutes. That is over the 30
minutes aimed at and within the 60 the project accepts. The excess is the model's benches: the
fifteen spectrum runs and three model runs add about 85 thread-minutes, because each one fits the
model again on its own fit deck at its corner and sample (benches share no results). The three
model runs, the eleven linearity runs and the three wake-up runs set the critical path.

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
corners and the timing of one whole-stage clock, which are kept out of CI. `make logic` runs the
sequencer's testbench and reset test (logs in build/logic), `make flow` lays it out with the
stock flow (build/flow, NUM_CORES cores, 2 by default, about a minute), and `make model
CORNER=fast` and `make spectrum CORNER=typ` run the model's command benches at one corner.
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
