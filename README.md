# nectar-sample

nectar-sample is the front end of a 10-bit subsampling pipeline ADC for IF receivers, designed on
the SKY130 process with its sky130A PDK. It is a sample-and-hold merged with the first 1.5-bit MDAC
(an SMDAC, as in *A 10-bit 50-MS/s subsampling pipelined ADC based on SMDAC and opamp sharing*,
section 3.1) and clocked at 10 MS/s. You drive it from a 50 ohm differential source with inputs up
to 10 MHz in the second Nyquist zone. It returns the held sample, the residue 2v - D.Vref for a
9-bit backend and the 1.5-bit code D.

The published design is a 0.35 um, 3.3 V stage. This one keeps its defining choice,
C_s = 2C_fs = 2C_ff, so the opamp sees a feedback factor near 0.5 in the hold and in the residue
loop and one compensation serves both. A gain-boosted telescopic opamp cannot swing 2 Vpp
differential at 1.71 V, so the opamp here is a two-stage Miller design with a PMOS-input first
stage, cascoded NMOS loads and a class-AB output stage.

## Block diagram

```
              psa (boot)          ph_s: s->vg    ph: a->vcmi     fb (boot): b->vout   dac: b->vrefp/vrefn
vinp, vinn --[boot_in]--a--||Cs 4Cu||--s--+--vg--[opamp]--+-- voutp, voutn --> held sample (ph), residue (psa)
                       psap: s->vcmi      |  ||Cff 2Cu||  |        +--> [sub_adc: 2 comparators] --> comp_p, comp_n
                                          +--||Cfs 2Cu||-b         +--> [cmfb] --> opamp control input
                                                                   pd: vg->vcmi, outputs and first stage shorted
clk 160 MHz --> [phase_gen.sv in d_cosim] --> psa psap dac_p dac_z dac_n pd fb ph_s ph strobe code[1:0]
                      ^ comp_p, comp_n          \--> [phase_driver] --> switch gates (VDDD)
```

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vinp, vinn | in | 0.9 V common mode, 0.4 to 1.4 V | input, from a 50 ohm differential source |
| voutp, voutn | out | 0.9 V common mode, 0.4 to 1.4 V | held sample during ph, residue during psa |
| vrefp, vrefn | in | 1.4 V, 0.4 V | DAC, threshold and common-mode references |
| vcmi | in | 0.45 V | opamp input reset, bottom-plate and comparator reset level |
| ibias | in | 20 uA sunk | bias current |
| psa psap dac_p dac_z dac_n pd fb ph_s ph strobe | in | 0/VDDD | phases from the phase generator |
| comp_p, comp_n | out | 0/VDDA | decisions above +250 mV and below -250 mV |
| vdda, vddd, vss | supply | 1.71 to 1.89 V | analog blocks, switch drivers, ground |

The references, bias and VDDA must rise together at power-up. With the references up and VDDA
at 0 V, the wells of the PMOS reference switches clamp vrefp and feed current into VDDA.

## Schematics

Each leaf cell is an xschem schematic, drawn with the signal from left to right, vdda at the top
and vss at the bottom, matched devices side by side and the reason for each size beside the
device. The drawings replaced earlier ones in which every terminal carried a net label and no
wire was drawn. `make schematic-check` compares each leaf's netlist with the netlist of that
earlier drawing, kept in `tests/cases/schematics/`: netgen must report a unique match and the
sorted device lines must be identical. All 13 leaves pass. The opamp and the bootstrapped switch
are shown in the datasheet.

## Layout

The core (opamp, CMFB, bias, capacitor array and stage switches) is drawn by one Magic Tcl
script, `layout/smdac_core.tcl`, from the kit's device generators. `make layout` draws it into
`build/layout/smdac_core.gds` and extracts it with `layout/extract.tcl` (coupling capacitance, no
resistance) into `build/layout/smdac_core.spice`. The bootstrapped switches, the comparators and
the phase drivers stay schematic.

![Drawn core](doc/smdac_core_layout.png)

