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

The ringamp pair is drawn (layout/ringamp_pair.py), DRC clean and LVS matched, and every stage
bench simulates it extracted. The other blocks are schematics with their estimated wire loads. In
the stage, linearity, linearity_order and settling benches the next stage is a copy of the core
with 200 fF Cs and Cf on its own clock generator from the inverted CLK, so each amplification
starts as it does in the pipeline: that stage's Cs plates at its DAC level, its Cf plates at its
own residue and its comparators' plates at VSS. The linearity bench converts its 33 levels in a
shuffled order with both full-scale jumps, the linearity_order bench converts each of 25 levels
right after the opposite full scale, and the stage bench converts each of its nine levels once,
with both jumps. The other whole-stage benches load the stage with the next stage's input network
alone. The sndr and agreement rows come from the numpy stage model (model/) with parameters from
block simulations at the same corner and sample. The figures come from the clean-clone CI run of
7656abf (`bash .ci/run` with an empty HOME on 8 cores, 57 minutes), whose circuits and benches
are those of this revision. It ended SIGNOFF PASS for the pair's configuration and SIGNOFF OPEN
for the stage's and the ss-hot one: every failure is listed in signoff/pending with its reason.

| row | limit | typ | slow | fast | source | status |
|---|---|---|---|---|---|---|
| function_typ: reconstruction error (stage bench) | 1.6 mV | 1.95 | | | extracted pair | missed |
| function: the same at every corner | 1.6 mV | 1.95 | 1.36 | 2.64 | extracted pair | missed at typ and fast |
| residue_nonlinearity (linearity bench) | 0.8 mV | 0.075 | 0.348 | 0.128 | extracted pair | met |
| residue_nonlinearity_order (linearity_order bench) | 0.8 mV | 0.083 | 0.594 | 0.223 | extracted pair | met |
| residue_nonlinearity_mismatch, 8 samples at slow (linearity bench) | 0.8 mV | | 0.412, 0.381, 0.490, 0.424, 0.353, 0.529, 0.440, 0.490 | | extracted pair | met |
| settling after a 0.4 V step, from a residue of 0 and held (settling bench) | 1 mV | 0.045 | 0.067 | 0.058 | extracted pair | met |
| full-scale residues, held and after the opposite full scale (settling bench) | | 0.037 | 0.156 | 0.079 | extracted pair | |
| supply_power (power bench) | 1.2 mW | 1.043 | | | extracted pair | met |
| powerdown_current (powerdown bench) | 5 uA | | | 2.51 | extracted pair | met |
| wakeup (wakeup bench, input common mode 50 mV high) | 16 clocks | 7 | no value | 7 | extracted pair | missed at slow |
| ringamp_stability (stability bench, differential peak-to-peak) | 0.1 mV | 0.0006 | 0.0012 | 0.0017 | extracted pair | met |
| cm_loop (cmfb bench) | 10 mV | 9.14 | 4.09 | 8.00 | extracted pair | met |
| bias_startup (startup bench) | 200 ns | 84 | 116 | 57 | schematic | met |
| sndr (spectrum bench, model, worst of 5 samples) | 58 dB min | 56.1 | 57.6 | 54.1 | model | missed at every corner |
| sfdr, stretch (spectrum bench, model, worst of 5 samples) | 70 dB min | 61.4 | 68.1 | 58.1 | model | missed at every corner |
| model_agreement (model bench, model against the extracted stage core) | 0.25 mV | 0.105 | 0.529 | 0.143 | model and extracted pair | missed at slow |
| logic_bench, logic_reset (logic bench: failed checks, unknown outputs after reset) | 0 | 0, 0 | | | RTL and gate netlist | met |
| flow_violations (flow bench, routed sequencer) | 0 | 0 | | | routed sequencer | met |
| flow_setup_slack, flow_hold_slack (flow bench, slow and fast, 5 % derate) | 0 ns min | 8.88, 0.129 | | | routed sequencer | met |
| pair_settling (pair_step bench, drawn pair alone, extracted; signoff/ringamp_pair.toml) | 1 mV | 0.020 | 0.102 | 0.017 | extracted, pair alone | met |

The same benches run at ss, 1.08 V, 85 C with the slow corner's worst-case passives
(signoff/slow_hot.toml), where the bias current and the ringamps' slew are lowest:

| row | limit | ss, 1.08 V, 85 C | source | status |
|---|---|---|---|---|
| function: reconstruction error (stage bench) | 1.6 mV | 1.92 | extracted pair | missed |
| residue_nonlinearity (linearity bench) | 0.8 mV | 0.274 | extracted pair | met |
| residue_nonlinearity_order (linearity_order bench) | 0.8 mV | 0.206 | extracted pair | met |
| settling after a 0.4 V step, from a residue of 0 and held (settling bench) | 1 mV | 0.158 | extracted pair | met |
| full-scale residues, held and after the opposite full scale (settling bench) | | 0.346 | extracted pair | |

