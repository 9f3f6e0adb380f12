* {{title}}
* Pulse check of one data edge at one clock slew, for each part (one data slew) in turn:
* the settled point, then each listed (S, H) point, and where a segment asks for it a
* bisection between its last failing and first passing radius. Every point prints one
* @pt line for Python to judge.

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
* check settings
let old = {{old}}
let new = {{new}}
let pre = {{preset}}
let preset_at = {{preset_at}}
let preset_done = {{preset_done}}
let clock_lead = {{clock_lead}}
let grid = {{time_grid}}
let resolution = {{resolution}}
let degrade = {{degrade}}
let standing = {{standing}}
let from_data = {{from_data}}
let half = {{half}}
let max_runs = {{max_runs}}

* Set every vector element by element with one unused element at the end, because compose
* reads "a -b" as one subtraction and makes a scalar of a single value.
* points and segments of every part, the segment of a point counted within its part
{{point_vectors}}

* Signed lists arrive shifted positive and lose the shift here. A bisection of a 2 ps step
* stops exactly at its resolution, so the last bits of a radius decide whether one more
* point runs, and this form keeps the bits that the committed agreement reports were made with.
let shift = {{shift}}
let point_s = shifted_s - shift
let point_h = shifted_h - shift
let point_r = shifted_r - shift
let segment_s0 = shifted_s0 - shift
let segment_h0 = shifted_h0 - shift

* part settings, one element a part
let n_parts = {{n_parts}}
{{part_vectors}}

* each part in turn, its body left unindented
let part = 0
while part < n_parts

* settings of this part
let tc = part_tc[$&part]
let tdata = part_tdata[$&part]
let lead_capture = part_lead_capture[$&part]
let lead_return = part_lead_return[$&part]
let s_far = part_s_far[$&part]
let t_none = part_t_none[$&part]
let t_end = part_t_end[$&part]
let t_save = part_t_save[$&part]
let first_point = part_first_point[$&part]
let first_segment = part_first_segment[$&part]
let n = part_points[$&part]
{{clock_settings}}

* Hand tran its end and save times at 15 digits, as a literal line would. meas gets t_end
* by vector name, which it rounds as it rounds a literal.
set csnumprec = 15
set t_end_text = "$&t_end"
set t_save_text = "$&t_save"
set csnumprec = 12

* clock of this part's geometry
{{clock_alter}}

* loop state, set afresh for each part and declared before the first run so that destroy all keeps it
let mode = 0
let k = 0
let point = 0
let g = 0
let segment = 0
let r = 0
let s = 0
let h = 0
let done = 0
let count = 0
let lo = 0
let hi = 0
let last_fail = 0
let first_pass = 0
let have_fail = 0
let have_pass = 0
let closing = 0
let te1 = 0
let te2 = 0
let a1 = 0
let b2 = 0
let top1 = 0
let top2 = 0
let level = 0
let tfrom = 0
let tref = 0
let d = 0
let dinf = 0
let limit = 0
let captures = 0
let passes = 0
let tq = {{sentinel}}
let tsettle = {{sentinel}}
let qext = {{sentinel}}

echo "@task $&part"
while done = 0
  * skews of this point
  if mode = 0
    let te1 = tc - s_far
    let te2 = t_none
  else
    if mode = 1
      let point = first_point + k
      let g = point_segment[$&point]
      let segment = first_segment + g
      let r = point_r[$&point]
      let s = point_s[$&point]
      let h = point_h[$&point]
    else
      let r = (lo + hi)/2
      let s = segment_s0[$&segment] + r*segment_cos[$&segment]
      let h = segment_h0[$&segment] + r*segment_sin[$&segment]
    end
    let te1 = tc - s
    let te2 = tc + h
  end

  * pulse corners: where the ramps overlap, the pulse peaks where they cross
  let a1 = floor((te1 - lead_capture)/grid + 0.5)*grid
  let b2 = floor((te2 - lead_return + tdata)/grid + 0.5)*grid
  let top1 = a1 + tdata
  let top2 = b2 - tdata
  let level = new
  if top2 < top1 + grid
    let top1 = floor((a1 + b2)/(2*grid))*grid
    let top2 = top1 + grid
    let level = old + (new - old)*(b2 - a1)/(2*tdata)
    if b2 < a1 + 4*grid
      let top1 = a1 + grid
      let top2 = a1 + 2*grid
      let b2 = a1 + 3*grid
      let level = old
    end
  end
  alter @vdata[pwl] = [ 0 $&pre $&preset_at $&pre $&preset_done $&old $&a1 $&old $&top1 $&level $&top2 $&level $&b2 $&old ]
  let tfrom = tc - clock_lead
  let tref = tc
  if from_data = 1
    let tfrom = a1
    let tref = te1
  end

  * run with every measured value at the sentinel
  destroy all
  let tq = {{sentinel}}
  let tsettle = {{sentinel}}
  let qext = {{sentinel}}
  tran 1p $t_end_text $t_save_text {{max_step}}
  if standing = 1
    meas tran qext {{extreme}} v(out) from=$&tfrom to=t_end
  else
    meas tran tq when v(out)={{out_threshold}} {{out_edge}}=1 from=$&tfrom
    meas tran tsettle when v(out)={{out_settle}} {{out_edge}}=1 from=$&tfrom
    if tsettle > 0
      meas tran qext {{extreme}} v(out) from=$&tsettle to=t_end
    end
  end

  * verdict, for the bisection only; Python judges every point again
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
  if captures = 1
    if mode = 0
      let passes = 1
    else
      if d <= limit
        let passes = 1
      end
    end
  end
  echo "@pt $&mode $&g $&r $&s $&h $&d $&tsettle $&qext $&captures $&passes"
  let count = count + 1

  * settled point
  if mode = 0
    if captures = 0
      echo "@abort the settled point does not capture"
      let done = 1
    end
    let dinf = d
    let limit = (1 + degrade/100)*d
    if standing = 1
      let limit = {{stand_limit}}
    end
    let mode = 1
  else

  * listed point: keep the last fail and the first pass after it
  if mode = 1
    if passes = 0
      let last_fail = r
      let have_fail = 1
      let have_pass = 0
    else
      if have_pass = 0
        let first_pass = r
        let have_pass = 1
      end
    end
    let closing = 0
    if k = segment_last[$&segment]
      let closing = 1
    end
    if closing = 1
      if segment_bisect[$&segment] = 1
        if have_fail = 1
          if have_pass = 1
            let mode = 2
            let lo = last_fail
            let hi = first_pass
          end
        end
        if mode = 1
          echo "@seg $&g 0 0 0"
        end
      else
        echo "@seg $&g 2 0 0"
      end
      let have_fail = 0
      let have_pass = 0
    end
    if mode = 1
      let k = k + 1
    end
  else

  * bisection between the last fail and the first pass
  if passes = 1
    let hi = r
  else
    let lo = r
  end
  end
  end
  if mode = 2
    if hi - lo <= resolution
      echo "@seg $&g 1 $&lo $&hi"
      let mode = 1
      let k = k + 1
    end
  end
  if k >= n
    let done = 1
  end
  if count >= max_runs
    if done = 0
      echo "@abort run limit reached"
      let done = 1
    end
  end
end
echo "@done $&part"
let part = part + 1
end
echo "@end"
quit
.endc
.end
