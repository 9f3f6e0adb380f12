* drain current of {model} w={width} l={length} through a load resistor

.lib "{models}" {process}
.temp {temp}
.option reltol=1e-4

* Supply, gate and load
vsupply supply 0 {supply}
vgate gate 0 {gate}
vbulk bulk 0 0
rload supply drain {load}

* The kit's models set scale=1e-6, so w and l are in um
xdevice drain gate 0 bulk {model} w={width} l={length}

.control
* Print ten digits, because echo gives six by default
set csnumprec=10
op
let drain_voltage = v(drain)
echo @drain_voltage $&drain_voltage
echo @end
quit
.endc

.end