The function rows fail at typ, at fast and at ss, 1.08 V, 85 C because the drawn pair's residue
gain, fitted to the linearity bench's levels, is short of 2: by 0.53 % at ss hot, and at the three
corners as the plan-target table below gives. The nonlinearity holds at every corner in both of
the benches' orders: shuffled, and each level right after the opposite full scale, the order that
moves a residue most. At slow the wake-up bench, whose input common mode is 50 mV high, finds its
late residues off the ideal transfer, because the common-mode loop's amplifier slews its
correction for the whole amplify phase, and gives no value. The stability row reads the
differential output's peak-to-peak, as the specification states it; both outputs also drift
together inside the dead zone over the stretched phase, which is no differential ripple.

Every residue settles within the amplify phase, full-scale jumps of the opposite sign included.
The settling bench reads, in mV, the residue at the end of amplification less the value that a
ten times longer amplification reaches:

| case | typ | slow | fast | ss, 1.08 V, 85 C |
|---|---|---|---|---|
| +0.8 V after -0.8 V, -0.8 V after +0.8 V | 0.031, 0.037 | -0.102, 0.156 | 0.027, -0.029 | 0.346, -0.344 |
| +0.8 V and -0.8 V with the input held | 0.026, 0.030 | -0.051, 0.124 | 0.079, -0.013 | -0.047, 0.161 |
| +0.4 V and -0.4 V after a residue of 0 | 0.045, -0.006 | 0.067, -0.050 | 0.058, -0.030 | -0.049, 0.158 |
| +0.4 V and -0.4 V with the input held | 0.030, 0.008 | 0.001, 0.047 | 0.055, -0.022 | -0.033, 0.145 |

The ringamp's auto-zero switches are 2 um wide and its gate-node switches 2 and 4 um, so that
IN, GN and G2N settle within phi1 even at ss, -40 C, where narrower switches left each residue
carrying the previous conversion (ringamp note 41). The comparators' threshold network uses 3 um
cap_cmim units, so each comparator input is 36 to 39 fF and the next stage's comparators do not
pull both outputs toward VSS when they connect, and the bias reference is about 10 uA at typ for
the ringamps' slewing current.

The plan's targets for the ringamp beyond the rows are not all met, and each stands in
signoff/pending with its figure:

| plan target | typ | slow | fast | aim | bench |
|---|---|---|---|---|---|
| residue gain short of 2 | 0.50 % | 0.36 % | 0.66 % | 0.1 % | linearity, extracted pair, CI run |
| dependence on the previous conversion, input-referred | 0.042 mV | 0.741 mV | 0.184 mV | 0.10 mV | `make memory`, extracted pair, scratch run |
| coherent 9.6875 MHz sine, 64 conversions: SNDR, SFDR before the backend, before the comparator and bias change | 63.5, 65.2 dB | 62.2, 64.2 dB | 57.1, 58.2 dB | 65, 72 dB | `make sine`, schematic pair |
| noise frozen on the ringamp input, per side (.noise from 1 kHz, estimate), range over 5 samples | 196 to 198 uV | 176 to 183 uV | 210 to 211 uV | about 80 uV | noise deck of the spectrum bench, extracted pair, CI run |

The sine target was not rerun on this revision. Output devices and loads at 0.5 um brought the
gain error to 0.20, 0.11 and 0.29 % on the schematic pair, but the stage bench then found no
operating point at slow, so that change was not kept (ringamp notes 31 to 37).

The drawn pair's floating nets lie between shields on VSS with the same spans and crossings as
their twins, so the worst difference in coupling between the two sides is 1.11 fF
(scripts/pair_coupling.py on the extracted netlist of the CI run), and the linearity bench's
input-referred offset with the extracted pair is -0.31, -0.21 and -0.54 mV at typ, slow and
fast. Its internal nodes carry 40 to 55 fF of wiring against the schematic's 25 fF, which is
where the gain goes (layout note 11).

The model solves each side's flip-around charge balance with a residual fitted on twelve
conversions of the stage core with its decisions forced from the bench, and draws what that fit
leaves in the differential residue as a random term (rows model_agreement and sndr above); in
its spectrum the drawn pair's gain error adds in the D Vref/2 pattern with the capacitor
mismatch. The logic bench runs 12837 checks on the RTL and as many on the synthesised gates.

Block figures, schematic unless marked, from `signoff sim` (the make targets run the same
benches). Rows marked "5 uA" were run before the bias reference was doubled and are not rerun:

| figure | typ | slow | fast | bench |
|---|---|---|---|---|
| comparator decision after STROBE, +/-1 mV overdrive (DR-4) | 1.16 ns | 2.22 ns | 0.82 ns | comparator |
| margin from the slowest decision to PHI2D | 0.61 ns | 0.45 ns | 0.52 ns | comparator |
| comparator thresholds | +203.0 / -193.1 mV | +201.5 / -194.0 mV | +206.0 / -193.8 mV | comparator |
| comparator input load | 38.7 fF | 38.4 fF | 36.4 fF | comparator |
| comparator kick on a 400 fF node through 50 ohm, at PHI1 | 1.7 mV | 1.0 mV | 2.6 mV | comparator |
| ringamp pair layout: area, wiring (extracted) | 8563 um2, 931 fF | | | CI run of 7656abf, floating nets shielded (layout note 10) |
| ringamp output-stage quiescent current over 9 output levels, against its target I_ref/2 (5 uA) | 2.04 to 2.66 uA (2.59) | 0.66 to 1.08 uA (1.56, R6-1) | 3.97 to 4.73 uA (3.78) | ringamp_quiescent |
| held residue against the outputs just before PHI2E (R4-4), first-cut ringamps | 0.091 mV | 6.89 mV (limit cycle) | 0.035 mV | readout |
| sampling switch Ron, both devices | 15.6 ohm | 21.3 ohm | 14.1 ohm | bootstrap |
| largest voltage across a boost-circuit device | 1.31 V | 1.20 V | 1.42 V | bootstrap |

