SMDAC start-up from empty capacitors
.include $ROOT/spice/phase_gen.spice
.include $ROOT/spice/smdac_core.spice
.include $ROOT/spice/sub_adc.spice
.include $ROOT/spice/smdac.spice
.include $ROOT/benches/stage_env.inc

* supplies, references, bias and input ramped together in 1 us
vdda vdda 0 pwl(0 0 1u {vdd})
vddd vddd 0 pwl(0 0 1u {vddd})
vrefp vrefp_src 0 pwl(0 0 1u 1.4)
vrefn vrefn_src 0 pwl(0 0 1u 0.4)
vcmi vcmi_src 0 pwl(0 0 1u 0.45)
ibias ibias 0 pwl(0 0 1u 20u)
vclken clk_en 0 1

* 0.3 V differential input
vinp vinp_src 0 pwl(0 0 1u 1.05)
vinn vinn_src 0 pwl(0 0 1u 0.75)

* KLU, and trtol = 3 in place of the 1 that ngspice forces while XSPICE devices are present.
* At ss_cold this gives the count of a reltol = 1e-4 run and its final common mode within 0.07 mV.
* The common mode is a switched-capacitor equilibrium, and trtol = 7 moved it by 1.3 mV at tt.
* The clock crossings keep the logic's edge times exact.
.options klu

.control
set xtrtol=3
save v(voutp) v(voutn) v(vrefp) v(vrefn) v(ph) v(psa) v(vinp_src) v(vinn_src)
* 15 holds after the ramp: counts up to 10 periods with the 5-hold settled tail
tran 1n 2.5u uic
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(voutp) v(voutn) v(vrefp) v(vrefn) v(ph) v(psa) v(vinp_src) v(vinn_src)
.endc
.end
