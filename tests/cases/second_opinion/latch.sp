* second opinion on {cell} samples, D {sense}

.lib "{models}" {process}
.include "{netlist}"
.temp {temp}
.option klu method=gear reltol=1e-4

* Supply, gate and data
vpwr vpwr 0 {vdd}
vgate gate 0 pwl({gate})
vdata data 0 pwl({data})

* Latch under test
{instance}
cq q 0 {load}

.control
set numdgt=10

* Store the D waveform of each sample
{waves}

* Run each sample in its own transient
foreach k {indices}
  alter @vdata[pwl] = wave$k
  tran {step} {stop} 0 {step}
  unlet delay settle extreme standing final
  meas tran delay trig v(data) val={half} {sense}=1 targ v(q) val={half} {sense}=1
  meas tran settle when v(q)={arrive} {sense}=1
  meas tran extreme {extreme} v(q) from=$&settle to={end}
  meas tran standing {extreme} v(q) from={watch} to={end}
  meas tran final find v(q) at={end}
  echo @delay $k $&delay
  echo @settle $k $&settle
  echo @extreme $k $&extreme
  echo @standing $k $&standing
  echo @final $k $&final
  destroy all
end
echo @end
.endc

.end
