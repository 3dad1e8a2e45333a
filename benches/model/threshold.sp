Sub-ADC thresholds for the model
.include $ROOT/spice/sub_adc.spice
.include $ROOT/benches/sub_adc_env.inc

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

* Search each threshold between 0 and 1.25 V of its sign to a bracket of 4.9 mV or less, as in
* the threshold testbench: nominal first, then 15.6 mV to the side where the threshold lies, then
* bisection. The model takes any threshold in that range, a misdrawn one too. A threshold outside
* it never trips both ways, which fails the run.
let nominal = vector(2)
let low = vector(2)
let high = vector(2)
let steps = vector(2)
let seen_one = vector(2)
let seen_zero = vector(2)
let nominal[0] = 0.25
let nominal[1] = -0.25
let low[0] = 0
let high[0] = 1.25
let low[1] = -1.25
let high[1] = 0
let steps = 0 * steps
let seen_one = 0 * seen_one
let seen_zero = 0 * seen_zero
let resolution = 0.0049

* at most 21 periods; the run ends at the last decision
let held_stop = 115n
stop when time = $&held_stop
tran 2n 2.1u

let period = 1
let search = 1
while period < 21
  * next search in turn, unless its bracket is already fine
  let search = 1 - search
  if high[search] - low[search] < resolution
    let search = 1 - search
  end
  let sign = 1 - 2 * search
  if steps[search] = 0
    let level = nominal[search]
  else
    if steps[search] = 1
      if high[search] = nominal[search]
        let level = nominal[search] - 0.015625
      else
        let level = nominal[search] + 0.015625
      end
    else
      let level = (low[search] + high[search]) / 2
    end
  end
  alter vheld dc = $&level
  let capture_stop = 100n * period + 59.35n
  stop when time = $&capture_stop
  resume

  * decision of the tested comparator where the phase generator takes it
  let last = length(time) - 1
  let supply = vdda[last]
  if search = 0
    let decision = comp_p[last]
  else
    let decision = comp_n[last]
  end

  * A held value within a fraction of a millivolt of the threshold can still be deciding then. The
  * search takes the decision at the end of the strobe in that case, and fails without one.
  if decision > 0.2 * supply and decision < 0.8 * supply
    let late_stop = 100n * period + 62n
    stop when time = $&late_stop
    resume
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

  * narrow the bracket
  if tripped = 1 - search
    let high[search] = level
  else
    let low[search] = level
  end
  let steps[search] = steps[search] + 1
  if high[0] - low[0] < resolution and high[1] - low[1] < resolution
    break
  end

  * residue of this period, then the next held value
  let residue = 2 * level - sign * tripped
  alter vresidue dc = $&residue
  let period = period + 1
  let held_stop = 100n * period + 15n
  stop when time = $&held_stop
  resume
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
  if high[0] - low[0] > resolution or high[1] - low[1] > resolution
    echo "Error: the search ran out of periods"
    set failed = 1
  end
end

if $failed = 1
  quit 1
end
let threshold_p_mv = 500 * (low[0] + high[0])
let threshold_n_mv = 500 * (low[1] + high[1])
print threshold_p_mv threshold_n_mv
.endc

.end
