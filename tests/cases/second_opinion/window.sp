* second opinion on setup-side samples of {cell}, data {sense}

.lib "{models}" {process}
.include "{netlist}"
.temp {temp}
* The search decks' tolerances, because with the defaults a data corner can stop the run with a time step too small
.option klu method=gear reltol=1e-4 chgtol=1e-16 trtol=1

* Supply and clock
vpwr vpwr 0 {vdd}
vclk clk 0 pwl({clock})

* One flop per sample
{samples}

.control
set numdgt=10
tran {step} {stop} 0 {step}

* Measure each sample
foreach k {indices}
  unlet delay settle extreme final
  meas tran delay trig v(clk) val={half} rise=1 td={watch} targ v(q$k) val={half} {sense}=1 td={watch}
  meas tran settle when v(q$k)={arrive} {sense}=1 td={watch}
  meas tran extreme {extreme} v(q$k) from=$&settle to={end}
  meas tran final find v(q$k) at={end}
  echo @delay $k $&delay
  echo @settle $k $&settle
  echo @extreme $k $&extreme
  echo @final $k $&final
end
echo @end
.endc

.end
