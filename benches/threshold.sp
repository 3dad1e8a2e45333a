Sub-ADC threshold search
.include $ROOT/spice/sub_adc.spice
.include $ROOT/benches/sub_adc_env.inc

.param vdd=1.8 vddd=1.8

* held value and residue, set between periods by the search below
vheld held 0 0
vresidue residue 0 0

* The search resolves fractions of a millivolt on the preamp inputs. At reltol = 1e-3 the
* thresholds moved by up to 5 mV with the time step. Runs at 1e-5 with 0.2 ns steps put the
* thresholds of six samples at the four corners inside the brackets found at 2e-4.
.options reltol=2e-4 klu

.control
set failed = 0
save comp_p comp_n vdda

* Bisect both thresholds within 62.5 mV of nominal, 5 steps each to a 3.9 mV bracket, in one
* run of 11 sample periods. Period 0 holds zero, and the two searches take turns after it, so
* every tested decision follows a whole period with its own pd, ph, strobe and residue. The
* residue of each period is 2 v_held - D Vref with the tested comparator's decision. A threshold
* outside the window never trips both ways, which fails the run. The error is taken at the
* bracket's end farther from nominal, so it is never read low.
let steps = 5
let periods = 2 * steps + 1
let low = vector(2)
let high = vector(2)
let seen_one = vector(2)
let seen_zero = vector(2)
let low[0] = 0.25 - 0.0625
let high[0] = 0.25 + 0.0625
let low[1] = -0.25 - 0.0625
let high[1] = -0.25 + 0.0625
let seen_one = 0 * seen_one
let seen_zero = 0 * seen_zero

* stops: held value before each ph, decision 3.1 ns after each strobe and again at its end
let period = 1
while period < periods
  let held_stop = 100n * period + 15n
  let capture_stop = 100n * period + 59.35n
  let late_stop = 100n * period + 62n
  stop when time = $&held_stop
  stop when time = $&capture_stop
  stop when time = $&late_stop
  let period = period + 1
end
let stop_time = 100n * (periods - 1) + 62.1n
tran 2n $&stop_time

let period = 1
while period < periods
  let search = 1 - period % 2
  let sign = 1 - 2 * search
  let middle = (low[search] + high[search]) / 2
  alter vheld dc = $&middle
  resume

  * decision of the tested comparator where the phase generator takes it
  let last = length(time) - 1
  let supply = vdda[last]
  if search = 0
    let decision = comp_p[last]
  else
    let decision = comp_n[last]
  end
  resume

  * A held value within a fraction of a millivolt of the threshold can still be deciding then. The
  * search takes the decision at the end of the strobe in that case, and fails without one.
  if decision > 0.2 * supply and decision < 0.8 * supply
    let last = length(time) - 1
    if search = 0
      let decision = comp_p[last]
    else
      let decision = comp_n[last]
    end
  end
  if decision > 0.8 * supply
    let seen_one[search] = 1
    let tripped = 1
  else
    if decision < 0.2 * supply
      let seen_zero[search] = 1
      let tripped = 0
    else
      echo "Error: a comparator output is not a logic level at the end of the strobe"
      set failed = 1
      break
    end
  end

  * narrow the bracket and set the residue of this period
  if tripped = 1 - search
    let high[search] = middle
  else
    let low[search] = middle
  end
  let residue = 2 * middle - sign * tripped
  alter vresidue dc = $&residue
  resume
  let period = period + 1
end

* The search must have seen both decisions, or the comparator never tripped.
if $failed = 0
  if seen_one[0] = 0 or seen_one[1] = 0
    echo "Error: a comparator never went high"
    set failed = 1
  end
  if seen_zero[0] = 0 or seen_zero[1] = 0
    echo "Error: a comparator never went low"
    set failed = 1
  end
end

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
