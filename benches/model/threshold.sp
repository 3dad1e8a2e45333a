Sub-ADC thresholds for the model
.include $ROOT/spice/sub_adc.spice
.include $ROOT/benches/sub_adc_env.inc

* held value and residue, set between periods by the search below
vheld held 0 0
vresidue residue 0 0

.control
* window 0 to 1.25 V of each sign, so a misdrawn threshold is taken too, 4.9 mV bracket
let low = vector(2)
let high = vector(2)
let low[0] = 0
let high[0] = 1.25
let low[1] = -1.25
let high[1] = 0
let resolution = 0.0049
let periods = 21
.endc

.include $ROOT/benches/threshold_search.inc

.control
if $failed = 1
  quit 1
end
let threshold_p_mv = 500 * (low[0] + high[0])
let threshold_n_mv = 500 * (low[1] + high[1])
print threshold_p_mv threshold_n_mv
.endc

.end