The output stage idles within a factor of 1.3 of its target at typ and 1.4 at fast, and at 0.42
to 0.69 of it at slow, where the VBP stack runs out of headroom (R6-1), all with the bias
reference of 5 uA. The loop-gain and transfer benches were not rerun on the revised ringamp.

At the crossed corners (sf and fs at 1.08 V, -40 C and 1.32 V, 85 C; ss hot and ff cold at both
supply ends, with res and cap against the transistors) the previous comparator met its budget
everywhere (decision 0.82 to 2.02 ns with 0.39 to 0.68 ns to spare, thresholds within 7.8 mV of
+/-200 mV), the clock gaps hold, and the bootstrap circuits put 0.07 to 0.10 V more than VDD
across one device (the VCM switch up to 0.11 V), the item already open at the main corners. The
pair alone (pair_step, schematic with the estimated wiring, 0.4 V steps) gave 0.002 to 0.033 mV
at the eight crossed corners and the bias generator started within 98 to 132 ns, both with the
bias reference of 5 uA. `make crossed` runs these benches at the eight crossed corners; it was not
rerun after the comparator and bias change. Of the whole stage only ss, 1.08 V, 85 C is run
beyond the specification's three corners.

The planted faults: the bias start-up fault is caught by the start-up row (2000 ns at typ and slow and 227 ns at fast against
200 ns), the layout fault, in which the gates of each common-centroid group follow A B A B while
the halves sit A B B A, by LVS, and the sequencer fault, whose release synchroniser is cleared
only on a clock edge, by the logic bench. The feedback-capacitor fault (Cf drawn 16.5 um square
against 16.33 um for Cs) is judged on function_typ, which misses its limit on the drawn pair
without the fault, so signoff cannot judge that catch, and it stands in signoff/pending. The same
capacitor fault must also fail the sndr row, which it moves in the model; that [[fault]] entry
waits until the sndr row passes without it (pending item fault_model).

Run times in the clean-clone CI run of 7656abf, one ngspice thread each (a command bench runs its
decks one after another), from their run folders. The three configurations ran at once, so the 8
cores were shared for most of the run and each figure includes that sharing.

| bench | runs in CI | seconds a run | thread-minutes |
|---|---|---|---|
| linearity | 3 corners and 8 samples at slow, and 1 at ss hot | 627 to 898 | 152 |
| linearity_order | 3, and 1 at ss hot | 772 to 1147 | 59 |
| stage | 3, 1 at ss hot and 1 for the capacitor fault | 405 to 738 | 55 |
| spectrum (capacitors, fit deck, thresholds, Ron, noise, model) | 3 corners x 5 samples | 158 to 213 | 45 |
| settling | 3, and 1 at ss hot | 502 to 743 | 39 |
| wakeup | 3 | 356 to 395 | 19 |
| model (fit deck, thresholds, 16-level stage core) | 3 | 361 to 368 | 18 |
| pair_step, extracted | 3 | 199 to 230 | 11 |
| cmfb | 3 | 160 to 186 | 9 |
| power | 1 | 313 | 5 |
| stability | 3 | 82 to 85 | 4 |
| startup | 3, and 3 for the bias fault | 23 to 24 | 2 |
| flow (stock OpenROAD flow on 2 cores, then STA at slow and fast) | 1 | 55 | 2 |
| powerdown | 1 | 55 | 1 |
| logic | 1, and 1 for the sequencer fault | under 1 | under 1 |

`bash .ci/run` took 57 minutes alone on the machine. The runs add up to about 425 minutes of
one thread (the column above, with DRC, LVS and extraction for the rest), more than twice the
180 that one CI run may take (pending item ci_time); on 2 cores the run would need about 3.5
hours against CI's 120-minute limit. Most of it is the twelve linearity runs, the linearity_order,
stage and settling runs and the fifteen spectrum runs, all of which carry the driven next stage
or the extracted pair. The model bench is listed ahead of the shorter benches in
signoff/stage.toml, so that its long runs do not start last.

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
| signoff/ | the locked limits, the stage's and the pair's sign-off configurations, the stage's rows at ss, 1.08 V, 85 C (slow_hot.toml), the library and whole-stage benches both stage configurations include (parts/whole_stage.toml) and the pending list; signoff/crossed the crossed-corner block benches, kept out of CI |
| tests/ | unit tests of the scripts; tests/faults the planted faults |
| doc/ | the datasheet with its plots, design notes, the design review, the changes to the plan and the pair's layout picture |
