* {{title}}
* Input pin capacitance as charge over swing. Each input is pulsed in turn,
* away from its resting level and back, while the others rest. One @cap line
* follows with the rise and fall charge of every pulsed pin.

{{models}}
.include {{netlist}}
.temp {{temp}}
.option {{options}}

vpwr vpwr 0 {{vdd}}
{{instance}}
{{sources}}
cload out 0 {{load}}

.control
destroy all
{{sentinels}}
tran {{tran}}
{{measures}}
echo "@cap {{printed}}"
echo "@end"
quit
.endc
.end
