# handrail-stage

A hard macro on IHP SG13G2: the front 1.5-bit residue stage of a 10-bit, 20 MS/s pipelined
ADC for a microcontroller. The stage samples a 1.6 Vpp differential input on a 1.08 to 1.32 V
supply, compares it with plus and minus a quarter of the reference, and amplifies the residue by
two in a pseudo-differential flip-around MDAC. Each side has its own three-stage ring amplifier,
whose dead-zone degeneration (DZD) devices hold the open-loop gain up as the output swings toward
the rails. Sampling is bootstrapped, the thresholds come from switched capacitors, a
switched-capacitor loop sets the output common mode, and a small sequencer sleeps and wakes the
stage.

```
 VINP ─[bootstrap_switch]─┬─ Cs ─┐                 ┌─ Cf ─ VOUTP ──▶ next stage
                          └─ Cf ─┤ SUM_P ─C_OS─[ringamp]─┘
 VREFP / VCM / VREFN ─[DAC: PMOS, boosted vcm_switch, NMOS]─ Cs   (amplify phase)
 VINN ─ (mirror image) ─────────────────────────── [ringamp] ─ VOUTN
 VINP,VINN ─[strongarm +Vref/4]─┐  [strongarm -Vref/4]─┐
                                └──── dac_logic ───────┴─▶ DH, DL, DAC drives
 [sc_cmfb]       senses VOUTP/VOUTN, injects a common correction into SUM_P and SUM_N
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

All figures are from schematic simulations in ngspice (no layout is drawn yet). The row figures
come from `make test` (its `signoff run signoff/stage.toml`) on a clean clone of this revision
with an empty HOME, which ended SIGNOFF OPEN. A figure that misses its limit is listed in signoff/pending with its reason.

| row | limit | typ | slow | fast | status |
|---|---|---|---|---|---|
| function_typ: reconstruction error (stage bench) | 1.6 mV | 2.31 | | | missed |
| function: the same at every corner | 1.6 mV | 2.31 | 40.9 | 3.32 | missed |
| residue_nonlinearity (linearity bench; the row is held on extracted ringamps) | 0.8 mV | 2.15 | 47.1 | 5.05 | missed, layout not drawn |
| residue_nonlinearity_mismatch, 8 samples | 0.8 mV | | 43.3 to 47.3 | | missed, layout not drawn |
| settling (settling bench) | 1 mV | 0.12 | 25.2 | 12.5 | missed at slow and fast |
| supply_power (power bench) | 1.2 mW | 0.34 | | | met |
| powerdown_current (powerdown bench) | 5 uA | | | 2.0 | met |
| wakeup (wakeup bench, input common mode 50 mV high) | 16 clocks | 7 | no value | 7 | missed at slow, where the stage does not settle |
| ringamp_stability (stability bench) | 0.1 mV | 0.13 | 110.7 | 0.85 | missed |
| cm_loop (cmfb bench) | 10 mV | 6.0 | 31.9 | 6.6 | missed at slow |
| bias_startup (startup bench) | 200 ns | 66 | 74 | 58 | met |
| sndr, sfdr, model_agreement | | | | | model not built |
| logic_bench, logic_reset, flow rows | | | | | not built |

Block figures, schematic, from `signoff sim signoff/stage.toml BENCH --corner CORNER` on this
revision (the make targets run the same benches):

| figure | typ | slow | fast | bench |
|---|---|---|---|---|
| comparator decision time, +/-1 mV overdrive (DR-4) | 0.68 ns | 1.55 ns | 0.52 ns | comparator |
| comparator thresholds | +/-198.5 mV | +/-208.0 mV | +/-192.3 mV | comparator |
| ringamp open-loop transfer (DR-1) | folded, 41 mV input hysteresis | | | ringamp_ol |
| sampling switch Ron, both devices | 15.6 ohm | 21.3 ohm | 14.1 ohm | bootstrap |
| largest voltage across a boost-circuit device | 1.31 V | 1.20 V | 1.42 V | bootstrap |
| time of one whole-stage clock (DR-11) | 15.8 s (395 s for 25 clocks) | | | stage, 25 clocks, one ngspice thread, wall clock (`make cputime`) |

The stage misses its typical reconstruction error, and the ringamps have a limit cycle at slow.
doc/design_notes.md gives the causes found so far. The planted bias start-up fault is caught: with
it the start-up row reads 2000 ns.

The open-loop DC transfer of the ringamp folds, because the DZD loop holds the output at a rail
once it is there, so its open-loop gain over VCM +/- 0.4 V has no value. The gain has to be taken
in closed loop, which is a pending item.

## Tools

The sign-off needs `signoff`, the project's sign-off command. Its last line is the verdict, and
only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list
(signoff/pending). Besides it the build uses ngspice, Yosys with read_slang, the IHP SG13G2 kit
under `$PDK_ROOT`, GNU make and Python 3 with pytest (Debian's python3-pytest, installed by the
build when missing).

## Set-up and use

On a fresh machine, as root, with the kit under `$PDK_ROOT`:

| command | what it does |
|---|---|
| `make signoff` | builds the sequencer netlist and runs `signoff run` on every configuration in signoff/, then prints signoff/pending |
| `make test` | the test command: builds, runs the unit tests (pytest), then the same sign-off |

`make comparator`, `make ringamp-ol CORNER=slow` and `make cputime` run the block benches and the
timing of one whole-stage clock, which are kept out of CI. On 8 cores `make test` takes about
32 to 37 minutes, most of it in the eleven linearity runs.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one block a file as an ngspice subcircuit; stage_core and residue_stage are the top levels |
| rtl/ | the wake-up sequencer in SystemVerilog |
| scripts/ | synthesis of the sequencer to kit cells and the netlist writer |
| benches/ | ngspice decks; benches/lib holds the next-stage load, the references and the tie-cell enables; benches/post the measurement script |
| signoff/ | the locked limits, the sign-off configuration and the pending list |
| tests/ | unit tests of the scripts; tests/faults the planted faults |
| doc/ | design notes, the design review and the changes to the plan |
