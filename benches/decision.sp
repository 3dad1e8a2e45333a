Comparator decision time
.include $ROOT/spice/sub_adc.spice

.param vdd=1.8 vddd=1.8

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

* phases of five sample periods, 200 ns each, as in the threshold testbench
vpd pd_src 0 pulse({vddd} 0 6.25n 0.15n 0.15n 100n 200n)
rpd pd_src pd_in 200
xdrive_pd pd_in pd pd_b vddd 0 phase_driver
vph ph_src 0 pulse(0 {vddd} 12.5n 0.15n 0.15n 37.35n 200n)
rph ph_src ph_in 200
xdrive_ph ph_in ph ph_b vddd 0 phase_driver
vstrobe strobe_src 0 pulse(0 {vddd} 50n 0.15n 0.15n 6.1n 200n)
rstrobe strobe_src strobe_in 200
xdrive_strobe strobe_in strobe strobe_b vddd 0 phase_driver

* held outputs: zero, so both decisions start low, then 50 mV beyond and inside each threshold
.param over = 0.3 under = 0.2
voutp voutp_src 0 pwl(0 0.9 207n 0.9 209n {0.9 + over / 2} 407n {0.9 + over / 2} 409n {0.9 + under / 2}
+ 607n {0.9 + under / 2} 609n {0.9 - over / 2} 807n {0.9 - over / 2} 809n {0.9 - under / 2})
routp voutp_src voutp 100
voutn voutn_src 0 pwl(0 0.9 207n 0.9 209n {0.9 - over / 2} 407n {0.9 - over / 2} 409n {0.9 - under / 2}
+ 607n {0.9 - under / 2} 609n {0.9 + over / 2} 807n {0.9 + over / 2} 809n {0.9 + under / 2})
routn voutn_src voutn 100
cloadp voutp 0 1p
cloadn voutn 0 1p

xsub_adc voutp voutn vrefp vrefn vcmi pd pd_b ph ph_b strobe ibias comp_p comp_n vdda 0 sub_adc

.control
save strobe_in comp_p comp_n vdda vddd
tran 0.1n 860n

* strobe at the phase generator's port, decisions at half the analog supply
meas tran supply find v(vdda) at=40n
meas tran logic find v(vddd) at=40n
let half = supply / 2
let half_logic = logic / 2
meas tran strobe_2 when v(strobe_in)=half_logic rise=2
meas tran strobe_3 when v(strobe_in)=half_logic rise=3
meas tran strobe_4 when v(strobe_in)=half_logic rise=4
meas tran strobe_5 when v(strobe_in)=half_logic rise=5
meas tran p_rise when v(comp_p)=half rise=1 from=250n
meas tran p_fall when v(comp_p)=half fall=1 from=450n
meas tran n_rise when v(comp_n)=half rise=1 from=650n
meas tran n_fall when v(comp_n)=half fall=1 from=850n
let delays = vector(4)
let delays[0] = p_rise - strobe_2
let delays[1] = p_fall - strobe_3
let delays[2] = n_rise - strobe_4
let delays[3] = n_fall - strobe_5
let decision_max_ns = 1e9 * vecmax(delays)
let decision_min_ns = 1e9 * vecmin(delays)
print decision_max_ns
print decision_min_ns
.endc

.end
