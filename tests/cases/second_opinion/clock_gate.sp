* second opinion on {cell} samples, GATE {sense}

.lib "{models}" {process}
.include "{netlist}"
.temp {temp}
.option klu method=gear reltol=1e-4

* Supply, clock and enable
vpwr vpwr 0 {vdd}
vclk clk 0 pwl({clock})
vgate gate 0 pwl({data})

* Clock gate under test
{instance}
cg gclk 0 {load}

.control
set numdgt=10

* Store the GATE waveform of each sample
{waves}

* Run each sample in its own transient
foreach k {indices}
  alter @vgate[pwl] = wave$k
  tran {step} {stop} 0 {step}
  unlet delay settle extreme peak final
  meas tran delay trig v(clk) val={half} rise=1 td={watch} targ v(gclk) val={half} rise=1 td={watch}
  meas tran settle when v(gclk)={arrive} rise=1 td={watch}
  meas tran extreme min v(gclk) from=$&settle to={end}
  meas tran peak max v(gclk) from={watch} to={end}
  meas tran final find v(gclk) at={end}
  echo @delay $k $&delay
  echo @settle $k $&settle
  echo @extreme $k $&extreme
  echo @peak $k $&peak
  echo @final $k $&final
  destroy all
end
echo @end
.endc

.end
