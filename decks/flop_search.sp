* {{title}}
* Setup and hold search of one data edge at one slew pair: d-infinity, the 10% push-out
* limits, the last capturing skews and the settling windows on both sides. Where the
* output stands, the measured quantity is its largest excursion from its rail.
* Every point prints one @pt line; onsetcontour judges the lines again in Python.

{{models}}
.include {{netlist}}
.temp {{temp}}
.option {{options}}

vpwr vpwr 0 {{vdd}}
{{instance}}
vclk clk 0 pwl({{clock_pwl}})
vdata data 0 pwl(0 {{old}} 1 {{old}})
{{sides}}
cload out 0 {{load}}

.control
* search settings
let vdd = {{vdd}}
let old = {{old}}
let new = {{new}}
let tc = {{tc}}
let tdata = {{data_ramp}}
let lead_capture = {{lead_capture}}
let lead_return = {{lead_return}}
let s_far = {{s_far}}
let s_low = {{s_low}}
let h_capture = {{h_capture}}
let h_low = {{h_low}}
let h_high = {{h_high}}
let t_none = {{t_none}}
let degrade = {{degrade}}
let limit_step = {{limit_resolution}}
let edge_step = {{edge_resolution}}
let coarse = {{coarse_step}}
let fine = {{fine_step}}
let settle_span = {{settle_span}}
let max_runs = {{max_runs}}
let windows = {{windows}}
let grid = {{time_grid}}
let pre = {{preset}}
let preset_at = {{preset_at}}
let preset_done = {{preset_done}}
let standing = {{standing}}
let from_data = {{from_data}}
let half = {{half}}

* loop state, declared before the first run so that destroy all keeps it
let phase = 0
let base = 0
let k = 0
let count = 0
let done = 0
let side_done = 0
let skew = 0
let lo = 0
let hi = 0
let high_end = 0
let low_end = 0
let low_captures = 0
let capture_lo = 0
let capture_hi = 0
let te1 = 0
let te2 = 0
let a1 = 0
let a2 = 0
let b1 = 0
let b2 = 0
let dinf = 0
let limit = 0
let tol = 0
let found_limit = 0
let last_capture = 0
let last_out = 0
let coarse_out = 0
let edge = 0
let d = 0
let dev = 0
let tref = 0
let tfrom = 0
let captures = 0
let passes = 0
let within = 0
let tq = {{sentinel}}
let tsettle = {{sentinel}}
let qext = {{sentinel}}

