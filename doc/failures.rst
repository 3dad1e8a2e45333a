Design failures
===============

Each entry gives what failed while the first whole stage was built, its cause and the fix.

Opamp
-----

Collapsed first bias
   The first sizing assumed a PMOS threshold near 0.5 V. The kit's pfet_01v8 needs about 0.9 to
   1.0 V at these sizes, so the tail and input pair left no headroom. The input pair was made
   wide and short, with its body on the tail.

Low DC gain
   The first cut gave 58 dB with 0.15 um cascodes and output devices. Cascodes and output devices
   moved to 0.3 um.

CMFB control level
   An NMOS control device put the CMFB control node near 0.8 V, where a plain switch is not allowed.
   A PMOS copy of the reference now drives the load mirror diode, so the control node sits near
   0.43 V. This also gives the inversion that makes the common-mode loop negative.

Output common mode 15 mV low
   Channel-length modulation of the tail upset the ratio of tail and load currents. The load mirror
   diode was narrowed from 4 to 3.7 um.

Tail in triode at ss_cold
   The input pair's Vsg left the tail 0.19 V against a Vdsat of 0.285 V at ss_cold. A wider input
   pair saved 0.1 V.

Loads near triode at ff_cold
   The NMOS loads had 0.147 V against a Vdsat of 0.13 V. A second bias branch raised the cascode
   gate by 0.2 V, and 0.1 V of source degeneration under the loads cut their noise.

Hold noise over the limit
   The first cut gave 259 uV against 220 uV. The NMOS loads were the largest term. Source
   degeneration, Cc of 2.7 pF, a wider input pair and wider ph and ph_s switches brought the
   total to 202 uV at tt and 214 uV at ss_hot.

Virtual-ground capacitance in the noise estimate
   The noise bench took the plan's 0.45 pF for the virtual-ground parasitic, but the input pair,
   switches and wiring present 1.0 to 1.5 pF, which made 216 uV at ss_hot against the 220 uV
   limit. The bench now takes the vg capacitance from the vg admittance in the reset state at
   1 MHz, which also works on an extracted core.

Output stage noise
   The output devices and zero resistors made about half the hold noise, and it did not fall as
   Cc grew. A 1.5 pF capacitor from each output to ground limits their noise bandwidth. With Cc at
   3.2 pF the ss_hot total fell from 216 to 190 uV, with phase margin and slew close to before.

CMFB level sink in triode
   Mb3 (1/1 um at 20 uA, its drain at vcmref between 0.27 and 0.48 V) lost 6 to 15% of its current
   over corners, so the output common mode settled -11 to +7 mV from the references' mean. vcmref
   now has its own low-Vdsat 16/2 um mirror, and Mcr runs at the current density of the control
   device, which brings the offset within 4 mV at every corner.

Input pair starved in the hold
   The PMOS cascode under the input pair had its gate at ground. Its Vsg of nearly 1 V held the
   pair's drain near 1 V, so with the virtual ground at 0.2 to 0.25 V in the hold the pair was in
   triode. The loop gain fell from 73 dB at 0.45 V to 57 dB at 0.23 V, and the stage rang for
   tens of nanoseconds. The PMOS cascode was removed. The input pair, now 480/0.5 um, drains
   straight into the cascoded NMOS loads, which keeps 74 dB of open-loop gain over 0.2 to 0.5 V.

Slow recovery of the output stage bias
   The level-shift capacitor of each class-AB output took its charge through 740 kohm, a time
   constant of 1.1 us. After power-up or any large disturbance the PMOS output device stayed
   under-driven for several microseconds, and the stage rang until it recovered. The bias
   resistor is now 74 kohm (about 0.1 us). At 0.1 us the gate still droops by less than 2 mV of
   a 0.2 V swing within one hold, and the loop removes that.

Tail in triode in the D = 0 residue at ss_cold
   With both b plates on vrefp for D = 0, the virtual ground rose to about 0.45 V, and at ss_cold
   the input pair's Vsg of 1.13 V left the tail 0.13 V. The output common mode in the loop bench
   moved 53 mV and the bench stopped. D = 0 now takes both b plates to vrefn, which moves the
   virtual ground to about 0.1 V in that residue.

Memory of the previous residue
   About 7% of each residue reached the next held sample. In the one-tick pd phase the 4 um
   virtual-ground reset, the 10 um output short and the 2 um first-stage short could not undo a
   1 V residue, because the opamp drove its outputs against the short while its first-stage
   outputs recovered through 870 ohm. The reset switch is now 16 um, the output short 30 um and
   the first-stage short 16 um, and the held samples match the input within 2 mV at tt.

