Design review
=============

The plan of the stage was reviewed twice before design work, by reading and hand calculation,
and the first whole stage was reviewed once more against its netlists, testbenches and CI run.
Each fault below was shown with a worked case, and the plan carries every fix. The last column
names the test or run that covers the case.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 28 9 33 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - At ss_cold (1.71 V, -40 C) neither a plain NMOS nor a plain PMOS conducts at 0.9 V, so a
       transmission gate on a mid-rail node is off and a D = 0 residue keeps its offset.
     - serious
     - Plain switches stay within about 0.5 V of a rail. Every mid-rail switch (input, fb, pd
       output short, pd first-stage short, CMFB) is a bootstrapped NMOS, and D = 0 ties both b
       plates to vrefp.
     - Step bench at ss_cold, function errors over all three codes. The on-resistance
       of each bootstrapped size at ss_cold is the ``ron`` bench.
   * - With v_in = +1.0 V and D = +1 the ideal residue is exactly 1.0 V, so a range clause flagged
       a correct circuit for an offset of 0.2 mV.
     - serious
     - A function error is a wrong code more than 50 mV from a threshold, or a residue more than
       2 mV from 2v_held - D.Vref with Vref at the pins. There is no range clause.
     - Step bench full-scale levels and the pytest cases at exactly full scale (run now).
   * - A differential-difference preamp saw 250 mV on both pairs at its trip point and had no gain
       at ss_cold.
     - serious
     - Capacitive thresholds: C1 on vout, Ct = C1/8 switched between the references, preamp inputs
       reset to vcmi, PMOS-input preamp.
     - Threshold bench, 30 mismatch samples at every corner.
   * - A reference ladder drew current through the 50 ohm reference sources and moved every
       D = +-1 residue by 2 to 7 mV.
     - minor
     - No ladder. Vref in the function check is measured at the pins.
     - Step bench D = +-1 samples.
   * - The SC CMFB passed the output common mode to the control node with a gain of +1 and closed
       a positive loop through both stages.
     - serious
     - The control node acts through one more inversion.
     - Loop bench, sign of the DC common-mode loop gain and pm_cmfb_deg, and the startup bench
       from empty capacitors (run now).
   * - Separate flip-flops sampled the asynchronous comparator outputs, so dac_p and dac_z could
       take different decisions.
     - serious
     - One pair of flip-flops takes comp_p and comp_n on the falling clock edge in tick 15. The DAC
       selects and code[1:0] are decoded from that pair and registered at tick 0, and (1,1) gives
       D = 0.
     - Window cases of the logic testbench, which move a comparator output around the capture edge
       in tick 15 and around tick 0 (logic_bench row). comp_p and comp_n are constrained as inputs
       in the flow, with the decision time that the decision testbench bounds (flow_setup,
       flow_hold, decision_late and decision_early rows).
   * - Capacitance from the input plates a to vg appears only after extraction and moves the
       residue by about 1 mV per fF while the next input is tracked.
     - serious
     - The layout keeps a wiring away from vg, Cff and Cfs and shields it. The extracted net
       coupling must stay under 0.3 fF per side.
     - Step-bench case with a fixed held value while the next input steps from -FS to +FS, on the
       extracted core, and the coupling check of the extracted netlist in CI.
   * - If a goes to vcmi before s joins vg, the floating s node is pushed to -0.48 V at full scale.
     - minor
     - ph_s closes on the falling clock edge in tick 8, half a tick before ph.
     - Step bench at full scale, and the order and non-overlap checks of the logic testbench
       (logic_bench row).
   * - With the references up behind 50 ohm and VDDA at 0 V, the PMOS switches' wells clamp vrefp
       and drive current into VDDA.
     - minor
     - The references ramp with VDDA, and the datasheet states the power-up order.
     - Startup bench, and the power-up order in the datasheet.
   * - A two-pole loop at 60 degrees of phase margin decays at 0.75 beta.omega_u and leaves 2.6 mV
       of a 1 V step after 32 ns at 90 MHz.
     - serious
     - Phase margin of at least 70 degrees by design and a GBW of at least 110 MHz at ss_hot.
     - Step bench settle_mv at ss_hot and the loop bench (run now).
   * - In the residue loop beta is 0.41 with the next stage attached, so a compensation set for
       the hold left about 56 degrees and 4.4 mV of residue error at ss_hot.
     - serious
     - GBW and the second pole are sized on the residue loop with the next stage connected.
     - Loop bench residue state with its load, and function errors at ss_hot (run now).
   * - A folded cascode that slews 1 V in 5 ns has a noise factor near 4.5, so the total reached
       234 uV against 220 uV, and the residue phase was not counted.
     - serious
     - Telescopic PMOS-input first stage, Cc = 2 pF, 400 uA tail. The noise figure counts the hold
       and residue states and flicker from 1 kHz.
     - Noise bench in both states.
   * - The plan's simulation rate gave about 280 CPU minutes for one CI run.
     - serious
     - A CPU budget for each bench and thresholds found by bisection.
     - CI run time, recorded in the README with the bench times.
   * - The opamp current line of the power budget was too low for the slew rate.
     - minor
     - 0.8 mA for the opamp, 2.0 mW in all at typical.
     - tone.vdda_mw at tt.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 28 9 33 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - With the two input plates crossed the stage holds -vin, and every row still passes because
       the code and residue are judged against the held value. A hold gain of 0.5 escapes the same
       way.
     - serious
     - The step bench's static levels also count a function error when the held value differs
       from the applied differential input, with its sign, by more than 10 mV.
     - Step bench function errors and the pytest cases of a hold gain of -1, 0.5 and 2.
       The planted fault with crossed input plates runs with ``signoff run --release``, because
       it reruns the step bench at every corner.
   * - The extracted core has no configuration of kind analog and no CPU time in the budget.
     - serious
     - A configuration of kind analog holds the extracted core to every transistor row, and its
       runs are added to the CPU budget.
     - ``signoff/smdac_core.toml`` (DRC, LVS, extraction and pm_hold on the drawn core), and
       every row of ``signoff/smdac.toml`` runs on the extracted core. Its CPU time is in the
       README's table.

