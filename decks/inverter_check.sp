* {{title}}
* The inverter of decks/solver_inverter.sp with one rising and one falling input ramp and
* the load on its output. One transient prints one @inv line of both delays, input 50% to
* output 50%, as the four crossing times, for Python to compare with the solver's. A
* measure that fails leaves its sentinel.

{{models}}
.include {{netlist}}
.temp {{temp}}
.option {{options}}

vpwr vpwr 0 {{vdd}}
xinv data 0 0 vpwr vpwr out solver_inverter
vdata data 0 pwl({{input_pwl}})
cload out 0 {{load}}

.control
let tin_rise = {{sentinel}}
let tout_fall = {{sentinel}}
let tin_fall = {{sentinel}}
let tout_rise = {{sentinel}}
tran 0.1p {{t_end}} 0 {{max_step}}
meas tran tin_rise when v(data)={{half}} rise=1
meas tran tout_fall when v(out)={{half}} fall=1
meas tran tin_fall when v(data)={{half}} fall=1
meas tran tout_rise when v(out)={{half}} rise=1
echo @inv $&tin_rise $&tout_fall $&tin_fall $&tout_rise
echo @end
quit
.endc
.end
