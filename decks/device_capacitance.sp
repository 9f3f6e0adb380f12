* {{title}}
* Capacitance matrix of one device over Vgs, Vds and Vbs, with the source grounded.
* Every gate voltage has three copies of the device, one each for the gate, drain and
* source. Each copy has that terminal driven through its own 0 V source with a 90 degree
* AC excitation and the other two held through 0 V sources, so the real part of each
* source's current is omega times one entry of the matrix, overlap and junctions
* included. The bulk row and column follow in Python from charge conservation. One AC
* solve a (Vds, Vbs) point prints one @c line, and per gate voltage thirteen values: the
* drain and source junction capacitances, the model's own Vbs and Vds behind the series
* resistances (its junction voltages), then the gate, drain and source currents of the
* gate copy, the drain copy and the source copy in turn.

{{models}}
.temp {{temp}}
.option {{options}}

* The kit's models set scale=1e-6, so w and l are in um and the diffusion in um and um2
vdrain drain 0 0
vbulk bulk 0 0
{{copies}}

.control
* Keep only the source currents that the @c lines print, which cuts the session by a third
save {{saved}}

* sweep settings
* compose reads "a -b" as one subtraction, so the drain list arrives shifted positive
compose drain_shifted values {{drain_shifted}}
let drain_values = drain_shifted - {{shift}}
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
