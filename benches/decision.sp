Comparator decision time
.include $ROOT/spice/sub_adc.spice
.include $ROOT/benches/sub_adc_env.inc

.param vdd=1.8 vddd=1.8

* held values: zero, so both decisions start low, then 50 mV beyond and inside each threshold,
* each followed by its residue 2 v_held - D Vref
.param over = 0.3 under = 0.2
vheld held 0 pwl(0 0 115n 0 115.1n {over} 215n {over} 215.1n {under} 315n {under} 315.1n {-over}
+ 415n {-over} 415.1n {-under})
vresidue residue 0 pwl(0 0 115n 0 115.1n {2 * over - 1} 215n {2 * over - 1} 215.1n {2 * under}
+ 315n {2 * under} 315.1n {1 - 2 * over} 415n {1 - 2 * over} 415.1n {-2 * under})

.control
save strobe_in comp_p comp_n vdda vddd
tran 0.1n 462n

* strobe at the phase generator's port, decisions at half the analog supply
meas tran supply find v(vdda) at=40n
meas tran logic find v(vddd) at=40n
let half = supply / 2
let half_logic = logic / 2
meas tran strobe_2 when v(strobe_in)=half_logic rise=2
meas tran strobe_3 when v(strobe_in)=half_logic rise=3
meas tran strobe_4 when v(strobe_in)=half_logic rise=4
meas tran strobe_5 when v(strobe_in)=half_logic rise=5
meas tran p_rise when v(comp_p)=half rise=1 from=150n
meas tran p_fall when v(comp_p)=half fall=1 from=250n
meas tran n_rise when v(comp_n)=half rise=1 from=350n
meas tran n_fall when v(comp_n)=half fall=1 from=450n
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
