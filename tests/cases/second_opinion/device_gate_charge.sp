* gate charge of {model} w={width} l={length} under a small gate ramp

.lib "{models}" {process}
.temp {temp}
* The charges are tens of aC, far below the 10 fC default of chgtol, so it is lowered to keep them under step control
.option method=gear reltol=1e-4 chgtol=1e-18

* Gate ramps up and back down, drain held
vgate gate 0 pwl({ramp})
vdrain drain 0 {drain}
vbulk bulk 0 0

* The kit's models set scale=1e-6, so w and l are in um
xdevice drain gate 0 bulk {model} w={width} l={length}

.control
set csnumprec=10
tran {step} {stop} 0 {step}

* Integrate the gate current over each ramp and its settling
meas tran rise_charge integ i(vgate) from={rise_from} to={rise_to}
meas tran fall_charge integ i(vgate) from={fall_from} to={fall_to}

* Read the current left at the end of each window
meas tran rise_residue find i(vgate) at={rise_to}
meas tran fall_residue find i(vgate) at={fall_to}

echo @rise_charge $&rise_charge
echo @fall_charge $&fall_charge
echo @rise_residue $&rise_residue
echo @fall_residue $&fall_residue
echo @end
quit
.endc

.end
