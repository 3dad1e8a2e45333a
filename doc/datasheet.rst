nectar-sample SMDAC front end
=============================

nectar-sample is the first stage of a 10-bit pipeline ADC for IF receivers, on the SKY130 process
with its sky130A PDK. It samples a differential input at 10 MS/s, holds it, decides its 1.5-bit
code and amplifies the residue 2 v_held - D Vref for a 9-bit backend. The sample-and-hold and the
first MDAC share one capacitor array and one opamp (an SMDAC, as in *A 10-bit 50-MS/s
subsampling pipelined ADC based on SMDAC and opamp sharing*, section 3.1), so the stage needs no
front-end sample-and-hold amplifier of its own. Inputs up to 10 MHz in the second Nyquist zone
are sampled by bootstrapped switches.

You drive the stage from a 50 ohm differential source, supply the references and a bias current,
and give it a 160 MHz clock. Every sample period of 100 ns it presents the held sample on
voutp and voutn during ph, the code on code[1:0] after the next tick 0, and the residue on the
same outputs during psa.

Block diagram
-------------

.. code-block:: text

                  psa (boot)          ph_s: s->vg    ph: a->vcmi     fb (boot): b->vout   dac: b->vrefp/vrefn
    vinp, vinn --[boot_in]--a--||Cs 4Cu||--s--+--vg--[opamp]--+-- voutp, voutn --> held sample (ph), residue (psa)
                           psap: s->vcmi      |  ||Cff 2Cu||  |        +--> [sub_adc: 2 comparators] --> comp_p, comp_n
                                              +--||Cfs 2Cu||-b         +--> [cmfb] --> opamp control input
                                                                       pd: vg->vcmi, outputs and first stage shorted
    clk 160 MHz --> [phase_gen] --> psa psap dac_p dac_z dac_n pd fb ph_s ph strobe code[1:0]
                          ^ comp_p, comp_n     \--> [phase_driver] --> switch gates (VDDD)

The stage holds these blocks:

=================== ===================================================================================
Block               Circuit
=================== ===================================================================================
boot_switch         bootstrapped NMOS switch, one parametrised schematic in five sizes (input, fb,
                    common-mode, output short, first-stage short)
cap_array           Cu = 0.5 pF cap_mim_m3_1, Cs = 4 Cu, Cfs = Cff = 2 Cu on each side, common centroid
opamp               fully differential two-stage Miller opamp, PMOS-input first stage with cascoded
                    NMOS loads, class-AB output, Cc = 3.2 pF
cmfb                switched-capacitor common-mode feedback to (vrefp + vrefn) / 2
stage_switches      plain switches near the rails and at the virtual ground
sub_adc             two comparators (capacitive threshold from Ct = C1/8, PMOS-input preamp,
                    StrongARM latch, SR latch) at +250 mV and -250 mV
phase_driver        inverter chains on VDDD to the switch gates
bias                mirrors of ibias to the opamp, its replica, the CMFB and the preamps
phase_gen           SystemVerilog phase generator, 16 ticks of the 160 MHz clock a sample
=================== ===================================================================================

The core (opamp, CMFB, bias, capacitor array and stage switches) is drawn in Magic. The
bootstrapped switches, the comparators and the phase drivers are schematic.

.. image:: smdac_core_layout.png
   :alt: Drawn core

Ports
-----

========================= ========= ======================================= ===============================================
Port                      Direction Level                                   Function
========================= ========= ======================================= ===============================================
vinp, vinn                in        0.9 V common mode, 0.4 to 1.4 V         input, from a 50 ohm differential source
voutp, voutn              out       0.9 V common mode, 0.4 to 1.4 V         held sample during ph, residue during psa
vrefp, vrefn              in        1.4 V, 0.4 V                            DAC, threshold and common-mode references
vcmi                      in        0.45 V                                  opamp input reset, bottom-plate and comparator
                                                                            reset level
ibias                     in        20 uA sunk                              bias current
clk                       in        0/VDDD, 160 MHz                         phase generator clock
rst_n                     in        0/VDDD                                  phase generator reset, active low
code[1:0]                 out       0/VDDD                                  00, 01, 10 for D = -1, 0, +1
psa, psap, pd, fb, ph_s   internal  0/VDDD                                  phases from the phase generator to the drivers
ph, strobe, dac_p/z/n     internal  0/VDDD                                  same
comp_p, comp_n            internal  0/VDDA                                  decisions above +250 mV and below -250 mV
vdda, vddd, vss           supply    1.71 to 1.89 V                          analog blocks, switch drivers, ground
========================= ========= ======================================= ===============================================

