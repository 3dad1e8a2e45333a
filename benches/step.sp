SMDAC step and level sequence
.include $ROOT/spice/phase_gen.spice
.include $ROOT/spice/smdac_core.spice
.include $ROOT/spice/sub_adc.spice
.include $ROOT/spice/smdac.spice
.include $ROOT/benches/stage_env.inc

* supplies and references
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrefp vrefp_src 0 1.4
vrefn vrefn_src 0 0.4
vcmi vcmi_src 0 0.45
ibias ibias 0 20u

* start of sample period 0 (tick 0 after reset)
.param tq = 21.875n

* Differential input in volts. Five periods at 0 V let the CMFB and the output stage bias settle
* from the operating point. Levels change in tick 8, inside the hold, and are held two periods:
* -FS, -0.6, -0.3, -0.1, 0.1, 0.3, 0.6 and +FS over periods 5 to 20. Periods 21 and 22 hold 0.5 V,
* then the next input sits at -FS in the hold and steps to +FS in tick 2 of period 23, while the
* residue of 0.5 V forms. -FS is held in 24 and 25, +FS is sampled in 26, +FS held to 28, -FS
* sampled in 29.
vvd vd 0 pwl(0 0
+ {tq+450n} 0
+ {tq+450.2n} -1
+ {tq+650n} -1
+ {tq+650.2n} -0.6
+ {tq+850n} -0.6
+ {tq+850.2n} -0.3
+ {tq+1050n} -0.3
+ {tq+1050.2n} -0.1
+ {tq+1250n} -0.1
+ {tq+1250.2n} 0.1
+ {tq+1450n} 0.1
+ {tq+1450.2n} 0.3
+ {tq+1650n} 0.3
+ {tq+1650.2n} 0.6
+ {tq+1850n} 0.6
+ {tq+1850.2n} 1
+ {tq+2050n} 1
+ {tq+2050.2n} 0.5
+ {tq+2250n} 0.5
+ {tq+2250.2n} -1
+ {tq+2312.5n} -1
+ {tq+2312.7n} 1
+ {tq+2350n} 1
+ {tq+2350.2n} -1
+ {tq+2550n} -1
+ {tq+2550.2n} 1
+ {tq+3150n} 1
+ {tq+3150.2n} -1)
bvinp vinp_src 0 v = 0.9 + 0.5 * v(vd)
bvinn vinn_src 0 v = 0.9 - 0.5 * v(vd)

* clock stopped for 48 ticks in tick 12 of periods 26 and 29, so those holds run 300 ns longer
vclken clk_en 0 pwl(0 1 {tq+2679n} 1 {tq+2679.1n} 0 {tq+2979n} 0 {tq+2979.1n} 1
+ {tq+3279n} 1 {tq+3279.1n} 0 {tq+3579n} 0 {tq+3579.1n} 1)

* KLU, and ngspice's usual trtol of 7 in place of the 1 that it forces while XSPICE devices are
* present. Against trtol = 3 (itself within 0.05 mV of a reltol = 1e-4 run at ss_cold) this moved
* the settling error by 0.004 mV at tt and 0.0002 mV at ss_hot, kept the function errors and took
* 40% less time. The clock crossings keep the logic's edge times exact.
.options klu

.control
set xtrtol=7
save v(voutp) v(voutn) v(vrefp) v(vrefn) v(ph) v(psa) v(psap) v(code1) v(code0) v(vinp_src) v(vinn_src) v(xdut.psap_g) v(xload.track_g) v(xdut.dac_p_g) v(xdut.dac_z_g) v(xdut.dac_n_g) v(xdut.dac_p_gb) v(xdut.dac_n_gb) v(xdut.vgp) v(xdut.vgn)
tran 1n 3.68u
set wr_singlescale
set wr_vecnames
wrdata step.dat v(voutp) v(voutn) v(vrefp) v(vrefn) v(ph) v(psa) v(psap) v(code1) v(code0) v(vinp_src) v(vinn_src) v(xdut.psap_g) v(xload.track_g) v(xdut.dac_p_g) v(xdut.dac_z_g) v(xdut.dac_n_g) v(xdut.dac_p_gb) v(xdut.dac_n_gb) v(xdut.vgp) v(xdut.vgn)
.endc
.end
