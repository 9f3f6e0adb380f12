* {{title}}
* Clock to output delay and transition at one clock slew over a list of loads.
* Each run captures a 0, a 1 and a 0, so the second clock edge makes the output
* rise and the third makes it fall. Every run prints one @tab line.

{{models}}
.include {{netlist}}
.temp {{temp}}
.option {{options}}

vpwr vpwr 0 {{vdd}}
{{instance}}
vclk clk 0 pwl({{clock_pwl}})
vdata data 0 pwl({{data_pwl}})
cload out 0 1f

.control
compose loads values {{loads}}
let first_edge = {{first_edge}}
let second_edge = {{second_edge}}
let k = 0
let c = 0
let rise_delay = {{sentinel}}
let fall_delay = {{sentinel}}
let rise_low = {{sentinel}}
let rise_high = {{sentinel}}
let fall_low = {{sentinel}}
let fall_high = {{sentinel}}

while k < length(loads)
  let c = loads[k]
  alter cload = $&c

  * run with every measured value at the sentinel
  destroy all
  let rise_delay = {{sentinel}}
  let fall_delay = {{sentinel}}
  let rise_low = {{sentinel}}
  let rise_high = {{sentinel}}
  let fall_low = {{sentinel}}
  let fall_high = {{sentinel}}
      tran {{tran}}
  meas tran rise_delay when v(out)={{out_rise}} rise=1 from=$&first_edge
  meas tran rise_low when v(out)={{rise_lower}} rise=1 from=$&first_edge
  meas tran rise_high when v(out)={{rise_upper}} rise=1 from=$&first_edge
  meas tran fall_delay when v(out)={{out_fall}} fall=1 from=$&second_edge
  meas tran fall_high when v(out)={{fall_upper}} fall=1 from=$&second_edge
  meas tran fall_low when v(out)={{fall_lower}} fall=1 from=$&second_edge
  echo "@tab $&k $&c $&rise_delay $&rise_low $&rise_high $&fall_delay $&fall_high $&fall_low"
  let k = k + 1
end
echo "@end"
quit
.endc
.end
