* Sub-ADC testbench surroundings

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* references, as from a buffer
vrefp refp_src 0 1.4
rrefp refp_src vrefp 50
vrefn refn_src 0 0.4
rrefn refn_src vrefn 50
vcmi cmi_src 0 0.45
rcmi cmi_src vcmi 50

* bias reference, 20 uA sunk
xmbias ibias ibias vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ibias ibias 0 20u

* phases of the phase table, 100 ns periods of 16 ticks, pd in tick 7 at 6.25 ns
vpd pd_src 0 pulse(0 {vddd} 6.25n 0.15n 0.15n 6.1n 100n)
rpd pd_src pd_in 200
xdrive_pd pd_in pd pd_b vddd 0 phase_driver
vph ph_src 0 pulse(0 {vddd} 18.75n 0.15n 0.15n 37.35n 100n)
rph ph_src ph_in 200
xdrive_ph ph_in ph ph_b vddd 0 phase_driver
vstrobe strobe_src 0 pulse(0 {vddd} 56.25n 0.15n 0.15n 6.1n 100n)
rstrobe strobe_src strobe_in 200
xdrive_strobe strobe_in strobe strobe_b vddd 0 phase_driver

* held outputs as the opamp drives them: the held value v(held) from 1 ns into ph, the residue
* v(residue) through psa, zero from pd
vhold_window hold_window 0 pulse(0 1 19.75n 2n 2n 40.75n 100n)
vresidue_window residue_window 0 pulse(0 1 62.5n 2n 1n 41.75n 100n)
boutp outp_src 0 v = 0.9 + (v(held) * v(hold_window) + v(residue) * v(residue_window)) / 2
routp outp_src voutp 50
boutn outn_src 0 v = 0.9 - (v(held) * v(hold_window) + v(residue) * v(residue_window)) / 2
routn outn_src voutn 50
cloadp voutp 0 1.5p
cloadn voutn 0 1.5p

xsub_adc voutp voutn vrefp vrefn vcmi pd pd_b ph ph_b strobe ibias comp_p comp_n vdda 0 sub_adc