The capacitor array holds the 0.5 pF units of Cs, Cfs and Cff of both sides on one common
centroid, four rows of four between rows and columns of dummies. The a plates leave on the left
and never run beside vg, Cfs or Cff, and the a and s lines of each side run beside each other
across the array, so Cs gains the same wiring capacitance as Cfs and Cff. The input pair is
common-centroid, and the loads, cascodes and output devices are placed ABBA by side with
dummies at the row ends. The opamp inputs and the CMFB control are pins of their own beside the
nets that drive them (vgp and opinn, vgn and opinp, cmc and opcmc), joined in `spice/smdac.spice`,
so the loop and noise testbenches can break both loops on the extracted core.

| Check | Result | Run |
|---|---|---|
| DRC (Magic, kit rules) | 0 errors | `signoff run signoff/smdac_core.toml` in CI |
| LVS (netgen) | match | same |
| Extraction | C only, each device's units merged | same |
| Coupling from ap or an to vgp or vgn | 0.000 fF, at most 0.3 fF | `python3 -m nectar.coupling` in CI |
| Cs / (Cfs + Cff), extracted capacitances at typical | 0.9992 (p), 1.0004 (n) | hand count of `build/layout/smdac_core.spice` |
| Cfs / Cff, same | 0.9996 (p), 0.9997 (n) | same |

`signoff/smdac_core.toml` holds the drawn core to DRC, LVS and extraction, and to its one row,
pm_hold. signoff refuses that row in a configuration of kind analog while the loop testbench holds
cells with no layout, and the loop testbench needs the bootstrapped switches. The row is
therefore listed in `signoff/pending` with a reason that starts with "tool:", and pm_hold on the
extracted core is judged in `signoff/smdac.toml`, where every row runs on the extracted core.

## Model and phase generator

The real-number model in `model/` describes one sample period of the stage in SystemVerilog: kT/C
sampling noise, the charge transfer from Cs to Cfs + Cff with finite gain, slew and two-pole
settling, the virtual-ground capacitance in the feedback factor, the comparators with their
thresholds, the residue with the capacitors as drawn and a fixed-seed mismatch draw, and the
opamp noise per phase from .noise. The model testbench (`python3 -m nectar.model`, a command
testbench of `signoff/smdac.toml`) measures those parameters at each corner from the same
netlists as the transistor testbenches, runs a three-period transistor step with its own phase
sources, and runs the model in Verilator with the phase generator: a full-scale step for the
settling agreement and 1024 samples of a -1 dBFS tone at 9.209 MHz for the SNDR, with an ideal
9-bit backend and 1.5-bit correction.

The phase generator has a self-checking Verilator testbench with the model (`tb/logic_bench.sv`).
It checks every pair of phases for overlap and order, one DAC select in each psa, the code
against the comparator decisions, comparator outputs that change around the capture edge, and
reset in mid-run. A reset test in Icarus (`tb/reset_test.sv`) fails on any unknown output after
reset. `flow/` takes the phase generator through the stock OpenROAD flow on sky130_fd_sc_hd at
160 MHz with CORNERS = slow fast, and `flow/timing.tcl` times the routed block with its extracted
RC at the slow and the fast Liberty, one at a time, with a 5% derate. The comparator loop is
timed as one path from the strobe register through the comparators, which the decision testbench
bounds at 0.5 to 1.2 ns.

## Results

