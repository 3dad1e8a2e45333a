SMDAC full-scale hold steps for the model comparison
.include $ROOT/spice/sub_adc.spice
.include $ROOT/spice/smdac.spice

* supplies and references behind 50 ohm, as a reference buffer
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrefp vrefp_src 0 1.4
vrefn vrefn_src 0 0.4
vcmi vcmi_src 0 0.45
rrefp vrefp_src vrefp 50
rrefn vrefn_src vrefn 50
rcmi vcmi_src vcmi 50
ibias ibias 0 20u
rbias ibias 0 10meg

* phases and differential input, written for this run
.include phases.inc
bvinp vinp_src 0 v = 0.9 + 0.5 * v(vd)
bvinn vinn_src 0 v = 0.9 - 0.5 * v(vd)
rinp vinp_src vinp 25
rinn vinn_src vinn 25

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

* The operating point has every phase low, so no loop holds the outputs' common mode and it
* rails. Start the stage as in its reset state: outputs at 0.9 V, vg on vcmi and the CMFB
* control at its level there, so the sense capacitors hold the charge of a settled stage.
* Otherwise the common mode takes about ten periods to settle.
.ic v(voutp)=0.9 v(voutn)=0.9 v(xdut.vgp)=0.45 v(xdut.vgn)=0.45 v(xdut.cmc)=$CONTROL

.options klu

.control
save v(voutp) v(voutn) v(ph)
tran 0.5n $STOP
set wr_singlescale
set wr_vecnames
wrdata step.dat v(voutp) v(voutn) v(ph)
.endc
.end