Operating conditions
--------------------

=========================== ======================================================
Condition                   Range
=========================== ======================================================
VDDA, VDDD                  1.71 to 1.89 V
Junction temperature        -40 to 85 C
Sample rate                 10 MS/s, clock 160 MHz with edges of 100 ps or less
Input                       2 Vpp differential full scale (+-1 V), up to 10 MHz
Source impedance            50 ohm differential (25 ohm a leg)
References                  vrefp 1.4 V, vrefn 0.4 V, vcmi 0.45 V, each from a buffer
                            of 50 ohm or less
Load                        next stage of 1 pF a side, sampled during psa
=========================== ======================================================

Power-up order
~~~~~~~~~~~~~~

Raise VDDA, VDDD, the references and the bias current together, or VDDA first. With the
references up and VDDA at 0 V, the wells of the PMOS reference switches clamp vrefp and feed
current into VDDA. Hold rst_n low for at least three clock periods after the supplies settle.
During reset every phase is low and code[1:0] is 01. The first held sample after the release
of reset is valid after the start-up count in the performance table (at most 5 sample periods
after a 1 us ramp in simulation), and you should discard the first ten samples of a record.

Timing
------

The phase generator counts 16 ticks of 6.25 ns per sample period. Every phase comes from a
flip-flop, so the gaps between phases are one tick, or half a tick where a phase changes on the
falling clock edge.

============ ====================================== ==========================================================
Phase        High                                   Action
============ ====================================== ==========================================================
psa          ticks 0 to 5                           input tracks onto Cs, residue loop active, CMFB phase 1
psap         ticks 0 to 4                           s tied to vcmi, its fall is the sampling instant
dac_p/z/n    tick 0 to the falling edge in tick 6   one of them: b plates to vrefp/vrefn for D = +1, -1, 0
pd           tick 7                                 vg to vcmi, outputs and first-stage outputs shorted
fb           ticks 7 to 14                          b to vout, CMFB phase 2
ph_s         falling edge in tick 8 to falling      s to vg before the charge moves
             edge in tick 14
ph           ticks 9 to 14                          a to vcmi, charge transfer and held output
strobe       tick 15                                comparators latch the held output
============ ====================================== ==========================================================

The decisions are taken once, by one pair of flip-flops on the falling clock edge in tick 15, and
the DAC selects and code[1:0] are decoded from that pair at tick 0. The pair (1, 1), and the
state before the first strobe after reset, both give D = 0. Read the held sample at the end of
tick 14, its code after tick 0 and its residue at the end of tick 5, when the next stage's
track switch opens. The DAC selects are released half a tick later, about 3.1 ns after that
instant, so their charge kick never reaches the next stage.

Design
------

Opamp
~~~~~

The output must swing from 0.4 to 1.4 V on each side (2 Vpp differential) at VDDA = 1.71 V. The
published stage uses a gain-boosted telescopic opamp, whose five stacked devices cannot do that
here. With 0.2 V of saturation voltage a device, the PMOS load and cascode keep the output below
1.71 - 0.4 = 1.31 V. Below, the NMOS tail and input pair need an input common mode of at least
0.2 + 0.6 + 0.2 = 1.0 V at ss_cold (threshold about 0.6 V), and the input drain and the NMOS cascode
keep the output above 1.0 - 0.6 + 0.2 = 0.6 V. That leaves 0.71 V on each side, or 1.42 Vpp
differential, before the gain-boost amplifiers take their own headroom. Even at 0.15 V a device
the stack reaches only 1.92 Vpp with no margin for gain at the peaks.

The opamp is therefore a two-stage Miller design. The first stage (PMOS input pair of 480/0.5 um
on a 400 uA tail, cascoded NMOS loads) gives the gain, and the class-AB common-source output
stage swings to within 0.25 V of each rail, from 0.25 to 1.46 V at 1.71 V. Cs = 2 Cfs = 2 Cff
puts the feedback factor near 0.5 in both the hold and the residue loop, so one compensation
(Cc = 3.2 pF with a 180 ohm zero-nulling resistor) serves both.

.. image:: opamp_schematic.png
   :alt: Opamp schematic

Capacitors
~~~~~~~~~~

