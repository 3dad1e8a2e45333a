* SMDAC stage

.subckt smdac vinp vinn voutp voutn vrefp vrefn vcmi ibias
+ psa psap dac_p dac_z dac_n pd fb ph_s ph strobe comp_p comp_n vdda vddd vss

* phase drivers
xdpsa psa psa_g psa_gb vddd vss phase_driver
xdpsap psap psap_g psap_gb vddd vss phase_driver
xddacp dac_p dac_p_g dac_p_gb vddd vss phase_driver
xddacz dac_z dac_z_g dac_z_gb vddd vss phase_driver
xddacn dac_n dac_n_g dac_n_gb vddd vss phase_driver
xdpd pd pd_g pd_gb vddd vss phase_driver
xdfb fb fb_g fb_gb vddd vss phase_driver
xdphs ph_s ph_s_g ph_s_gb vddd vss phase_driver
xdph ph ph_g ph_gb vddd vss phase_driver
xdstrobe strobe strobe_g strobe_gb vddd vss phase_driver

* input sampling switches
xsinp vinp ap psa_g vdda vss boot_in
xsinn vinn an psa_g vdda vss boot_in

* Cfs to the outputs in fb
xsfbp voutp bp fb_g vdda vss boot_fb
xsfbn voutn bn fb_g vdda vss boot_fb

* CMFB refresh capacitors to the outputs in fb
xscmp voutp rvp fb_g vdda vss boot_cm
xscmn voutn rvn fb_g vdda vss boot_cm

* output and first-stage shorts in pd
xspd voutp voutn pd_g vdda vss boot_pd
xsx xp xn pd_g vdda vss boot_x

* core, amplifier inputs crossed so voutp feeds back to vgp
xcore ap an bp bn voutp voutn xp xn rvp rvn vcmi vrefp vrefn ibias
+ psa_g psa_gb psap_g ph_s_g ph_g pd_g fb_g dac_p_g dac_n_g dac_p_gb dac_z_g dac_n_gb vdda vss
+ vgp vgn cmc vgn vgp cmc smdac_core

* sub-ADC
xadc voutp voutn vrefp vrefn vcmi pd_g pd_gb ph_g ph_gb strobe_g ibias comp_p comp_n vdda vss sub_adc

* wire loads between blocks
cw_ap ap vss 15f
cw_an an vss 15f
cw_voutp voutp vss 40f
cw_voutn voutn vss 40f
cw_psa psa_g vss 30f
cw_pd pd_g vss 30f
cw_fb fb_g vss 30f
cw_ph ph_g vss 20f
.ends
