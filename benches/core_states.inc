* SMDAC core in its hold and residue states

.include $ROOT/spice/smdac_core.spice

* core with breaks at the opamp inputs and the CMFB control
.subckt core_probed ap an bp bn voutp voutn xp xn rvp rvn vcmi vrefp vrefn ibias
+ psa psa_b psap ph_s ph pd fb dac_p dac_n dac_p_b dac_z dac_n_b vdda vss vgdc=0.45
xcore ap an bp bn voutp voutn xp xn rvp rvn vcmi vrefp vrefn ibias
+ psa psa_b psap ph_s ph pd fb dac_p dac_n dac_p_b dac_z dac_n_b vdda vss
+ vgp vgn cmc pin_p pin_n pin_c smdac_core

* differential probe, opamp inn on vgp and inp on vgn
vdp pin_n vgp dc 0 ac 0
vdn pin_p vgn dc 0 ac 0
idp vss pin_n dc 0 ac 0
idn vss pin_p dc 0 ac 0

* common-mode probe; ccmhold holds the opamp's control input at AC ground when raised to 1 F
vcp pin_c cmc dc 0 ac 0
icp vss pin_c dc 0 ac 0
ccmhold pin_c vss 1e-18

* The virtual ground and the SC CMFB control have no DC path in a static state. Each gets
* one through 1 Gohm, vg to the level it has in that state of the running stage and cmc to the
* level that the switched capacitors settle to. Both are noiseless and open above a few kHz.
* vcmsign at -1 reverses the cmc path, so an opamp whose control acts the wrong way still
* finds its operating point; the loop bench then reports the loop as positive.
vvgdc vgdc vss {vgdc}
rdcp vgp vgdc 1g noisy=0
rdcn vgn vgdc 1g noisy=0
vcmsign cmsign vss 1
ecmc cmset vss vol='v(cmsign)*(v(voutp)+v(voutn)-v(vrefp)-v(vrefn))/2 + v(xcore.vcmref)'
rcmc cmset cmc 1g noisy=0
.ends

* references and bias
.subckt supplies vrefp vrefn vcmi ibias vss
vrp vrp_s vss 1.4
rrp vrp_s vrefp 50
vrn vrn_s vss 0.4
rrn vrn_s vrefn 50
vcm vcm_s vss 0.45
rcm vcm_s vcmi 50
ib ibias vss 20u
.ends

* hold: charge transfer with fb closed, vg near 0.22 V
.subckt hold_state vdda vddd vss voutp voutn
xref vrefp vrefn vcmi ibias vss supplies
vg1 g_psa vss 0
vg2 g_psa_b vss {vddd}
vg3 g_psap vss 0
vg4 g_ph_s vss {vddd}
vg5 g_ph vss {vddd}
vg6 g_pd vss 0
vg7 g_fb vss {vddd}
vg8 g_dp vss 0
vg9 g_dn vss 0
vg10 g_dpb vss {vddd}
vg11 g_dz vss 0
vg12 g_dnb vss {vddd}
xc ap an bp bn voutp voutn xp xn rvp rvn vcmi vrefp vrefn ibias
+ g_psa g_psa_b g_psap g_ph_s g_ph g_pd g_fb g_dp g_dn g_dpb g_dz g_dnb vdda vss core_probed vgdc=0.22

* bootstrapped switches, fb and CMFB closed
vin vin_s vss 0.9
rinp vin_s vinp 25
rinn vin_s vinn 25
xsinp vinp ap g_psa vdda vss boot_in
xsinn vinn an g_psa vdda vss boot_in
xsfbp voutp bp g_fb vdda vss boot_fb
xsfbn voutn bn g_fb vdda vss boot_fb
xscmp voutp rvp g_fb vdda vss boot_cm
xscmn voutn rvn g_fb vdda vss boot_cm
xspd voutp voutn g_pd vdda vss boot_pd
xsx xp xn g_pd vdda vss boot_x

* loads: comparator inputs, routing outside the core
xlcp voutp vss sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1 m=1
xlcn voutn vss sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1 m=1
clp voutp vss 150f
cln voutn vss 150f
.ends

* residue: D = 0, both b plates on vrefn, vg near 0.08 V, input tracking, next stage attached
.subckt residue_state vdda vddd vss voutp voutn
xref vrefp vrefn vcmi ibias vss supplies
vg1 g_psa vss {vddd}
vg2 g_psa_b vss 0
vg3 g_psap vss {vddd}
vg4 g_ph_s vss 0
vg5 g_ph vss 0
vg6 g_pd vss 0
vg7 g_fb vss 0
vg8 g_dp vss 0
vg9 g_dn vss 0
vg10 g_dpb vss {vddd}
vg11 g_dz vss {vddd}
vg12 g_dnb vss {vddd}
xc ap an bp bn voutp voutn xp xn rvp rvn vcmi vrefp vrefn ibias
+ g_psa g_psa_b g_psap g_ph_s g_ph g_pd g_fb g_dp g_dn g_dpb g_dz g_dnb vdda vss core_probed vgdc=0.08