The capacitors are sized from kT/C against the noise row of 220 uV rms, input-referred and
differential, at 85 C. Sampling on Cs = 2 pF a side contributes sqrt(2 kT / Cs) = 70 uV. The
reset of the virtual ground at the end of pd adds 2 kT (Cff + Cfs + Cp) / (Cff + Cfs)^2 with the
opamp's input capacitance Cp, the opamp and switch noise in the hold adds about
2 kT gamma n_f / (beta Cc), and the residue phase adds its noise referred through the gain of 2.
With Cs = 2 pF the estimate is 155 to 193 uV over the corners (performance table). Every term
scales as kT/C, so halving every capacitor (Cs = 1 pF, Cc = 1.6 pF) would multiply it by 1.41 and
take the tt estimate from 183 to about 260 uV, over the row. The 150 uV stretch goal would
need Cs and Cc of about 3 pF, and half as much opamp current again to keep the settling.

The unit capacitor of 0.5 pF keeps the array to 16 units plus dummies. Cs, Cfs and Cff of both
sides share one common centroid, and the wiring of Cs is matched to that of Cfs + Cff, so the
extracted hold ratio Cs / (Cfs + Cff) is 0.9992 and 1.0004 on the two sides.

Bootstrapped switches
~~~~~~~~~~~~~~~~~~~~~

Every switch that passes a mid-rail node is a bootstrapped NMOS, because at ss_cold neither a plain
NMOS nor a plain PMOS conducts near 0.9 V. Each keeps its gate-discharge path on the switched
node's side, so in steady operation no device sees more than 1.95 V between any two terminals,
the range of the kit's 1.8 V device models. At the first pd after a reset held with the supplies
up, the outputs start at VDDA, the pd switch lifts them above VDDA, and a device exceeds 1.95 V.

.. image:: boot_switch_schematic.png
   :alt: Bootstrapped switch schematic

Performance
-----------

The table gives every row of the specification and the project's own rows at the four sign-off
corners. Each figure comes from the CI run of ``signoff run signoff/smdac.toml`` (``.ci/run`` on a clean clone of commit 9666638, limited to two cores). The
source column says what was simulated: extracted means the drawn core from its extracted netlist
with the bootstrapped switches, comparators and phase drivers as schematics, schematic means
schematic blocks alone, and model means the real-number model with its parameters measured at the
same corner. Rows held at one corner leave the others empty.

.. list-table::
   :header-rows: 1
   :widths: 40 16 12 8 8 8 8

   * - Figure
     - Limit
     - Source
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Held-output settling error after a full-scale step (mV)
     - at most 1.0
     - extracted
     - 0.17
     - 0.17
     - 0.15
     - 0.16
   * - Hold-phase SFDR, -1 dBFS at 9.21875 MHz (dB)
     - at least 64
     - extracted
     - 81.4
     - 70.9
     - 81.8
     - 82.6
   * - Input-referred noise, differential, estimate (uV rms)
     - at most 220
     - extracted
     - 183
     - 193
     - 155
     - 168
   * - Threshold error, worst of 30 mismatch samples (mV)
     - at most 50
     - schematic
     - 18.6
     - 18.6
     - 18.6
     - 18.6
   * - Phase margin, hold loop (deg)
     - at least 60
     - extracted
     - 66.1
     - 67.5
     - 67.7
     - 64.3
   * - Phase margin, residue loop (deg)
     - at least 60
     - extracted
     - 69.2
     - 69.9
     - 70.1
     - 68.2
   * - Phase margin, CMFB loop (deg)
     - at least 50
     - extracted
     - 63.1
     - 64.5
     - 65.3
     - 61.6
   * - VDDA power at 10 MS/s (mW)
     - at most 4.5
     - extracted
     - 1.79
     -
     -
     -
   * - Function errors, 64-sample tone record
     - 0
     - extracted
     - 0
     -
     -
     -
   * - Function errors, level and step sequence
     - 0
     - extracted
     - 0
     - **1**
     - 0
     - 0
   * - Start-up, sample periods after the ramp
     - at most 20
     - extracted
     - 4
     - 4
     - 5
     - 5
   * - Model against transistors, held-output settling error (mV)
     - at most 0.3
     - model, extracted
     - 0.068
     - 0.072
     - 0.112
     - 0.117
   * - Stage SNDR, ideal 9-bit backend (dB)
     - at least 56
     - model
     -
     - 60.2
     -
     -
   * - Output common mode after start-up, from the references' mean (mV)
     - -10 to 10
     - extracted
     - 1.8
     - -3.6
     - -2.4
     - 6.1
   * - Held offset, 30 mismatch samples (mV)
     - -10 to 10
     - extracted
     - -4.7 to 4.7
     - -4.8 to 4.4
     - -4.4 to 4.4
     - -4.6 to 4.9
   * - Hold gain error, 30 mismatch samples (%)
     - -1 to 1
     - extracted
     - -0.12 to -0.07
     - -0.13 to -0.08
     - -0.10 to -0.05
     - -0.12 to -0.07
   * - Residue gain error against 2, 30 mismatch samples (%)
     - -0.19 to 0.19
     - extracted
     - -0.10 to -0.06
     - -0.11 to -0.08
     - -0.08 to -0.05
     - -0.10 to -0.07
   * - Output common mode in the hold, 30 mismatch samples (mV)
     - -20 to 20
     - extracted
     - -16.0 to 13.9
     - -17.8 to 12.0
     - -19.3 to 9.7
     - -12.6 to 17.6
   * - Input switch on-resistance over 0.4 to 1.4 V (ohm)
     - at most 40
     - schematic
     - 25
     - 34
     - 25
     - 15
   * - Largest bootstrapped-switch device voltage in steady operation (V)
     - at most 1.95
     - schematic
     - 1.845
     - 1.763
     - 1.787
     - 1.937
   * - Comparator decision after the strobe, latest and earliest (ns)
     - 0.5 to 1.2
     - schematic
     - 0.73 to 0.87
     - 0.96 to 1.13
     - 0.89 to 1.06
     - 0.57 to 0.66
   * - DAC release after the next stage samples (ns)
     - at least 1
     - extracted
     - 3.08
     - 3.05
     - 3.08
     - 3.09
   * - Lowest virtual ground after five periods (V)
     - at least -0.3
     - extracted
     - -0.081
     - -0.077
     - -0.078
     - -0.085