Review of the built stage
-------------------------

The first whole stage departed from the plan in four places, listed in the README. Its netlists,
testbenches and measurement code were read against the specification, and its figures were
checked against a CI run and against runs outside CI. The departures hold by hand calculation.
The cases below were found and fixed.

.. list-table::
   :header-rows: 1
   :widths: 28 9 33 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - While a bootstrapped switch was on, its gate-discharge path held a node at vss under a
       gate one boost above the switched node, so devices saw up to 2.9 V at ff_cold, and the
       output short was boosted from voutp alone.
     - serious
     - The discharge gate follows the bottom plate, the output and first-stage shorts are two
       halves each boosted from its own side, and the five switches are one parametrised
       schematic.
     - ``boot_stress`` row, the worst gate-source, gate-drain or drain-source voltage of every
       size on and off at both input extremes, at most 1.95 V at every corner.
   * - No check of the common-mode loop could fail. The sign was printed but not judged, the
       margin folded a positive loop into a good one, and a stage latched at a rail passed the
       start-up count.
     - serious
     - The loop sign is a row that must be 1, the margin is read from that sign, and the start-up
       count fails away from the applied input or the references' mean.
     - ``cm_loop``, ``pm_cmfb`` and ``cm_offset`` rows, and the planted fault that puts the CMFB
       control on the tail, caught by ``cm_loop`` and ``pm_cmfb`` (run now).
   * - The DAC switches released 0.2 ns after the next stage's track switch opened at ss_cold,
       and the residue was read at the logic-level psa edge.
     - serious
     - The DAC selects clear on the falling clock edge in tick 6, and each residue is judged when
       the next stage's track switch opens.
     - ``dac_margin`` row, at least 1 ns at every corner, and the function rows read at that
       instant (run now).
   * - The noise estimate used the plan's virtual-ground capacitance, 0.45 pF, while the input
       pair alone presents over 1.2 pF, leaving 4% of margin at ss_hot before extraction.
     - serious
     - The bench reads the vg capacitance from the circuit in its reset state. Cc of 3.2 pF and
       1.5 pF output capacitors cut the output stage's noise bandwidth.
     - Noise row at every corner on the extracted core.
   * - The failure note on the level-shift bias gave a droop of 2 mV per hold where the
       0.12 us time constant gives about 29% of a gate step.
     - minor
     - The note is corrected with the figure from a run.
     - The failure note "Slow recovery of the output stage bias".
   * - The five bootstrapped switches were copies of one circuit with different widths.
     - minor
     - One parametrised schematic, instantiated by each size.
     - The stress row, which runs every size.
   * - The phase generator's edges followed the analog time points, 9.3 ps rms off the 100 ns
       grid at ss_cold, which alone took the SNDR from about 75 to 65.6 dB.
     - serious
     - The bench clock is a trapezoid with a breakpoint just after each threshold crossing.
     - ``sample_edges_step`` and ``sample_edges_tone`` rows, at most 1 ps rms at every corner
       (run now).
   * - The common-mode kick of a D = 0 residue took vg to -0.29 V at ff_cold.
     - minor
     - The lowest vg after the first five periods is printed and judged.
     - ``vg_low`` row, at least -0.3 V at every corner.
   * - The output common mode settled 11 mV from the references' mean at ss_hot, because the
       CMFB level sink lost current in triode.
     - minor
     - vcmref has its own low-Vdsat mirror and tracks the control level.
     - ``cm_offset`` row, within 10 mV at every corner.
   * - Threshold plates closed up to 4.1 ns into the one-tick pd, so their kick stayed on the
       preamp inputs: 50.8 mV at ss_hot.
     - serious
     - Plate switches close at once and open late.
     - ``threshold`` row, timed by the phase table.
