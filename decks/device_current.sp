* {{title}}
* Drain current of one device over Vgs and Vds at each Vbs, with the source grounded.
* Each Vbs prints one @id line holding the current into the drain at every point of
* the sweep, Vgs varying fastest, and one @is line of the current into the source. The
* two differ by the junctions' leakage to the bulk. A sweep that stops short prints the
* sentinel instead.
* Then the drain and source junction capacitances, each a function of its own junction
* voltage alone, from the operating point with drain and source grounded and the bulk
* stepped: one @j line a bulk voltage, with the model's own Vbs and Vds behind the
* series resistances. The model's junction capacitance jumps where the junction
* voltage crosses zero, so the steps start 0.1 mV either side of zero and the
* reader keeps the two sides apart.

{{models}}
.temp {{temp}}
.option {{options}}

* The kit's models set scale=1e-6, so w and l are in um and the diffusion in um and um2
vgate gate 0 0
vdrain drain 0 0
vsource source 0 0
vbulk bulk 0 0
{{device}}

.control
* sweep settings
let bulk_values = {{bulk_first}} + {{bulk_step}} * vector({{bulk_count}})
let points = {{points}}
let reverse_values = -{{straddle}} - {{junction_step}} * vector({{reverse_count}})
let forward_values = {{straddle}} + {{junction_step}} * vector({{forward_count}})
let n = 0
let drain_current = 0
let source_current = 0
let junction = 0
let at = 0
let drain_junction = 0
let source_junction = 0
let internal_bs = 0
let internal_ds = 0

* one DC sweep a bulk voltage
while n < {{bulk_count}}
alter vbulk dc = bulk_values[$&n]
dc vgate {{first}} {{last}} {{step}} vdrain {{first}} {{last}} {{step}}
let drain_current = -i(vdrain)
let source_current = -i(vsource)
if length(drain_current) = points
echo @id $&n $&drain_current
echo @is $&n $&source_current
else
echo @id $&n {{sentinel}}
echo @is $&n {{sentinel}}
end
destroy all
let n = n + 1
end

* junction capacitances, reverse side from zero outward, then forward side
alter vgate dc = 0
alter vdrain dc = 0
let n = 0
while n < {{reverse_count}} + {{forward_count}}
if n < {{reverse_count}}
let junction = reverse_values[$&n]
else
let at = n - {{reverse_count}}
let junction = forward_values[$&at]
end
alter vbulk dc = junction
op
let drain_junction = @{{instance}}[capbd]
let source_junction = @{{instance}}[capbs]
let internal_bs = @{{instance}}[vbs]
let internal_ds = @{{instance}}[vds]
echo @j $&n $&junction $&drain_junction $&source_junction $&internal_bs $&internal_ds
destroy all
let n = n + 1
end
echo @end
quit
.endc
.end
