* SMDAC core
* opamp, CMFB, bias, capacitor array and plain switches; bootstrapped switches attach at the ports

* The opamp inputs and the CMFB control are brought out apart from the nodes that drive
* them, so the loop and noise testbenches can break both loops on the core as drawn. The
* level above joins vgp to opinn, vgn to opinp and cmc to opcmc.
.subckt smdac_core ap an bp bn voutp voutn xp xn rvp rvn vcmi vrefp vrefn ibias
+ psa psa_b psap ph_s ph pd fb dac_p dac_n dac_p_b dac_z dac_n_b vdda vss
+ vgp vgn cmc opinp opinn opcmc
xop opinp opinn voutp voutn xp xn opcmc ibias vbnc vbo vdda vss opamp
xcm voutp voutn rvp rvn cmc vcmref vrefp vrefn psa psa_b fb vdda vss cmfb
xbias ibias vbnc vbo vcmref vdda vss bias
xcap ap an sp sn vgp vgn bp bn voutp voutn vss cap_array
xsw ap an sp sn vgp vgn bp bn vcmi vrefp vrefn psap ph_s ph pd dac_p dac_n dac_p_b dac_z dac_n_b vdda vss stage_switches
.ends
