* {{title}}
* Window playback of one side of one data edge: the settled point, then each listed skew,
* with the pulse of the sweep deck. Every point prints one @pt line for Python to judge.

{{models}}
.include {{netlist}}
.temp {{temp}}
.option {{options}}

vpwr vpwr 0 {{vdd}}
{{instance}}
vclk clk 0 pwl({{clock_pwl}})
vdata data 0 pwl(0 {{old}} 1 {{old}})
cload out 0 {{load}}

.control
* skew list
* compose reads "a -b" as one subtraction, so the list arrives shifted positive. ngspice
* refuses to index a vector of one value, so the list ends with one value that is not run.
compose shifted values {{shifted}} {{shift}}
let skews = shifted - {{shift}}

* playback settings
let old = {{old}}
let new = {{new}}
let tc = {{tc}}
let tdata = {{data_ramp}}
let lead_capture = {{lead_capture}}
let lead_return = {{lead_return}}
let s_far = {{s_far}}
let h_capture = {{h_capture}}
let t_none = {{t_none}}
let hold = {{hold}}
let grid = {{time_grid}}

* loop state, declared before the first run so that destroy all keeps it
let n = length(skews) - 1
let k = 0
let kind = 0
let skew = 0
let te1 = 0
let te2 = 0
let a1 = 0
let a2 = 0
let b1 = 0
let b2 = 0
let d = 0
let tq = {{sentinel}}
let tsettle = {{sentinel}}
let qext = {{sentinel}}

while k <= n
  * data edges of this point
  if k = 0
    let kind = 0
    let skew = s_far
    let te1 = tc - s_far
    let te2 = t_none
  else
    let kind = 1
    let skew = skews[k - 1]
    if hold = 1
      let te1 = tc - h_capture
      let te2 = tc + skew
    else
      let te1 = tc - skew
      let te2 = t_none
    end
  end

  * snap the corners to the time grid, as the sweep deck does
  let a1 = floor((te1 - lead_capture)/grid + 0.5)*grid
  let a2 = floor((te1 - lead_capture + tdata)/grid + 0.5)*grid
  let b1 = floor((te2 - lead_return)/grid + 0.5)*grid
  let b2 = floor((te2 - lead_return + tdata)/grid + 0.5)*grid
  alter @vdata[pwl] = [ 0 $&old $&a1 $&old $&a2 $&new $&b1 $&new $&b2 $&old ]

  * run with every measured value at the sentinel
  destroy all
  let tq = {{sentinel}}
  let tsettle = {{sentinel}}
  let qext = {{sentinel}}
  tran {{tran}}
  meas tran tq when v(out)={{out_threshold}} {{out_edge}}=1 from={{measure_from}}
  meas tran tsettle when v(out)={{out_settle}} {{out_edge}}=1 from={{measure_from}}
  if tsettle > 0
    meas tran qext {{extreme}} v(out) from=$&tsettle to={{t_end}}
  end

  * report the point
  let d = {{sentinel}}
  if tq > 0
    let d = tq - tc
  end
  echo "@pt $&kind $&skew $&d $&tsettle $&qext"
  let k = k + 1
end
echo "@end"
quit
.endc
.end
