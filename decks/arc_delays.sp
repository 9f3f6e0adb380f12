* {{title}}
* Delay and transition of one arc in one side state at several input slews, each
* over a list of loads. Each slew sets the PWL sources to its own corner times and
* runs its loads between @row and @done lines, printing one @tab line a run.

{{models}}
.include {{netlist}}
.temp {{temp}}
.option {{options}}

vpwr vpwr 0 {{vdd}}
{{instance}}
{{sources}}
cload out 0 1f

.control
compose loads values {{loads}}
let k = 0
let c = 0

{{rows}}
echo "@end"
quit
.endc
.end
