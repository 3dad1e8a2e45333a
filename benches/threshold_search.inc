* Sub-ADC threshold search

* The search resolves fractions of a millivolt on the preamp inputs. At reltol = 1e-3 the
* thresholds moved by up to 5 mV with the time step. Of 16 thresholds (eight samples, four
* corners) found to 0.5 mV at 1e-5 with 0.2 ns steps, 13 lay inside the brackets found at 2e-4
* and three within 0.25 mV of them.
.options reltol=2e-4 klu

.control
set failed = 0
save comp_p comp_n vdda

* Search both thresholds within the window low to high, set by the deck, to a bracket narrower
* than resolution in at most periods sample periods. Each search tests nominal first, then
* 15.6 mV to the side where the threshold lies, and bisects from there. Period 0 holds zero, and
* the two searches take turns after it, so every tested decision follows a whole period with its
* own pd, ph, strobe and residue. The residue of each period is 2 v_held - D Vref with the tested
* comparator's decision. A threshold outside the window never trips both ways, which fails the
* run.
let nominal = vector(2)
let steps = vector(2)
let seen_one = vector(2)
let seen_zero = vector(2)
let nominal[0] = 0.25
let nominal[1] = -0.25
let steps = 0 * steps
let seen_one = 0 * seen_one
let seen_zero = 0 * seen_zero

* the run ends at the last decision
let held_stop = 115n
stop when time = $&held_stop
let stop_time = 100n * periods + 10n
tran 2n $&stop_time

let period = 1
let search = 1
while period < periods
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
.endc