Residue error in proportion to the residue step
   On the extracted core the tone testbench at tt gave residues up to 2.3 mV from
   2v_held - D.Vref, about -2.2 mV for each volt between the held value and the residue. The
   first-stage outputs move by that step divided by the output stage's gain, and with the virtual
   ground isolated the move reaches it through the input pair's gate-drain capacitance and wiring
   (about 75 fF) and through the first stage's gain of about 95. The output devices and their
   replica went from L = 0.3 to 0.5 um at the same widths, which doubles the output stage's DC
   gain (opamp gain 72 to 77 dB at tt) and brings the worst residue to 1.7 mV.

First full-scale hold ringing at ss_cold
   With the longer output channel, a 180 um output PMOS or a 1:9 replica made the first -FS hold
   after a run of zero inputs ring at ss_cold, where the output near VDDA leaves the PMOS little
   drain voltage. The hold had not settled at its end, and that residue missed by 2 to 9 mV. The
   PMOS keeps 120 um with the replica at 1:10.

Zero resistor against the reset of the Miller capacitors
   A 360 ohm zero resistor won back 8 degrees of phase margin, but it doubled the time constant
   with which the one-tick pd phase empties the Miller capacitors through the two shorts. The held
   samples then carried 0.3 mV per volt of the previous residue and the tone SFDR fell from 82 to
   70 dB at tt. The resistor stays at 180 ohm.

Layout
------

Cff larger than Cfs after extraction
   Each virtual-ground line ran beside the output line further than beside the b line, so Cff
   gained more wiring capacitance than Cfs and the residue gain fell below 2. The b lines now run
   on past their risers as far as the output lines, which leaves Cfs/Cff at 0.9996 on each side
   (extracted capacitances at typical).

Phase edges coupled into the virtual grounds
   The phase and reference risers ran next to the virtual-ground risers, so each phase edge
   coupled into vg. A grounded riser now stands between them.

Hold gain 0.7% low after extraction
   The middle channel adds about 109 fF of wiring capacitance in parallel with Cfs and Cff of each
   side, and the a and s lines added only 92 to 95 fF to Cs, so Cs/(Cfs + Cff) came out at 0.993
   and 0.994 instead of 1. The held samples lost 0.7% of their amplitude, and at the low
   capacitance corners full-scale levels came close to the 10 mV held-against-applied limit.
   The a and s lines of each side now run beside each other across the whole array, which gives
   0.9992 and 1.0004.

Logic
-----

DAC release raced the next stage
   The DAC selects cleared on the same clock edge that ended psa, and their switches opened 0.04
   to 0.05 ns before the next stage's track switch driver. Judged at the next stage's sampling
   instant, 8 residues at tt and 5 at ss_cold missed the 2 mV limit. The selects now clear on the
   falling clock edge in tick 6, about 3.1 ns after the next stage samples, and that margin is a
   row.

Port buffers as delay cells
   buffer_ports chose clkdlybuf4s15_1 for every port, about 0.45 ns each at the slow corner, and
   the comparator loop then missed by about 0.5 ns. The flow now names buf_2 for the port buffers.

Strobe net left unsized
   With the strobe at its port declared a generated clock, the flow treated its net as a clock
   and did not size or buffer it, so the loop missed by 0.24 ns. The flow now gets the loop in two
   budgets, and only the timing of the routed block uses the generated clock.

Comparator slower than the flow assumed
   The first constraints gave the comparators 1.1 ns from the strobe at the phase generator's port
   to a decision, from a run at 50 mV of overdrive. The decision testbench then read 1.15 ns at
   ss_hot for a rising comp_p. The constraints now take 1.2 ns, the setup slack fell from 0.12 to
   0.02 ns, and the decision time is a row at every corner.

Model
-----

Model step run off its common mode
   The transistor step run of the model testbench started from an operating point with every
   phase low, where no loop holds the output common mode. The outputs sat near 0 V and needed
   about ten periods to reach 0.9 V, and a stretched hold drifted by 0.3 mV. The deck now starts
   the outputs at 0.9 V, vg on vcmi and the CMFB control at its reset-state level with .ic.

Slew read from the feedback kick
   The charge step into vg first kicks the hold output 0.2 V the wrong way through the feedback
   capacitors, which read as 1300 V/us. The slope is now taken only once the output is 10% of the
   way to its final value, which gives 96 to 128 V/us.

Schematics
----------