The phase generator's rows have no analog corner:

================================================================ =========== =========================
Figure                                                           Limit       Result (source)
================================================================ =========== =========================
Logic testbench failures                                         0           0 (RTL with the model)
Outputs unknown after reset, Icarus                              0           0 (RTL)
Routing violations on sky130_fd_sc_hd                            0           0 (routed)
Worst setup slack, slow and fast Liberty, 5% derate (ns)         at least 0  0.019 (routed, extracted RC)
Worst hold slack, same (ns)                                      at least 0  0.138 (routed, extracted RC)
================================================================ =========== =========================

The threshold search runs whole sample periods of the phase table, brackets each threshold to
3.9 mV or less and reports the bracket's end farther from nominal. The stretch goals are an SFDR of 70 dB at tt
(met, 81.4 dB) and a noise of 150 uV (missed at every corner).

.. image:: tone_spectrum_tt.png
   :alt: Spectrum of the 64 held samples at tt

The spectrum above is that of the 64 held samples of the tone record at tt, in dB against the
signal. This plot and the two below were drawn by ``make plots`` from the same run. The held output in the two stretched holds of the step testbench at tt settles as shown
below: the dashed line is the end of the 37.5 ns hold and the dotted line the 1 mV row.

.. image:: settling_tt.png
   :alt: Held-output settling at tt

The threshold errors of all 30 mismatch samples at each corner:

.. image:: threshold_spread.png
   :alt: Threshold error by corner

Model
~~~~~

The model takes these parameters from the model testbench at each corner (same run). The
capacitors are the drawn unit counts of the array times the capacitance of one unit measured at
the corner, with a fixed-seed mismatch draw from the kit's coefficient. The wiring capacitance of
the extracted array is not in the model. The thresholds come from a search that brackets them to 4.9 mV or less.

============================================ ========= ========= ========= =========
Parameter                                    tt        ss_hot    ss_cold   ff_cold
============================================ ========= ========= ========= =========
Cs / Cfs = Cff (pF)                          2.00/1.00 2.26/1.13 2.26/1.13 1.76/0.88
Virtual-ground capacitance Cp (pF)           1.40      1.36      1.45      1.47
A0, hold / residue                           4347/3172 4005/2850 5633/4108 4339/3235
Unity-gain frequency, hold / residue (MHz)   144/148   113/116   153/158   199/204
Second pole, hold / residue (MHz)            109/107   95/92     129/124   129/128
Differential slew rate (V/us)                110       96        97        128
Output noise, hold / residue (uV rms)        133/138   136/139   108/112   125/132
Comparator thresholds (mV)                   +-248.0   +-248.0   +252/-248 +-252.0
============================================ ========= ========= ========= =========

The model's own settling error is 0.001 to 0.033 mV, so the agreement row mostly measures the
transistors' 0.08 to 0.12 mV (slow tails, and ph_s opening before the final value is read). The
model has no charge injection.

Verification
------------