Every figure below comes from the CI run `signoff run signoff/smdac.toml` of this design
(`.ci/run` on a clean clone of commit 9666638, limited to two cores), with ngspice 45 and the kit's models. The core is simulated from its extracted netlist,
and the bootstrapped switches, comparators and phase drivers from their xschem netlists with
estimated wire loads. signoff labels such a run "schematic", because part of it is, and this
table calls it extracted. The model rows come from the real-number model with its parameters
measured on the same netlists at the same corner. The transient testbenches run with
reltol = 1e-3, the tone and step testbenches with trtol = 7 and the start-up testbench with
trtol = 3 (the testbenches' comments give the comparisons that chose them).

| Figure | Limit | Source | tt | ss_hot | ss_cold | ff_cold | Margin at the worst corner |
|---|---|---|---|---|---|---|---|
| Held-output settling error after a full-scale step (mV) | at most 1.0 | extracted | 0.17 | 0.17 | 0.15 | 0.16 | 0.83 mV (83%), ss_hot |
| Hold-phase SFDR, -1 dBFS at 9.21875 MHz (dB) | at least 64 (70 stretch at tt) | extracted | 81.4 | 70.9 | 81.8 | 82.6 | 6.9 dB, ss_hot |
| Function errors, tone record | 0 at tt | extracted | 0 |  |  |  | met, a count |
| Function errors, level and step sequence (all three codes seen) | 0 | extracted | 0 | **1** | 0 | 0 | **missed by 1**, ss_hot |
| Input-referred noise, estimate (uV rms) | at most 220 (150 stretch) | extracted | 183 | 193 | 155 | 168 | 27 uV (12%), ss_hot |
| Threshold error, worst of 30 mismatch samples (mV) | at most 50 | schematic | 18.6 | 18.6 | 18.6 | 18.6 | 31.4 mV (63%), every corner |
| Phase margin, hold loop (deg) | at least 60 | extracted | 66.1 | 67.5 | 67.7 | 64.3 | 4.3 deg (7%), ff_cold |
| Phase margin, residue loop (deg) | at least 60 | extracted | 69.2 | 69.9 | 70.1 | 68.2 | 8.2 deg (14%), ff_cold |
| Phase margin, CMFB loop (deg) | at least 50 | extracted | 63.1 | 64.5 | 65.3 | 61.6 | 11.6 deg (23%), ff_cold |
| DC common-mode loop negative (1) | 1 | extracted | 1 | 1 | 1 | 1 | met, a flag |
| VDDA power at 10 MS/s (mW) | at most 4.5 at tt | extracted | 1.79 |  |  |  | 2.71 mW (60%), tt |
| Start-up, sample periods after the ramp | at most 20 | extracted | 4 | 4 | 5 | 5 | 15 periods (75%), ss_cold and ff_cold |
| Model against transistors, held-output settling error (mV) | at most 0.3 | model, extracted | 0.068 | 0.072 | 0.112 | 0.117 | 0.183 mV (61%), ff_cold |
| Stage SNDR, ideal 9-bit backend (dB) | at least 56 at ss_hot | model |  | 60.2 |  |  | 4.2 dB, ss_hot |
| Logic testbench failures | 0 | RTL with the model | 0 |  |  |  | met, a count |
| Outputs unknown after reset (Icarus) | 0 | RTL | 0 |  |  |  | met, a count |
| Routing violations of the phase generator | 0 | routed | 0 |  |  |  | met, a count |
| Worst setup slack, slow and fast Liberty, 5% derate (ns) | at least 0 | routed, extracted RC | 0.019 |  |  |  | 0.019 ns |
| Worst hold slack, same (ns) | at least 0 | routed, extracted RC | 0.138 |  |  |  | 0.138 ns |
| Output common mode after start-up, from the references' mean (mV) | -10 to 10 (own row) | extracted | 1.8 | -3.6 | -2.4 | 6.1 | 3.9 mV (39%), ff_cold |
| Input switch on-resistance over 0.4 to 1.4 V (ohm) | at most 40 (own row) | schematic | 25 | 34 | 25 | 15 | 6.2 ohm (15%), ss_hot |
| Largest bootstrapped-switch device voltage in steady operation (V) | at most 1.95 (own row) | schematic | 1.845 | 1.763 | 1.787 | 1.937 | 0.013 V (0.7%), ff_cold |
| Comparator decision after the strobe, latest (ns) | at most 1.2 (own row) | schematic | 0.87 | 1.13 | 1.06 | 0.66 | 0.069 ns (6%), ss_hot |
| Comparator decision after the strobe, earliest (ns) | at least 0.5 (own row) | schematic | 0.73 | 0.96 | 0.89 | 0.57 | 0.071 ns (14%), ff_cold |
| Sampling-edge deviation from the grid, step (ps rms) | at most 1 (own row) | extracted | 0.0001 | 0.0002 | 0.0035 | 0.0002 | 0.997 ps (99.7%), ss_cold |
| Sampling-edge deviation from the grid, tone (ps rms) | at most 1 (own row) | extracted | 0.0003 | 0.0011 | 0.0028 | 0.0004 | 0.997 ps (99.7%), ss_cold |
| DAC release after the next stage samples, worst (ns) | at least 1 (own row) | extracted | 3.08 | 3.05 | 3.08 | 3.09 | 2.05 ns (205%), ss_hot |
| Lowest virtual ground after five periods (V) | at least -0.3 (own row) | extracted | -0.081 | -0.077 | -0.078 | -0.085 | 0.215 V (72%), ff_cold |

The margin is the distance from the worst corner's figure to the limit, with its share of the limit
for rows whose limit is not zero. Every row of the specification is met at every corner except one.
The step testbench counts one function error at ss_hot: the first -FS residue after a run of zero
inputs lies 2.4 mV from 2 v_held - D Vref, against 2 mV, with the outputs at the ends of their
swing. That row is listed in `signoff/pending` with its three attempts, so the run ends `SIGNOFF
OPEN`. The noise stretch goal of 150 uV is missed at every corner.

The threshold search runs whole sample periods of the phase table, brackets each threshold to 3.9
mV or less and reports the bracket's end farther from nominal. The model's settling error is close
to zero at every corner, and the agreement figure is mostly the transistors' own 0.07 to 0.12 mV
(slow tails and the release of ph_s before the final value is read). The phase generator's setup
slack is that of the comparator loop, from the strobe register through the phase driver and the
comparators back to the capture pair, with the comparators' decision time of at most 1.2 ns from
the decision testbench.

The settling figure comes from the step testbench, whose level sequence covers all three codes
and holds a fixed value while the next input steps from -FS to +FS. The SFDR, power and function
figures of the tone testbench come from 64 held samples of a -1 dBFS tone at 9.21875 MHz (59
cycles in 64 samples), after 10 sample periods to settle, with the phase generator in the loop.
Each residue is judged when the next stage's track switch opens. Its spectrum at tt is shown
below (drawn by `make plots` from the same run).

![Spectrum of the held samples at tt](doc/tone_spectrum_tt.png)

The noise figure is an estimate. ngspice has no periodic noise analysis, so the noise testbench
runs .noise from 1 kHz to 10 GHz on the core held in its hold and residue states, and adds the
kT/C terms of sampling and of the virtual-ground reset with the virtual-ground capacitance read
from the circuit.

### Mismatch

The mismatch testbench holds the core in its hold and residue states and servos each output to
+1 V and -1 V in two operating points. A 1 kHz AC run with charge injected into vg gives each
state's charge per output volt, and drives of the a and b plates give Cs and Cfs as built.
Charge injection is not included. Each row is judged over 30 fixed-seed samples at every corner,
on the extracted core.

| Figure, 30 samples (range) | Own limit | tt | ss_hot | ss_cold | ff_cold | Margin at the worst corner |
|---|---|---|---|---|---|---|
| Held offset (mV) | -10 to 10 | -4.72 to 4.66 | -4.82 to 4.43 | -4.43 to 4.45 | -4.59 to 4.91 | 5.09 mV (51%), ff_cold |
| Hold gain error (%) | -1 to 1 | -0.123 to -0.0713 | -0.134 to -0.0836 | -0.105 to -0.0532 | -0.125 to -0.0726 | 0.866% (87%), ss_hot |
| Residue gain error against 2 (%) | -0.19 to 0.19 | -0.103 to -0.0649 | -0.114 to -0.0785 | -0.0841 to -0.0466 | -0.104 to -0.0653 | 0.076% (40%), ss_hot |
| Output common-mode offset (mV) | -20 to 20 | -16 to 13.9 | -17.8 to 12 | -19.3 to 9.73 | -12.6 to 17.6 | 0.72 mV (4%), ss_cold |

## Crossed corners

`make crossed` runs the step, startup, threshold, noise, loop, stress and ron testbenches at nine
crossings of the specified process, supply, temperature and passive ranges that the four
sign-off corners leave out. CI does not run them. The configuration in `crossed/` is generated
from `signoff/smdac.toml` and its limits by `crossed/generate.py`, and the table is written to
`build/crossed/table.md`. The table below was written by `python3 -m nectar.crossed` from runs
made by the rules of `make crossed`, four at a time, with the core extracted. They were made
before the step testbench moved from trtol = 3 to 7, the start-up run from 3.5 to 2.5 us and the
comparator's threshold plates and latch were changed, and were not made again since. The
threshold row is the exception: it comes from `signoff sim crossed/smdac_crossed.toml threshold`
at all nine crossings on commit 15df44b, with the present comparator and the threshold testbench
timed by the phase table, before its search started from nominal (a fixed five-step bisection
to 3.9 mV).

| Figure | Limit | ff_hot_1v71 | sf_cold_1v71 | fs_cold_1v71 | sf_hot_1v89 | fs_hot_1v89 | tt_rc_high | tt_rc_low | ss_hot_rc_low | ff_cold_rc_high |
|---|---|---|---|---|---|---|---|---|---|---|
| Held-output settling error at the end of the hold phase after a full-scale step, differential | at most 1 mV | 0.2325 | 0.1618 | 0.1649 | 0.1933 | 0.1956 | 0.1692 | 0.1594 | 0.1684 | 0.1779 |
| Input-referred noise, differential rms, estimate from .noise plus kT/C | at most 220 uV | 200.1 | 160.7 | 161 | 200.3 | 200.3 | 176.1 | 192.7 | 211.3 | 154 |
| Input-referred noise, stretch goal | at most 150 uV (stretch) | **200.1 missed** | **160.7 missed** | **161 missed** | **200.3 missed** | **200.3 missed** | **176.1 missed** | **192.7 missed** | **211.3 missed** | **154 missed** |
| Untrimmed sub-ADC threshold error against +-250 mV, fixed-seed mismatch, worst of 30 samples | at most 50 mV | 19.53 | 19.53 | 19.53 | 23.44 | 19.53 | 15.63 | 19.53 | 23.44 | 15.63 |
| Phase margin of the hold loop | at least 60 deg | 66.07 | 65.65 | 65.75 | 66.4 | 66.42 | 68.13 | 64.05 | 63.68 | 68.89 |
| Phase margin of the residue loop | at least 60 deg | 69.24 | 68.69 | 68.74 | 69.39 | 69.87 | 70.73 | 67.91 | 67.32 | 71.41 |
| Phase margin of the common-mode feedback loop | at least 50 deg | 62.72 | 63.57 | 62.99 | 63.24 | 62.73 | 64.9 | 61.27 | 61.03 | 65.6 |
| Samples of the level and step sequence with a wrong code or a residue more than 2 mV from 2 v_held - D Vref | at most 0 | 0 | 0 | 0 | 0 | 0 | **1 missed** | 0 | 0 | 0 |
| Sample periods after the supply and reference ramp until the held output and output common mode settle | at most 20 cycles | 4 | 5 | 2 | 5 | 5 | 4 | 5 | 4 | 5 |
| Input bootstrapped switch on-resistance over 0.4 to 1.4 V | at most 40 ohm | 29.77 | 20.25 | 23.06 | 25.65 | 28.48 | 24.57 | 25.48 | 35.69 | 15.04 |
| DC common-mode loop negative in the hold and residue states (1), else 0 | at least 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| Rms deviation of the falling psap edges (logic and switch gate) from a 100 ns grid, step bench | at most 1 ps | 0.0002 | 0.0001 | 0.0002 | 0.0002 | 0.0005 | 0.0002 | 0.0002 | 0.0004 | 0.0001 |
| Time from the next stage's track switch opening to the first DAC switch release, worst sample | at least 1 ns | 3.095 | 3.098 | 3.086 | 3.094 | 3.091 | 3.097 | 3.092 | 3.07 | 3.102 |
| Lowest virtual-ground voltage, both sides, after the first five sample periods | at least -0.3 V | -0.0846 | -0.0745 | -0.0732 | -0.1008 | -0.1031 | -0.0967 | -0.0702 | -0.0596 | -0.1327 |
| Output common mode after start-up, less the mean of the references | -10 to 10 mV | 3.845 | 0.084 | 1.717 | 1.748 | 5.486 | 2.229 | 1.09 | -4.56 | 7.098 |
| Largest bootstrapped-switch device voltage in steady operation (V) | at most 1.95 V | 1.761 | 1.765 | 1.767 | 1.934 | 1.943 | 1.843 | 1.848 | 1.796 | 1.932 |

| Crossing | Process | Supply (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| ff_hot_1v71 | ff | 1.71 | 85 | nominal |
| sf_cold_1v71 | sf | 1.71 | -40 | nominal |
| fs_cold_1v71 | fs | 1.71 | -40 | nominal |
| sf_hot_1v89 | sf | 1.89 | 85 | nominal |
| fs_hot_1v89 | fs | 1.89 | 85 | nominal |
| tt_rc_high | tt | 1.8 | 27 | high, high |
| tt_rc_low | tt | 1.8 | 27 | low, low |
| ss_hot_rc_low | ss | 1.71 | 85 | low, low |
| ff_cold_rc_high | ff | 1.89 | -40 | high, high |

The loop and noise figures come from runs of the core as it is drawn now, and the step and
startup figures from runs of the whole stage with the earlier comparator. The stress and ron
testbenches hold none of the core, so their figures come from the first crossed run, before the
last layout and opamp changes. That first run found three faults: the loop and noise testbenches gave no figure at three
hot crossings because their boost-node ties let a closed switch fall into its off state, the
noise testbench left the halves of the two shorts untied (379 uV at fs_cold_1v71), and the hold
gain was 0.7 to 1.0% low from the layout's wiring capacitance, which gave three function errors at
ss_hot_rc_low. All three are mended. The one miss left is the function error at tt_rc_high, the
same -FS residue as at ss_hot, listed in `signoff/pending`.

## Simulation time

`.ci/run` on a clean clone of commit 9666638, with an empty HOME and limited to two cores
(`taskset -c 0,1`, so signoff ran two jobs at a time), took 67 minutes of wall time and
130.7 CPU minutes (128.4 user, 2.2 system) by `time`, within the budget of 150. Both
configurations ended `SIGNOFF OPEN`. The CPU minutes of each testbench below were read from the
process table every 2 s (one ngspice thread a run), so runs shorter than that are missed and
the shares add up to 121.8. The same run of commit 580e0c8, before the comparator and its
threshold testbench changed, took 148.8 CPU minutes, and its tone runs took 15% longer than this
run's with the same deck, so part of the difference is the machine.

| Testbench | tt | ss_hot | ss_cold | ff_cold | All corners |
|---|---|---|---|---|---|
| tone | 7.8 | 6.8 | 8.6 | 14.5 | 37.7 |
| step | 3.3 | 3.3 | 4.0 | 6.3 | 16.9 |
| mismatch, 30 samples | 3.7 | 3.3 | 4.2 | 5.8 | 16.9 |
| threshold, 30 samples | 3.5 | 2.7 | 3.2 | 3.8 | 13.1 |
| startup | 2.8 | 2.9 | 3.1 | 3.3 | 12.1 |
| model | 1.3 | 1.1 | 1.4 | 1.7 | 5.4 |
| stress | 0.7 | 0.6 | 0.9 | 0.7 | 2.8 |
| noise | 0.4 | 0.4 | 0.6 | 0.9 | 2.2 |
| loop | 0.3 | 0.4 | 0.4 | 0.6 | 1.6 |
| decision | 0.2 | 0.1 | 0.1 | 0.2 | 0.6 |
| ron | under 0.1 | under 0.1 | under 0.1 | under 0.1 | under 0.1 |
| flow (no corners) | | | | | 2.6 |
| logic testbench and reset test (no corners) | | | | | 0.3 |
| planted faults (five in `signoff/smdac.toml`, one in the core's) | | | | | 7.4 |
| drawn core: DRC, LVS, extraction and the loop testbench | | | | | 1.6 |
| builds, pytest and measurement scripts | | | | | 0.6 |

The tone testbench needs 7.5 us of the whole stage. At ff_cold the step and tone runs take about
twice as long as at the other corners. Iteration traces of one step run at ff_cold show why: at
-40 C the Newton iteration fails to converge at almost every phase-driver edge, and each failure
spends ngspice's floor of 100 iterations before the step is cut (484 such points, 39% of that
run's iterations, against none at tt). No deck option that was tried (itl4, gear, xmu, bypass,
trtol, sparse) removed them without moving the held values by more than 0.1 mV or slowing tt.

`signoff run --release` also plants the crossed-input-plate fault, which reruns the step
testbench at every corner and adds about 19 CPU minutes.

## Departures from the architecture

The stage follows the architecture document, *SMDAC front end: architecture*, in its blocks,
phase table and budgets, with these changes, each found by simulation and described in the
design failure notes:

- The opamp's first stage has no PMOS cascode. With its gate at ground, a PMOS cascode held the
  input pair's drain near 1 V, so the pair was in triode at the 0.2 V input common mode of the
  hold. The input pair drains straight into the cascoded NMOS loads and has 0.5 um channels for
  gain.
- D = 0 takes both b plates to vrefn instead of vrefp. This moves the opamp input down in that
  residue instead of up, so the tail keeps its headroom at ss_cold.
- The bias resistor of each class-AB level-shift capacitor gives a time constant of about 0.1 us
  instead of 1 us, so the output stage recovers from power-up and from the first sample periods
  quickly.
- ph_s opens on the falling clock edge in tick 14, half a tick before ph, because a flip-flop that
  closes on a falling edge cannot open on a rising one. The top plate is then isolated before the
  input plates are released.
- The DAC selects clear on the falling clock edge in tick 6, about 3.1 ns after the next stage's
  track switch opens, instead of on the edge that ends psa.
- Each bootstrapped switch keeps its gate-discharge path on the bottom plate, so no device sees
  more than 1.95 V in steady operation (the first pd after a reset exceeds it), and the output and
  first-stage shorts are two halves, each boosted from its own side. The five switch sizes are one parametrised schematic.
- Cc is 3.2 pF, and a 1.5 pF capacitor from each output to ground limits the output stage's
  noise bandwidth.
- During reset every phase is low, so the operating point at the start of a testbench has no
  closed loop. The first sample periods are spent settling, and the testbenches do not judge them.

The first four changes were reviewed with the first whole stage (the design review's section
"Review of the built stage"); the others are that review's fixes.

## Getting started

You need ngspice 45 (with XSPICE and Verilator through `ngspice vlnggen`), xschem, Magic and
netgen, Verilator, Icarus Verilog, Yosys and OpenROAD with the stock OpenROAD flow scripts under
`$FLOW_HOME`, the sky130A PDK under `$PDK_ROOT`, Python 3.11 with the packages in
`requirements.txt`, and the project's sign-off command `signoff`, which judges every testbench
against the limits of the specification. Only a run whose last line is `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.
`make schematic-pictures` also needs ImageMagick 7 (`magick`).

Two commands do all the set-up on a fresh machine:

```
make tone      # coherent tone at typical: prints SFDR and writes build/tone_spectrum.png
.ci/run        # installs the Python packages, then runs make check
```

`make check` is the test command. It builds the xschem netlists, the Verilator library of the
phase generator, the Verilator build of the model testbench and the drawn and extracted core into
`build/`, runs the pytest tests of the measurement code and the coupling check on the extracted
core, runs `signoff run` on `signoff/smdac.toml` and `signoff/smdac_core.toml`, and prints
`signoff/pending`. It fails on `SIGNOFF FAIL` or `SIGNOFF ERROR`.

While designing, run one testbench at one corner:

```
signoff sim signoff/smdac.toml step --corner tt
```

Other targets:

| Target | What it does |
|---|---|
| `make logic` | phase generator testbench with the stage model (Verilator) and the reset test (Icarus) |
| `make flow` | phase generator through the OpenROAD flow on sky130_fd_sc_hd, timed at the slow and fast corners |
| `make plots` | datasheet plots from the last `signoff run` (`PLOT_RUN=build/signoff/smdac`) and the layout picture |
| `make schematic-check` | each leaf netlist against the netlist of its earlier label-only drawing |
| `make schematic-pictures` | opamp and bootstrapped-switch pictures for the datasheet |
| `make picture` | layout picture |
| `make crossed` | the crossed corners |

## Files

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and their picture script |
| spice/ | smdac_core.spice (the drawn core), sub_adc.spice, smdac.spice, phase_gen.spice |
| layout/ | Magic scripts that draw and extract the core, and the layout picture script |
| rtl/ | phase generator and its d_cosim wrapper |
| model/ | real-number model of the stage and its testbench |
| tb/ | phase generator testbench with the model, and the reset test |
| flow/ | OpenROAD flow configuration, constraints and timing script of the phase generator |
| benches/ | ngspice testbenches |
| nectar/ | measurement code (SFDR, SNDR, settling, function errors, coupling), the model, logic and flow drivers, the crossed-corner table and the datasheet plots |
| tests/ | pytest tests of the measurement code, own cases and planted faults |
| signoff/ | sign-off configurations, the copies of the locked limits, the pending list |
| crossed/ | crossed-corner configuration and its generator |
| doc/ | datasheet, design review table, design failure notes and pictures |