Swapped resistor ends pass netgen
   netgen treats the two ends of res_high_po as interchangeable, so a resistor drawn upside down
   still matched uniquely. res_high_po writes its bottom pin first, so the device line changed.
   The schematic check therefore compares the sorted device lines as well as running netgen.

Stale switch wrapper netlists
   The wrapper netlists (boot_in, boot_pd and the others) contain the switch's own subcircuit,
   but depended only on their own drawing. After the switch was redrawn they still held the old
   copy. The Makefile now makes them depend on boot_switch.sch and boot_switch.sym.

Schematic pictures cut off
   Without a window, xschem's full view keeps a fixed shape, so the SVG export of a wide drawing
   lost its top and bottom. ImageMagick's SVG renderer also stops on xschem's style classes. The
   picture script now passes the drawing area explicitly and puts the styles and a font inline.

Testbenches
-----------

DC point of the loop bench
   A 100 Gohm divider from vout to vg, meant to give vg a DC path, closed a positive input
   common-mode loop and hid the CMFB sign. It was removed, and vg takes its DC level through
   1 Gohm to vcmi.

Common-mode loop broken at cmc alone
   The input common mode closes a positive loop of its own through the capacitors and the tail
   (43 dB at 180 degrees from 100 Hz to 100 kHz), so the loop seen only at the CMFB control
   turned through 180 degrees, and the old margin, folded into 0 to 360 degrees, could not tell a
   positive loop from a negative one. The loop bench now injects the common mode at the opamp
   inputs too, combines both return differences, reads each loop's sign where its gain peaks and
   its margin from that sign, so a positive loop reads a negative margin.

Closed bootstrapped switches in AC benches
   A closed bootstrapped switch holds its gate above its source only by the charge of its boost
   capacitor, which an operating point does not have. Each boost node now takes its level
   through 100 Mohm from a bench source. With 1 Gohm, leakage held the node 120 mV low.

Time step of the stage transients
   The output step of 0.1 ns also capped the internal time step, so a 3.5 us run took over
   20 CPU minutes. The output step is now 1 ns, and the integrator still takes small steps at
   every edge.

Bench clock seen at time points
   The input bridge of the phase generator turned the clock's threshold crossing into an edge
   only at the next analog time point, 10 to 20 ps late by an amount that followed the step. The
   sampling edges deviated from the 100 ns grid by 9.6 ps rms at ss_cold, which took the SNDR from
   75 to 64 dB. The clock is now a trapezoid with no breakpoints of its own, with a breakpoint
   0.2 ps after each crossing, and the rms deviation of the sampling edges is a row.

trtol held at 1 by XSPICE
   With any XSPICE device in a deck, ngspice sets trtol to 1 and ignores ``.options trtol``, so an
   earlier speed-up credited to trtol = 20 was noise. The transient testbenches now
   ``set xtrtol=3``, which holds every figure within 0.05 mV of a reltol = 1e-4 run; xtrtol = 7
   moved residues by 0.13 mV at ss_cold.

Reference read in the psa kick
   Reading Vref at the new residue instant picked up a 1 to 2 mV kick from the psa switches on the
   reference pins. Vref is now read at the psa fall.

Threshold search sensitive to the solver
   While the plate kick was still on the preamp inputs at the end of pd, KLU, a 1 ns step cap or
   reltol = 1e-4 moved single threshold samples by up to 8 mV. With the kick gone, reltol = 1e-3
   still moved the thresholds by up to 5 mV with the time step, because the search resolves a
   fraction of a millivolt on the preamp inputs. The testbench runs at reltol = 2e-4 with KLU and
   a 2 ns step cap. Of 16 thresholds found to 0.5 mV at 1e-5 with 0.2 ns steps, 13 lay inside its
   brackets and three within 0.25 mV of them. A comparator still deciding 3.1 ns after the strobe
   is read again at the end of the strobe.

Tone bench time-out
   At ss_cold and ff_cold the tone bench had not finished after the default 30 minutes while
   eight runs shared the machine. It now has 60 minutes.

Start-up count held to the CM target
   The start-up count first required the output common mode within 10 mV of the reference. At
   ss_hot the common mode settles 11 mV low, a static error of the CMFB, so the bench reported
   no figure. The count then judged the held value and the common mode only against their own
   final values, so a stage latched at a rail passed in one cycle. The count now also fails when
   the last held value is more than 10 mV from the applied input or the last common mode more
   than 10 mV from the references' mean, and the CMFB was mended (CMFB level sink in triode).

Virtual grounds read inside the core
   Once the core brought vgp and vgn out as ports, the step testbench still read them by their
   names inside the core. ngspice keeps no such name for a port, so every step run gave no
   figure. The testbench reads them at the ports.

