Sub-ADC thresholds for the model
.include $ROOT/spice/sub_adc.spice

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

* phases, one tick of 6.25 ns
vpd pd_src 0 pulse({vddd} 0 6.25n 0.15n 0.15n 100n 200n)
rpd pd_src pd_in 200
xdrive_pd pd_in pd pd_b vddd 0 phase_driver
vph ph_src 0 pulse(0 {vddd} 12.5n 0.15n 0.15n 37.35n 200n)
rph ph_src ph_in 200
xdrive_ph ph_in ph ph_b vddd 0 phase_driver
vstrobe strobe_src 0 pulse(0 {vddd} 50n 0.15n 0.15n 6.1n 200n)
rstrobe strobe_src strobe_in 200
xdrive_strobe strobe_in strobe strobe_b vddd 0 phase_driver

* held output, zero while pd shorts the outputs
voutp voutp_src 0 pulse(0.9 0.9 7n 2n 2n 1u 2u)
routp voutp_src voutp 100
voutn voutn_src 0 pulse(0.9 0.9 7n 2n 2n 1u 2u)
routn voutn_src voutn 100
cloadp voutp 0 1p
cloadn voutn 0 1p

xsub_adc voutp voutn vrefp vrefn vcmi pd pd_b ph ph_b strobe ibias comp_p comp_n vdda 0 sub_adc

.control
set failed = 0
save comp_p comp_n vdda

* Bisect each threshold between 0 and 1.25 V of its sign, 8 steps to 5 mV. The model takes any
* threshold in that range, a misdrawn one too. A threshold outside it never trips both ways, which
* fails the run.
foreach sign 1 -1
  let low = ($sign - 1) * 0.625
  let high = ($sign + 1) * 0.625
  set low = "$&low"
  set high = "$&high"
  set seen_one = 0
  set seen_zero = 0
  set count = 0
  while $count < 8
    let middle = ($low + $high) / 2
    let plus = 0.9 + middle / 2
    let minus = 0.9 - middle / 2
    set middle = "$&middle"
    set plus = "$&plus"
    set minus = "$&minus"
    alter @voutp[pulse] = [ 0.9 $plus 7n 2n 2n 1u 2u ]
    alter @voutn[pulse] = [ 0.9 $minus 7n 2n 2n 1u 2u ]
    tran 0.2n 53.2n
    meas tran decision_p find v(comp_p) at=53.1n
    meas tran decision_n find v(comp_n) at=53.1n
    meas tran supply find v(vdda) at=53.1n
    if $sign > 0
      let decision = decision_p
    else
      let decision = decision_n
    end
    if decision > 0.8 * supply
      set seen_one = 1
      if $sign > 0
        set high = $middle
      else
        set low = $middle
      end
    else
      if decision < 0.2 * supply
        set seen_zero = 1
        if $sign > 0
          set low = $middle
        else
          set high = $middle
        end
      else
        echo "Error: a comparator output is not a logic level 3.1 ns after the strobe"
        set failed = 1
        break
      end
    end
    let count = $count + 1
    set count = "$&count"
  end

  * The search must have seen both decisions, or the comparator never tripped.
  if $seen_one = 0
    echo "Error: a comparator never went high"
    set failed = 1
  end
  if $seen_zero = 0
    echo "Error: a comparator never went low"
    set failed = 1
  end
  let found = 500 * ($low + $high)
  if $sign > 0
    set threshold_p = "$&found"
  else
    set threshold_n = "$&found"
  end
end

if $failed = 1
  quit 1
end
let threshold_p_mv = $threshold_p
let threshold_n_mv = $threshold_n
print threshold_p_mv threshold_n_mv
.endc

.end
