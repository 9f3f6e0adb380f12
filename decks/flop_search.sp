* {{title}}
* Setup and hold search of one data edge at one clock slew, for each data slew in turn:
* d-infinity, the 10% push-out limits, the last capturing skews, the settling windows on
* both sides and the contour crossings along rays from (s_inf, h_inf). Where the output
* stands, the measured quantity is its largest excursion from its rail.
* Limits and rays are bisected on a fixed grid of limit_step, so that any bracket that
* holds a crossing gives the same point. Where the task gives a predicted crossing, its
* narrow bracket (pred_reach grid steps below it to pred_reach - 1 above) is tried first.
* A neighbour task predicts its crossings from those of the one or two tasks before it.
* Every point prints one @pt line; onsetcontour judges the lines again in Python.
* Each run ends a tail after the last edge of its own stimulus.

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
let clock_lead = {{clock_lead}}
let clock_ramp = {{clock_ramp}}
let tail = {{tail}}
let n_rays = {{n_rays}}
let origin_given = {{origin_given}}
let doublings_max = {{doublings}}
{{ray_vectors}}

* task settings, one element a task
let n_tasks = {{n_tasks}}
{{task_vectors}}

* grid steps found so far, one element a task and search (s_inf, h_inf, then each ray), kept for neighbour brackets
let n_searches = n_rays + 2
let found_step = vector(n_tasks*n_searches + 1)*0
let found_crossed = vector(n_tasks*n_searches + 1)*0

* each task in turn, its body left unindented
let task = 0
while task < n_tasks

* settings of this task
let tc = task_tc[$&task]
let tdata = task_tdata[$&task]
let lead_capture = task_lead_capture[$&task]
let lead_return = task_lead_return[$&task]
let s_far = task_s_far[$&task]
let s_low = task_s_low[$&task]
let h_capture = task_h_capture[$&task]
let h_low = task_h_low[$&task]
let h_high = task_h_high[$&task]
let t_none = task_t_none[$&task]
let t_end = task_t_end[$&task]
let t_save = task_t_save[$&task]
let origin_s = task_origin_s[$&task]
let origin_h = task_origin_h[$&task]
let ray_span = task_ray_span[$&task]
let pred_s = task_pred_s[$&task]
let has_s = task_has_s[$&task]
let pred_h = task_pred_h[$&task]
let has_h = task_has_h[$&task]
let pred_reach = task_pred_reach[$&task]
let neighbour = task_neighbour[$&task]
let slew_now = task_slew_fs[$&task]
{{clock_settings}}

* Give every task the clock of its own geometry, because a ray point leaves the active edge moved
{{clock_task}}

* loop state, set afresh for each task and declared before the first run so that destroy all keeps it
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
let ray = 0
let start_ray = 0
let next_ray = 0
let ray_point = 0
let s_inf = 0
let h_inf = 0
let s0 = 0
let h0 = 0
let cr = 0
let sr = 0
let fixed = 0
let r0 = 0
let span = 0
let doublings = 0
let s_pt = 0
let h_pt = 0
let shift = 0
let tcp = tc
let tstop = t_end
let tsave = 0
let p1 = 0
let p2 = 0
let vp = 0
let c1 = 0
let c2 = 0
let begin = 0
let known = 0
let pg = 0
let has_floor = 0
let nfloor = 0
let nb = 0
let nk = 0
let nd = 0
let reach_steps = 1
let lo_pass = 0
let hi_pass = 0
let hi_known = 0
let judge_now = 0
let go_up = 0
let go_down = 0
let fall_back = 0
let skip = 0
let gl = 0
let gh = 0
let at = 0
let search = 0
let slot = 0
let earlier = 0
let predictable = 0
let crossed_last = 0
let crossed_before = 0
let step_last = 0
let step_before = 0
let slew_last = 0
let slew_before = 0
let lift = 0

