* {{title}}
* Terminal capacitances of one device over Vgs, Vds and Vbs, with the source grounded.
* Every gate voltage has four copies of the device. Each copy has one terminal driven
* through its own 0 V source with a 90 degree AC excitation and the others held, so
* the real part of that source's current is omega times the terminal's capacitance
* to everything else, overlap and junctions included. One AC solve a (Vds, Vbs) point
* prints one @c line, and per gate voltage eight values: the drain and source junction
* capacitances, the model's own Vbs and Vds behind the series resistances (its
* junction voltages), then the gate, drain, source and bulk copies.

{{models}}
.temp {{temp}}
.option {{options}}

* The kit's models set scale=1e-6, so w and l are in um and the diffusion in um and um2
vdrain drain 0 0
vbulk bulk 0 0
{{copies}}

.control
* sweep settings
let drain_values = {{drain_first}} + {{drain_step}} * vector({{drain_count}})
let bulk_values = {{bulk_first}} + {{bulk_step}} * vector({{bulk_count}})
let n = 0
let m = 0
{{declarations}}

* one AC solve a (Vds, Vbs) point
while n < {{bulk_count}}
alter vbulk dc = bulk_values[$&n]
let m = 0
while m < {{drain_count}}
alter vdrain dc = drain_values[$&m]
ac lin 1 {{frequency}} {{frequency}}
{{reads}}
echo @c $&n $&m {{words}}
destroy all
let m = m + 1
end
let n = n + 1
end
echo @end
quit
.endc
.end