while done = 0
  * data edges of this point
  if phase = 0
    let te1 = tc - s_far
    let te2 = t_none
  else
    if phase < 6
      let te1 = tc - skew
      let te2 = t_none
    else
      let te1 = tc - h_capture
      let te2 = tc + skew
    end
  end
  * snap the corners to the time grid, because breakpoints a few yoctoseconds
  * from the clock's stop ngspice with a time step too small
  let a1 = floor((te1 - lead_capture)/grid + 0.5)*grid
  let a2 = floor((te1 - lead_capture + tdata)/grid + 0.5)*grid
  let b1 = floor((te2 - lead_return)/grid + 0.5)*grid
  let b2 = floor((te2 - lead_return + tdata)/grid + 0.5)*grid
  alter @vdata[pwl] = [ 0 $&pre $&preset_at $&pre $&preset_done $&old $&a1 $&old $&a2 $&new $&b1 $&new $&b2 $&old ]
  let tfrom = {{measure_from}}
  let tref = tc
  if from_data = 1
    let tref = te1
  end

  * run with every measured value at the sentinel
  destroy all
  let tq = {{sentinel}}
  let tsettle = {{sentinel}}
  let qext = {{sentinel}}
  tran {{tran}}
  if standing = 1
    meas tran qext {{extreme}} v(out) from=$&tfrom to={{t_end}}
  else
    meas tran tq when v(out)={{out_threshold}} {{out_edge}}=1 from=$&tfrom
    meas tran tsettle when v(out)={{out_settle}} {{out_edge}}=1 from=$&tfrom
    if tsettle > 0
      meas tran qext {{extreme}} v(out) from=$&tsettle to={{t_end}}
    end
  end

  * verdicts
  let d = {{sentinel}}
  let captures = 0
  if standing = 1
    if qext > {{sentinel}}
      let d = {{excursion}}
      if d < half
        let captures = 1
      end
    end
  else
    if tq > 0
      let d = tq - tref
      if tsettle > 0
        if qext {{band_test}} {{out_band}}
          let captures = 1
        end
      end
    end
  end
  let passes = 0
  let within = 0
  if captures = 1
    if phase = 0
      let passes = 1
      let within = 1
    else
      if d <= limit
        let passes = 1
      end
      let dev = abs(d - dinf)
      if dev <= tol
        let within = 1
      end
    end
  end
  echo "@pt $&phase $&skew $&d $&tsettle $&qext $&captures $&passes $&within"
  let count = count + 1

  * settled point
  if phase = 0
    if captures = 0
      echo "@abort the settled point does not capture"
      let done = 1
    end
    let dinf = d
    let limit = (1 + degrade/100)*d
    let tol = 0.01*d
    if tol < 1p
      let tol = 1p
    end
    if standing = 1
      let limit = {{stand_limit}}
      let tol = {{stand_tolerance}}
    end
    let phase = 1
    let base = 0
    let k = 0
    let low_end = s_low
    let high_end = s_far
    let capture_lo = low_end - 1
    let capture_hi = high_end + 1
    let skew = low_end
  else

  * limit bisection, ends first
  if phase - base = 1
    if captures = 1
      if skew < capture_hi
        let capture_hi = skew
      end
    else
      if skew > capture_lo
        let capture_lo = skew
      end
    end
    if k = 0
      if passes = 1
        echo "@abort the lower end passes"
        let done = 1
      end
      let low_captures = captures
      let k = 1
      let skew = high_end
    else
      if k = 1
        if passes = 0
          echo "@abort the upper end fails"
          let done = 1
        end
        let lo = low_end
        let hi = high_end
      else
        if passes = 1
          let hi = skew
        else
          let lo = skew
        end
      end
      let k = k + 1
      let skew = (lo + hi)/2
      if hi - lo <= limit_step
        let found_limit = hi
        if low_captures = 1
          echo "@abort the lower end captures"
          let done = 1
        end
        let phase = base + 2
        if windows = 0
          let side_done = 1
        end
        let lo = capture_lo
        let hi = capture_hi
        let skew = (lo + hi)/2
        if hi - lo <= limit_step
          let last_capture = hi
          let phase = base + 3
          let k = 1
          let last_out = found_limit
          let skew = found_limit + coarse
        end
      end
    end
  else

  * last capturing skew by bisection
  if phase - base = 2
    if captures = 1
      let hi = skew
    else
      let lo = skew
    end
    let skew = (lo + hi)/2
    if hi - lo <= limit_step
      let last_capture = hi
      let phase = base + 3
      let k = 1
      let last_out = found_limit
      let skew = found_limit + coarse
    end
  else

  * coarse sweep until settle_span of settled samples
  if phase - base = 3
    if within = 0
      let last_out = skew
    end
    let k = k + 1
    let skew = found_limit + k*coarse
    if skew - last_out > settle_span
      let coarse_out = last_out
      let phase = base + 4
      let k = 1
      let last_out = found_limit
      let skew = found_limit + fine
    else
      if skew > high_end
        echo "@abort no settled span before the far end"
        let done = 1
      end
    end
  else

  * fine sweep inside the window
  if phase - base = 4
    if within = 0
      let last_out = skew
    end
    let k = k + 1
    let skew = found_limit + k*fine
    if skew > coarse_out + coarse - fine/2
      let phase = base + 5
      let lo = last_out
      let hi = last_out + fine
      if hi > coarse_out + coarse
        let hi = coarse_out + coarse
      end
      let skew = (lo + hi)/2
    end
  else

  * window edge bisection
  if phase - base = 5
    if within = 1
      let hi = skew
    else
      let lo = skew
    end
    let skew = (lo + hi)/2
  end
  end
  end
  end
  end
  end

  * side done
  if phase - base = 5
    if hi - lo <= edge_step
      let edge = hi
      let side_done = 1
    end
  end
  if side_done = 1
    let side_done = 0
    echo "@side $&base $&dinf $&found_limit $&last_capture $&edge"
    if base = 0
      let phase = 6
      let base = 5
      let k = 0
      let low_end = h_low
      let high_end = h_high
      let capture_lo = low_end - 1
      let capture_hi = high_end + 1
      let skew = low_end
    else
      let done = 1
    end
  end
  if count >= max_runs
    if done = 0
      echo "@abort run limit reached"
      let done = 1
    end
  end
end
echo "@end"
quit
.endc
.end