echo "@task $&task"
while done = 0
  * data edges of this point; a ray point moves the active clock edge out as far as its setup needs
  let tcp = tc
  let ray_point = 0
  if phase = 0
    let te1 = tc - s_far
    let te2 = t_none
  else
    if phase < 6
      let te1 = tc - skew
      let te2 = t_none
    else
      if phase < 11
        let te1 = tc - h_capture
        let te2 = tc + skew
      else
        let ray_point = 1
        let s_pt = s0 + skew*cr
        let h_pt = h0 + skew*sr
        let shift = s_pt - h_capture
        if shift > 0
          let tcp = tc + shift
        end
        let te1 = tcp - s_pt
        let te2 = tcp + h_pt
      end
    end
  end
  * snap the corners to the time grid, because breakpoints a few yoctoseconds
  * from the clock's stop ngspice with a time step too small
  let a1 = floor((te1 - lead_capture)/grid + 0.5)*grid
  let a2 = floor((te1 - lead_capture + tdata)/grid + 0.5)*grid
  let b1 = floor((te2 - lead_return)/grid + 0.5)*grid
  let b2 = floor((te2 - lead_return + tdata)/grid + 0.5)*grid
  if ray_point = 0
    * with slow data the lower hold end starts the return ramp where the capture
    * ramp ends, so move that return one grid step later to keep the corners rising
    if b1 <= a2
      let b1 = a2 + grid
      let b2 = b2 + grid
    end
    alter @vdata[pwl] = [ 0 $&pre $&preset_at $&pre $&preset_done $&old $&a1 $&old $&a2 $&new $&b1 $&new $&b2 $&old ]
  else
    * overlapping ramps: the pulse is the lower (or higher) of the two, with a one-step top
    let p1 = a2
    let p2 = b1
    let vp = new
    if b1 <= a2
      let p1 = floor((a1 + b2)/(2*grid) + 0.5)*grid
      let p2 = p1 + grid
      let vp = old + (new - old)*(b2 - a1)/(2*tdata)
      if b2 - a1 < 4*grid
        let p1 = a1 + grid
        let p2 = a1 + 2*grid
        let b2 = a1 + 3*grid
        let vp = old
      end
    end
    alter @vdata[pwl] = [ 0 $&pre $&preset_at $&pre $&preset_done $&old $&a1 $&old $&p1 $&vp $&p2 $&vp $&b2 $&old ]
    let c1 = floor((tcp - clock_lead)/grid + 0.5)*grid
    let c2 = floor((tcp - clock_lead + clock_ramp)/grid + 0.5)*grid
    {{clock_alter}}
  end
  let tfrom = tcp - clock_lead
  let tref = tcp
  if from_data = 1
    let tfrom = a1
    let tref = te1
  end

  * end the run one tail after its last input edge, the return edge only where the point has one
  let tstop = tcp - clock_lead + clock_ramp
  if a2 > tstop
    let tstop = a2
  end
  if te2 < t_none
    if b2 > tstop
      let tstop = b2
    end
  end
  let tstop = tstop + tail
  let tsave = t_save
  if ray_point = 1
    let tsave = tfrom - 0.1n
  end

  * Walk ngspice's settled steps from corner to corner of both sources, as windows.step_marks does. A run of
  * settled_run or more max steps that lands on a corner by itself stops short of it by rounding, and ngspice then
  * fails on the sub-attosecond step that is left, so the supply, which never moves, gets a corner half a step before.
  * The walk keeps its vectors in a plot of their own, because every lookup searches the current plot first and
  * this one would otherwise hold the last run's vectors.
  destroy all
  setplot new
  let step_max = {{max_step}}
  let settled_run = 150
  let clock_wave = @vclk[coeffs]
  let data_wave = @vdata[coeffs]
  let clock_at = 0
  let data_at = 0
  let clock_next = 0
  let data_next = 0
  let mark_1 = 1
  let mark_2 = 2
  let marks = 0
  let now = 0
  let first = 1
  let saved = step_max
  let candidate = step_max
  while now < tstop - 1e-18
    * next corner of either source, else the end
    if clock_next <= now + 1e-18
      let clock_at = clock_at + 2
      let clock_next = 1
      if clock_at < length(clock_wave)
        let clock_next = clock_wave[$&clock_at]
      end
    end
    if data_next <= now + 1e-18
      let data_at = data_at + 2
      let data_next = 1
      if data_at < length(data_wave)
        let data_next = data_wave[$&data_at]
      end
    end
    let corner = tstop
    if clock_next < corner - 1e-18
      let corner = clock_next
    end
    if data_next < corner - 1e-18
      let corner = data_next
    end
    if first = 1
      let first = 0
      let now = corner
    else

    * ramp up from the corner, then whole max steps
    let step = candidate
    if step > 0.1*saved
      let step = 0.1*saved
    end
    if step > 0.1*(corner - now)
      let step = 0.1*(corner - now)
    end
    let landed = 0
    while landed = 0
      while (step < step_max) & (now + step < corner - 1e-18)
        let now = now + step
        let step = 2*step
      end
      if step > step_max
        let step = step_max
      end
      if step < step_max
        let candidate = 2*step
        if now + step > corner + 1e-18
          let saved = step
          let candidate = 2*(corner - now)
        end
        let landed = 1
      else
        let settled = floor((corner - now + 1e-18)/step_max)
        let rest = corner - now - settled*step_max
        if abs(rest) > 1e-18
          let saved = step_max
          let candidate = 2*rest
          let landed = 1
        else
          if settled < settled_run
            let candidate = step_max
            let landed = 1
          else
            let marks = marks + 1
            let now = floor((corner - step_max/2)/grid + 0.5)*grid
            if marks = 1
              let mark_1 = now
            else
              let mark_2 = now
            end
            let saved = step_max
            let candidate = step_max
            let step = 0.1*(corner - now)
          end
        end
      end
    end
    if candidate > step_max
      let candidate = step_max
    end
    let now = corner
    end
  end
  if marks > 2
    echo "@abort phase $&phase at $&skew needs $&marks step marks"
    let done = 1
  end
  alter @vpwr[pwl] = [ 0 $&vdd $&mark_1 $&vdd $&mark_2 $&vdd ]

  * run with every measured value at the sentinel
  destroy all
  let tq = {{sentinel}}
  let tsettle = {{sentinel}}
  let qext = {{sentinel}}
  tran 1p $&tstop $&tsave {{max_step}}
  if standing = 1
    meas tran qext {{extreme}} v(out) from=$&tfrom to=$&tstop
  else
    meas tran tq when v(out)={{out_threshold}} {{out_edge}}=1 from=$&tfrom
    meas tran tsettle when v(out)={{out_settle}} {{out_edge}}=1 from=$&tfrom
    if tsettle > 0
      meas tran qext {{extreme}} v(out) from=$&tsettle to=$&tstop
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

  * predicted bracket: both ends first, then the reach doubled at most doublings_max times
  * toward the crossing; a bracket that holds it goes on to the grid bisection (k = 2), and
  * one that still misses falls back to the wide bracket of the same search
  let skip = 0
  if nb = 1
    let skip = 1
    let judge_now = 1
    if nk = 0
      let lo_pass = passes
      if hi_known = 0
        let judge_now = 0
        let nk = 1
        let skew = hi
      end
    else
      let hi_pass = passes
    end
    if judge_now = 1
      let go_up = 0
      let go_down = 0
      if lo_pass = 0
        if hi_pass = 1
          echo "@bracket $&phase $&pg $&nd 0"
          let nb = 0
          let skip = 0
          let k = 2
        else
          let go_up = 1
        end
      else
        if hi_pass = 0
          echo "@abort the predicted bracket of phase $&phase passes at its lower end and fails at its upper end"
          let done = 1
        else
          let go_down = 1
        end
      end
      if go_up + go_down > 0
        let fall_back = 0
        if nd >= doublings_max
          let fall_back = 1
        end
        if go_down = 1
          if has_floor = 1
            if lo <= nfloor
              let fall_back = 1
            end
          end
        end
        if fall_back = 1
          echo "@bracket $&phase $&pg $&nd 1"
          let nb = 0
          let k = 0
          if ray_point = 1
            let skew = r0
            let span = ray_span
            let doublings = 0
          else
            let skew = low_end
          end
        else
          let nd = nd + 1
          let reach_steps = 2*reach_steps
          if go_up = 1
            let lo = hi
            let lo_pass = 0
            let hi = (pg + reach_steps - 1)*limit_step
            let nk = 1
            let skew = hi
          else
            let hi = lo
            let hi_pass = 1
            let hi_known = 1
            let lo = (pg - reach_steps)*limit_step
            if has_floor = 1
              if lo < nfloor
                let lo = nfloor
              end
            end
            let nk = 0
            let skew = lo
          end
        end
      end
    end
  end

  * contour ray: lower end, upper end doubled at most doublings_max times, then bisection
  * An origin that passes is the ray's point: behind it each limit alone fails.
  if skip = 0
  if ray_point = 1
    let next_ray = 0
    if k = 0
      if passes = 1
        if r0 = 0
          echo "@ray $&ray 3 0 0 0"
          let next_ray = 1
        else
          if origin_given = 1
            echo "@ray $&ray 2 $&r0 $&r0 $&r0"
            let next_ray = 1
          else
            echo "@abort the lower end of ray $&ray passes"
            let done = 1
          end
        end
      else
        let lo = skew
        let k = 1
        let skew = -floor(-(r0 + span)/limit_step)*limit_step
      end
    else
      if k = 1
        if passes = 1
          let hi = skew
          let k = 2
        else
          let lo = skew
          if doublings >= doublings_max
            echo "@ray $&ray 0 $&r0 $&lo $&lo"
            let next_ray = 1
          else
            let doublings = doublings + 1
            let span = 2*span
            let skew = -floor(-(r0 + span)/limit_step)*limit_step
          end
        end
      else
        if passes = 1
          let hi = skew
        else
          let lo = skew
        end
      end
      if k = 2
        let gl = floor(lo/limit_step + 0.001)
        let gh = floor(hi/limit_step + 0.5)
        if gh - gl <= 1
          echo "@ray $&ray 1 $&r0 $&lo $&hi"
          let next_ray = 1
          let slot = task*n_searches + 2 + ray
          let found_step[$&slot] = floor(hi/limit_step + 0.5)
          let found_crossed[$&slot] = 1
        else
          let skew = floor((gl + gh)/2)*limit_step
        end
      end
    end
    if next_ray = 1
      let ray = ray + 1
      let start_ray = 1
    end
  else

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
    let low_end = floor(s_low/limit_step)*limit_step
    let high_end = -floor(-s_far/limit_step)*limit_step
    let capture_lo = low_end - 1
    let capture_hi = high_end + 1
    let skew = low_end
    let begin = 1
    let search = 0
    let known = has_s
    let pg = pred_s
    let has_floor = 0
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
      let gl = floor(lo/limit_step + 0.001)
      let gh = floor(hi/limit_step + 0.5)
      let skew = floor((gl + gh)/2)*limit_step
      if gh - gl <= 1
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
      let s_inf = found_limit
      let slot = task*n_searches
      let found_step[$&slot] = floor(s_inf/limit_step + 0.5)
      let found_crossed[$&slot] = 1
      let phase = 6
      let base = 5
      let k = 0
      let low_end = floor(h_low/limit_step)*limit_step
      let high_end = -floor(-h_high/limit_step)*limit_step
      let capture_lo = low_end - 1
      let capture_hi = high_end + 1
      let skew = low_end
      let begin = 1
      let search = 1
      let known = has_h
      let pg = pred_h
      let has_floor = 0
    else
      let h_inf = found_limit
      let slot = task*n_searches + 1
      let found_step[$&slot] = floor(h_inf/limit_step + 0.5)
      let found_crossed[$&slot] = 1
      let start_ray = 1
    end
  end

  * next ray, from (s_inf, h_inf) or the given origin; r0 is where the pulse vanishes
  if start_ray = 1
    let start_ray = 0
    if ray >= n_rays
      let done = 1
    else
      let phase = 11 + ray
      let s0 = s_inf
      let h0 = h_inf
      if origin_given = 1
        let s0 = origin_s
        let h0 = origin_h
      end
      let cr = ray_cos[$&ray]
      let sr = ray_sin[$&ray]
      let fixed = ray_fixed[$&ray]
      if fixed = 1
        let h0 = ray_hold[$&ray]
      end
      let r0 = -(s0 + h0 + tdata)/(cr + sr)
      if r0 < 0
        let r0 = 0
      end
      let span = ray_span
      let doublings = 0
      let k = 0
      let skew = r0
      let at = task*n_rays + ray
      let begin = 1
      let search = 2 + ray
      let known = task_ray_known[$&at]
      let pg = task_ray_pred[$&at]
      let has_floor = 1
      let nfloor = r0
    end
  end

  * start the predicted bracket of a search that begins here
  if begin = 1
    let begin = 0

    * A neighbour task extrapolates in data slew from the two tasks before it where both crossed, else takes the
    * step of the one that did. Its limits keep the wide bracket in a windows search, as committed predictions do.
    if neighbour = 1
      let known = 0
      let predictable = 1
      if search < 2
        if windows = 1
          let predictable = 0
        end
      end
      let crossed_last = 0
      let crossed_before = 0
      if predictable = 1
        if task > 0
          let earlier = task - 1
          let slot = earlier*n_searches + search
          let crossed_last = found_crossed[$&slot]
          let step_last = found_step[$&slot]
          let slew_last = task_slew_fs[$&earlier]
        end
        if task > 1
          let earlier = task - 2
          let slot = earlier*n_searches + search
          let crossed_before = found_crossed[$&slot]
          let step_before = found_step[$&slot]
          let slew_before = task_slew_fs[$&earlier]
        end
      end
      if crossed_last = 1
        let known = 1
        let pg = step_last
        if crossed_before = 1
          * extrapolate in whole femtoseconds and grid steps, one operation a line, so that Python repeats it exactly
          let lift = (step_last - step_before)*(slew_now - slew_last)
          let lift = lift/(slew_last - slew_before)
          let pg = step_last + lift
          let pg = floor(pg + 0.5)
        end
      else
        if crossed_before = 1
          let known = 1
          let pg = step_before
        end
      end
    end
    if known = 1
      let nb = 1
      let nk = 0
      let nd = 0
      let reach_steps = pred_reach
      let hi_known = 0
      let lo = (pg - reach_steps)*limit_step
      if has_floor = 1
        if lo < nfloor
          let lo = nfloor
        end
      end
      let hi = (pg + reach_steps - 1)*limit_step
      let skew = lo
    end
  end
  if count >= max_runs
    if done = 0
      echo "@abort run limit reached"
      let done = 1
    end
  end
end
echo "@done $&task"
let task = task + 1
end
echo "@end"
quit
.endc
.end
