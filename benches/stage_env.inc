* SMDAC stage testbench surroundings

* references behind 50 ohm, as a reference buffer
rrefp vrefp_src vrefp 50
rrefn vrefn_src vrefn 50
rcmi vcmi_src vcmi 50

* bias current sink, source in each bench
rbias ibias 0 10meg

* input through 25 ohm per leg
rinp vinp_src vinp 25
rinn vinn_src vinn 25

* gated 160 MHz clock behind 50 ohm, 100 ps edges, rising at 3.125 ns
* The logic sees the clock only at time points. vcrossings drives nothing, but its vertices are
* breakpoints 0.2 ps after each threshold crossing, so every edge reaches the logic at an exact
* time. The trapezoid itself sets no breakpoints and the clock node carries no capacitor, which
* leaves the time step free at the edges where nothing analog moves.
bclkfree clkfree 0 v = {vddd} * u(time - 3.125n)
+ * max(0, min(1, max((time - 6.25n * floor(time / 6.25n) - 3.125n) / 100p, 1 - (time - 6.25n * floor(time / 6.25n)) / 100p)))
vcrossings crossings 0 pwl(0 0 3.1752n 1 6.3002n 0 9.4252n 1) r=3.1752n
rcrossings crossings 0 1meg
bclk clkgated 0 v = v(clkfree) * v(clk_en)
rclk clkgated clk 50

* reset, released after three clock periods
vrst rst_src 0 pwl(0 0 19.5n 0 19.6n {vddd})
rrst rst_src rst_n 50

* phase generator
xlogic clk rst_n comp_p comp_n psa psap dac_p dac_z dac_n pd fb ph_s ph strobe code1 code0 phase_gen

* stage
xdut vinp vinn voutp voutn vrefp vrefn vcmi ibias
+ psa psap dac_p dac_z dac_n pd fb ph_s ph strobe comp_p comp_n vdda vddd 0 smdac

* next stage: 1 pF each side, sampled in psa, reset to mid-rail in ph
xload voutp voutn psa ph vcm_load vdda vddd 0 next_stage
rloadp vrefp_src vcm_load 100
rloadn vrefn_src vcm_load 100

.subckt next_stage voutp voutn track reset vcm vdda vddd vss
xdtrack track track_g track_b vddd vss phase_driver
xdreset reset reset_g reset_b vddd vss phase_driver
xstp voutp lp track_g vdda vss boot_fb
xstn voutn ln track_g vdda vss boot_fb
xrsp vcm lp reset_g vdda vss boot_fb
xrsn vcm ln reset_g vdda vss boot_fb
xcp lp vss sky130_fd_pr__cap_mim_m3_1 W=22.36 L=22.36 MF=1 m=1
xcn ln vss sky130_fd_pr__cap_mim_m3_1 W=22.36 L=22.36 MF=1 m=1
.ends
