* second opinion on the delay table of {cell}

.lib "{models}" {process}
.include "{netlist}"
.temp {temp}
.option klu method=gear reltol=1e-4

* Supply and stimulus
vpwr vpwr 0 {vdd}
vclk clk 0 pwl({clock})
vdata data 0 pwl({data})

* Flop under test
{instance}
cload q 0 {load}

.control
set numdgt=10
tran {step} {stop} 0 {step}

* Rising output at the second clock edge
meas tran cell_rise trig v(clk) val={half} rise=1 td={watch_rise} targ v(q) val={half} rise=1 td={watch_rise}
meas tran rise_transition trig v(q) val={low} rise=1 td={watch_rise} targ v(q) val={high} rise=1 td={watch_rise}

* Falling output at the third clock edge
meas tran cell_fall trig v(clk) val={half} rise=1 td={watch_fall} targ v(q) val={half} fall=1 td={watch_fall}
meas tran fall_transition trig v(q) val={high} fall=1 td={watch_fall} targ v(q) val={low} fall=1 td={watch_fall}

echo @cell_rise $&cell_rise
echo @cell_fall $&cell_fall
echo @rise_transition $&rise_transition
echo @fall_transition $&fall_transition
echo @end
.endc

.end