Every figure in the performance table comes from the project's sign-off command, ``signoff``,
run by CI on a clean checkout. ``signoff run signoff/smdac.toml`` simulates every testbench at
the four corners below, with the core extracted from its layout (C only, coupling included) and
the bootstrapped switches, comparators and phase drivers as schematics with estimated wire loads.
The phase generator runs inside ngspice through d_cosim. ``signoff run signoff/smdac_core.toml``
checks the drawn core for DRC and LVS and extracts it. Only a run whose last line is
``SIGNOFF PASS`` is signed off; ``SIGNOFF OPEN`` means that every item that failed is listed in
``signoff/pending``.

========= ======= ======== ============= =====================
Corner    Process Supply   Temperature   Resistors, capacitors
========= ======= ======== ============= =====================
tt        tt      1.8 V    27 C          typical
ss_hot    ss      1.71 V   85 C          high
ss_cold   ss      1.71 V   -40 C         high
ff_cold   ff      1.89 V   -40 C         low
========= ======= ======== ============= =====================

The mismatch rows run 30 fixed-seed samples at each corner. ``make crossed`` runs the step,
start-up, threshold, noise, loop, stress and switch testbenches at nine more crossings of
process, supply, temperature and passives (table in the README). CI does not run them.

The noise figure is an estimate. ngspice has no periodic noise analysis, so the noise testbench
runs .noise on the core held in its hold and residue states and adds the kT/C terms of sampling
and of the virtual-ground reset, with the virtual-ground capacitance read from the circuit.

The real-number model (model/) is a SystemVerilog description of one sample period of the stage.
At each corner the model testbench measures the model's parameters from the same netlists that
the transistor testbenches use, runs the model, and compares its held-output settling error with
a short transistor step run in the same testbench. Its SNDR uses a 1024-sample coherent record
with an ideal 9-bit backend and 1.5-bit digital correction. These figures are labelled model.

The phase generator has a self-checking Verilator testbench with the stage model, a reset test
in Icarus, and a run through the stock OpenROAD flow on sky130_fd_sc_hd with slow and fast
corners and a 5% derate.

Planted faults check that the testbenches catch real slips. Each is a patch applied to a copy of
the project, and ``signoff`` requires the named row to fail:

==================== ============================================================ ===================
Fault                Slip                                                         Row that catches it
==================== ============================================================ ===================
miller_quarter       Miller capacitors drawn at a quarter of their area           pm_hold
cmfb_on_tail         tail bias and CMFB control swapped at the opamp              cm_loop, pm_cmfb
threshold_cap_side   comparator threshold capacitors drawn at twice their side    sndr (model)
ph_s_rising_edge     ph_s registered on the rising clock edge                     logic_bench
output_via           output lines of the array end without their via              lvs (drawn core)
crossed_input_plates input switches drive the opposite input plates               function (release
                                                                                  runs only)
==================== ============================================================ ===================

Known limits
------------

* The residue after a long run of zero inputs can miss its 2 mV accuracy once, at the first
  -FS residue, with the outputs at the ends of their swing: 2.4 mV at ss_hot and at the crossing
  of typical transistors with high resistors and capacitors. Three changes to the output stage
  were tried and are recorded in ``signoff/pending``. The converter reads the input as
  (residue + D Vref) / 2, so 2.4 mV on the residue is 1.2 mV at the input, 0.6 LSB of 10 bits, in
  that one sample.
* The input-referred noise meets its 220 uV row but misses the 150 uV stretch goal at every
  corner. The figure is an estimate from .noise plus kT/C, since ngspice has no periodic noise
  analysis.
* The phase generator's timing holds with the comparators deciding within 1.2 ns of the strobe
  at 50 mV of overdrive. A held value closer to a threshold can be decided later, and the capture
  pair then takes either the old or the new decision. The redundancy corrects either one. The
  setup slack of the comparator loop is small (see the performance table).
* rst_n has no synchroniser in the phase generator. Release it from a register clocked by clk,
  0.1 to 1.0 ns after a rising edge, as the flow's constraints assume.
* The hold-loop phase margin row of the drawn-core configuration cannot be judged by ``signoff``
  there, because the loop testbench holds the schematic switches. It is met on the extracted
  core in the stage configuration and listed in ``signoff/pending`` with a reason that starts with
  "tool:".
* The crossed corners are run by ``make crossed`` and not in CI.
* VDDD power is not part of the power row and is not reported.
* The bootstrapped switches, the comparators and the phase drivers are not drawn.
* The first pd after a reset held with the supplies up lifts the outputs above VDDA, and a
  bootstrapped-switch device then exceeds 1.95 V. Steady operation stays within it.