* bootstrapped switches, input closed
vin vin_s vss 0.9
rinp vin_s vinp 25
rinn vin_s vinn 25
xsinp vinp ap g_psa vdda vss boot_in
xsinn vinn an g_psa vdda vss boot_in
xsfbp voutp bp g_fb vdda vss boot_fb
xsfbn voutn bn g_fb vdda vss boot_fb
xscmp voutp rvp g_fb vdda vss boot_cm
xscmn voutn rvn g_fb vdda vss boot_cm
xspd voutp voutn g_pd vdda vss boot_pd
xsx xp xn g_pd vdda vss boot_x

* loads: comparator inputs, routing outside the core, next stage
xlcp voutp vss sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1 m=1
xlcn voutn vss sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1 m=1
clp voutp vss 150f
cln voutn vss 150f
xlnp voutp vss sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 m=1
xlnn voutn vss sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 m=1
.ends

* reset: pd and fb closed, vg on vcmi, outputs and first-stage outputs shorted
.subckt reset_state vdda vddd vss voutp voutn
xref vrefp vrefn vcmi ibias vss supplies
vg1 g_psa vss 0
vg2 g_psa_b vss {vddd}
vg3 g_psap vss 0
vg4 g_ph_s vss 0
vg5 g_ph vss 0
vg6 g_pd vss {vddd}
vg7 g_fb vss {vddd}
vg8 g_dp vss 0
vg9 g_dn vss 0
vg10 g_dpb vss {vddd}
vg11 g_dz vss 0
vg12 g_dnb vss {vddd}
xc ap an bp bn voutp voutn xp xn rvp rvn vcmi vrefp vrefn ibias
+ g_psa g_psa_b g_psap g_ph_s g_ph g_pd g_fb g_dp g_dn g_dpb g_dz g_dnb vdda vss core_probed vgdc=0.45

* bootstrapped switches, fb, CMFB and both shorts closed
vin vin_s vss 0.9
rinp vin_s vinp 25
rinn vin_s vinn 25
xsinp vinp ap g_psa vdda vss boot_in
xsinn vinn an g_psa vdda vss boot_in
xsfbp voutp bp g_fb vdda vss boot_fb
xsfbn voutn bn g_fb vdda vss boot_fb
xscmp voutp rvp g_fb vdda vss boot_cm
xscmn voutn rvn g_fb vdda vss boot_cm
xspd voutp voutn g_pd vdda vss boot_pd
xsx xp xn g_pd vdda vss boot_x

* loads: comparator inputs, routing outside the core
xlcp voutp vss sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1 m=1
xlcn voutn vss sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1 m=1
clp voutp vss 150f
cln voutn vss 150f
.ends

vdd vdda 0 {vdd}
vdg vddd 0 {vddd}
xhold vdda vddd 0 hop hon hold_state
xres vdda vddd 0 rop ron residue_state

* A closed bootstrapped switch keeps its gate one supply above its a side, held only by the
* charge of its boost capacitor. An operating point has no such charge, and with the boost node
* alone tied each switch also has a stable state with its gate low. Each boost node and gate is
* therefore tied through 10 Mohm to a bench source at its closed level (a near 0.9 V), which
* holds every switch on at 85 C despite junction leakage. The paths are noiseless and open above
* a few kHz.
vboost boost 0 {vdd + 0.9}
rbhfp xhold.xsfbp.cp boost 10meg noisy=0
rbhfn xhold.xsfbn.cp boost 10meg noisy=0
rbhcp xhold.xscmp.cp boost 10meg noisy=0
rbhcn xhold.xscmn.cp boost 10meg noisy=0
rbrip xres.xsinp.cp boost 10meg noisy=0
rbrin xres.xsinn.cp boost 10meg noisy=0
rghfp xhold.xsfbp.g boost 10meg noisy=0
rghfn xhold.xsfbn.g boost 10meg noisy=0
rghcp xhold.xscmp.g boost 10meg noisy=0
rghcn xhold.xscmn.g boost 10meg noisy=0
rgrip xres.xsinp.g boost 10meg noisy=0
rgrin xres.xsinn.g boost 10meg noisy=0