Faults planted in the schematic alone
   The CMFB-sense fault changed only the opamp's connections in the schematic. With the core
   simulated from its layout, signoff found that the extraction no longer matched the patched
   schematic and gave no figure. Each circuit fault in the core now patches the layout script as
   well. The Miller fault first drew a 20 um square capacitor, and the placement that follows
   the capacitor's width then shorted xp to vss. The fault now keeps the width and draws a
   quarter of the height.

Static states railed by mismatch
   With mismatch the hold and residue states of the core testbench have no DC path that holds
   their differential output, so an operating point put it at 1.2 to 1.7 V. The mismatch testbench
   servos each output to a target through 1 Gohm from a copy low-passed at 1e9 s, which is open
   in the AC runs, and takes offset and gains from the charge on vg.

Bootstrap lost in operating points
   At full-scale outputs the fixed bench boost level left the fb switches 35 mV of gate drive,
   and at ss_cold one operating point found a residue input switch with its bootstrap collapsed.
   The mismatch testbench ties the boost nodes and gates of the closed switches through 10 Mohm
   to one supply above their output's level in each run, and fails a run with less than 1 V of
   drive.

Hold and residue on two draws
   The hold and residue states are separate instances of the core with their own mismatch draws.
   A residue gain taken as the ratio of the two states' charge per output volt mixed the
   capacitors of two samples and spread over 0.07% at tt instead of 0.03%. The residue gain now
   comes from the residue instance alone, with Cfs from a drive of its b plates.

Threshold search with long time steps
   Steps of up to 1 ns in the threshold search, in place of 0.2 ns, halved its time, but in 2 of
   30 samples at tt a comparator output was still between the logic levels 3.1 ns after the
   strobe, so those runs gave no threshold. The search keeps 0.2 ns steps and takes 5 bisection
   steps instead of 7, and reads the error at the far end of the last bracket.

Common mode with a looser truncation tolerance
   With trtol = 7 the start-up testbench settled its output common mode 1.3 mV away from the
   trtol = 3 run at tt, while held values and residues of the tone and step testbenches moved by
   0.03 mV or less. The switched-capacitor CMFB sums a small charge error every period, so the
   start-up testbench keeps trtol = 3 and is shortened from 3.5 to 2.5 us instead.

Switches and comparators
------------------------

Boosted nodes against grounded gates
   While a bootstrapped switch was on, XM8 held pg at vss and cp sat one boost above the switched
   node, so XM6 and XM7 saw up to 3.5 V, against the 1.95 V model range of the kit's 1.8 V devices.
   pg now follows the bottom plate: a minimum-size device kicks it there and a device gated by g
   holds it. The worst device of any size now sees 1.94 V at ff_cold (stress bench).

Output short boosted from one output
   At the start of pd the output short's gate sat one boost above voutp, so VDDA plus the residue
   above voutn. The short is now two halves in series, each boosted from its own output, and the
   first-stage short is built the same way.

Discharge device at VDDA inputs
   With its gate at VDDA, the gate-discharge device XM10 saw 2.5 V when the switched nodes sat at
   VDDA after reset. Its gate now sits on cp, with a cascode gated by VDDA above the onb device.

Bottom plate below ground at turn-on
   The bottom plate floated while the boost capacitor charged the gate and dipped to -0.47 V. A
   res_high_po delays the ground release until the bottom-plate follower conducts.

Switch control overshoot
   The phase driver's edge overshot the switch's own control inverter by about 90 mV at ff_cold,
   more than the stress margin. A res_high_po now filters the control input of each switch.

Input switch on-resistance
   With a 40 um main device the input switch had 45 ohm at ss_hot. It is now 48 um with a larger
   boost capacitor, 34 ohm at ss_hot.

Comparator threshold moved outward
   The threshold plate switches released before the preamp input reset, so their charge
   injection altered the sampled reference, and the ph release reached the preamp during the
   decision. Slow inverters on the plate switch gates now open the reset first and move the
   release after the decision.

