SMDAC coherent tone at 9.21875 MHz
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
vclken clk_en 0 1

* -1 dBFS differential tone, 59 cycles in 64 samples
vinp vinp_src 0 sin(0.9 0.445625 9.21875meg 0 0 0)
vinn vinn_src 0 sin(0.9 -0.445625 9.21875meg 0 0 0)

* KLU, and ngspice's usual trtol of 7 in place of the 1 that it forces while XSPICE devices are
* present. Against trtol = 3 (itself within 0.1 dB of a reltol = 1e-4 run at ss_cold) the held
* values agree within 0.03 mV and the residues less twice the held values within 0.03 mV, at tt
* and ss_cold, once a common sampling delay of 17 to 21 ps is taken out. SFDR moved by 0.1 dB at
* tt and 1.0 dB at ss_cold, and the run takes a third to a half less time.
* The clock crossings keep the logic's edge times exact.
.options klu

.control
set xtrtol=7
save v(voutp) v(voutn) v(vrefp) v(vrefn) v(ph) v(psa) v(psap) v(code1) v(code0) v(vinp_src) v(vinn_src) v(xdut.psap_g) v(xload.track_g) v(xdut.dac_p_g) v(xdut.dac_z_g) v(xdut.dac_n_g) v(xdut.dac_p_gb) v(xdut.dac_n_gb) v(vdda) i(vdda)
tran 1n 7.47u
* supply power over the 64 sample periods of the record
meas tran vdda_avg avg v(vdda) from=1.0u to=7.4u
meas tran idda_avg avg i(vdda) from=1.0u to=7.4u
let vdda_mw = -1000 * vdda_avg * idda_avg
print vdda_mw
set wr_singlescale
set wr_vecnames
wrdata tone.dat v(voutp) v(voutn) v(vrefp) v(vrefn) v(ph) v(psa) v(psap) v(code1) v(code0) v(vinp_src) v(vinn_src) v(xdut.psap_g) v(xload.track_g) v(xdut.dac_p_g) v(xdut.dac_z_g) v(xdut.dac_n_g) v(xdut.dac_p_gb) v(xdut.dac_n_gb)
.endc
.end
