* {{title}}
* Input pin capacitance as charge over swing. The data pin moves first with the
* clock low, then the clock moves with the data low. One @cap line follows.

{{models}}
.include {{netlist}}
.temp {{temp}}
.option {{options}}

vpwr vpwr 0 {{vdd}}
{{instance}}
vclk clk 0 pwl({{clock_pwl}})
vdata data 0 pwl({{data_pwl}})
cload out 0 {{load}}

.control
let data_rise = {{sentinel}}
let data_fall = {{sentinel}}
let clock_rise = {{sentinel}}
let clock_fall = {{sentinel}}
destroy all
let data_rise = {{sentinel}}
let data_fall = {{sentinel}}
let clock_rise = {{sentinel}}
let clock_fall = {{sentinel}}
tran {{tran}}
meas tran data_rise integ i(vdata) from={{data_rise_window}}
meas tran data_fall integ i(vdata) from={{data_fall_window}}
meas tran clock_rise integ i(vclk) from={{clock_rise_window}}
meas tran clock_fall integ i(vclk) from={{clock_fall_window}}
echo "@cap $&data_rise $&data_fall $&clock_rise $&clock_fall"
echo "@end"
quit
.endc
.end