Threshold plates closed late in pd
   The slow inverters that put the plate switches' release after the reset and the decision
   delayed their turn-on as much. At ss_hot the PMOS plate switches closed 4.1 ns into the
   6.25 ns pd and the NMOS ones 2.5 ns in. The 1 V plate step kicks the preamp inputs by about
   0.1 V, and with the reset switch's time constant of about 1.3 ns there, 15 to 18 mV of the kick
   was still on gp - gn when pd ended. Both thresholds moved inward by 20 to 30 mV, and mismatch
   in the long delay devices and the reset switches spread the error to 50.8 mV at ss_hot and
   ss_cold (30 samples). The threshold testbench missed it, because it started with pd high and
   simulated one truncated period for each bisection step. The device that drives each turn-on
   edge is now 0.15 um long, so the plates close 0.16 to 0.36 ns into pd or ph. The release edges
   stay slow, with L = 4 um on the NMOS release devices so that the PMOS switches open as late as
   the NMOS ones, 1.1 to 1.5 ns after their phase falls at ff_cold and 2.0 to 3.5 ns at the other
   corners. The testbench now runs whole periods of the phase table, and the worst of 30 samples
   is 18.6 mV at every corner.

Decision inside a threshold too slow
   Timed by the phase table, with the outputs shorted in pd, a held value 50 mV inside a
   threshold was decided in 1.38 ns at ss_hot, and in 1.27 ns once the plates were mended, against
   1.2 ns. The earlier decision testbench kept the previous held value on the outputs through a
   100 ns pd, which added its step to the overdrive. A falling decision also passes one more NOR
   gate of the SR latch than a rising one. A 6 um StrongARM tail, a 3 um latch input pair and
   1 um NOR devices on oa and ob (smaller PMOS, larger NMOS) give 0.57 to 1.13 ns.

Comparator offset
   An 8/0.3 um preamp pair gave about 8 mV sigma. A 16/0.7 um pair gives about 6 mV, the best
   balance of pair area against its gate load on C1.

Threshold search time
   Each bisection step reloaded the models, and a forced small time step made the search take
   114 s. The search now runs every step of both thresholds in one transient and sets the levels
   at stops between periods. It tests nominal first and then 15.6 mV to one side, so most
   thresholds take four steps, and a run takes about 6 s.

On-resistance bench
   Forcing a current into an open switch drove its far side to 50 V. The bench now holds 10 mV
   across each closed switch.

Crossed corners
---------------

Boost nodes of the loop and noise testbenches
   The loop and noise testbenches tie each closed switch's boost node (cp) through 100 Mohm to a
   bench source. At 85 C with fast NMOS, junction leakage holds these nodes 360 to 400 mV low,
   past the testbench's 100 mV check, so ff_hot_1v71 and fs_hot_1v89 give no loop or noise figure.
   A 10 Mohm tie holds the mean drop to 87 mV there, but it sent both input switches of the
   residue state off at ss_cold. With no charge on the boost capacitor, a switch has a second DC
   state (gate low, cp clamped to VDDA), and which state the operating point finds changes with
   the tie value and the corner, whatever the value. The check reads only three of the tied nodes,
   so a switch can sit off unseen. At ff_cold the hold-state CMFB sense switch (xscmp) is off with
   100 Mohm, and pm_hold reads 72.0 deg against 69.7 deg with every switch on. Tying the gate (g)
   of each switch as well as cp, both through 10 Mohm, put every tied switch on at the four locked
   corners and the nine crossings in both testbenches, with at most 67 mV of drop at ff_hot_1v71.
   Both testbenches now tie g and cp of every closed switch through 10 Mohm.

Output and first-stage shorts untied in the noise testbench
   The reset state of the noise testbench ties xrst.xspd.cp and xrst.xsx.cp, but boot_pd and
   boot_x are two half switches whose boost nodes are cpa and cpb, so both ties reach new
   unconnected nodes. Those boost nodes float to wherever leakage takes them. At fs_cold_1v71 they
   sat at 1.56 V, the first-stage short was only partly on, and the virtual-ground capacitance
   read 77 pF, which gave 379 uV of noise. With cpa, cpb, ga and gb of both shorts tied, the same
   corner gives 3.47 pF and 158 uV, and tt gives 180.2 uV against 182.8 uV.

Held gain at low capacitors
   At ss_hot_rc_low the step testbench counts three function errors. A +1 V input is held at
   +0.990 V, beyond the 10 mV limit of the unity-gain check, and two residues of a +0.3 V input
   lie 2.0 mV from 2 v_held - D Vref. The held value is small by 0.7 to 1.0% at full scale at
   every crossing, and the capacitor corner sets most of it. At tt the largest error at full scale
   is 7.4 mV with high resistors and capacitors, 7.8 mV with low resistors and high capacitors,
   9.5 mV with high resistors and low capacitors and 9.7 mV with both low. The opamp's open-loop
   gain is 71.8 dB at both passive corners, which accounts for under 1 mV. The cause was the
   wiring capacitance of Cs against that of Cfs and Cff (Hold gain 0.7% low after extraction),
   and the layout now balances it.
