Sub-ADC threshold search
.include $ROOT/spice/sub_adc.spice
.include $ROOT/benches/sub_adc_env.inc

.param vdd=1.8 vddd=1.8

* held value and residue, set between periods by the search below
vheld held 0 0
vresidue residue 0 0

.control
* window within 62.5 mV of nominal, 3.9 mV bracket, 13 periods
let low = vector(2)
let high = vector(2)
let low[0] = 0.25 - 0.0625
let high[0] = 0.25 + 0.0625
let low[1] = -0.25 - 0.0625
let high[1] = -0.25 + 0.0625
let resolution = 0.0039063
let periods = 13
.endc

.include $ROOT/benches/threshold_search.inc

* The error is taken at the bracket's end farther from nominal.
.control
if $failed = 0
  let threshold_p_mv = 500 * (low[0] + high[0])
  let threshold_n_mv = 500 * (low[1] + high[1])
  let bound = vector(4)
  let bound[0] = abs(1000 * low[0] - 250)
  let bound[1] = abs(1000 * high[0] - 250)
  let bound[2] = abs(1000 * low[1] + 250)
  let bound[3] = abs(1000 * high[1] + 250)
  let threshold_error_mv = vecmax(bound)
  print threshold_p_mv threshold_n_mv threshold_error_mv
end
.endc

.end
