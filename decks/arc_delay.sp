* {{title}}
* Delay and transition of one arc in one side state at one input slew, over a
* list of loads. Every run prints one @tab line with, for each timed output edge,
* the start and settled levels and the threshold and slew crossings.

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

while k < length(loads)
  let c = loads[k]
  alter cload = $&c

  * run with every measured value at the sentinel
  destroy all
{{sentinels}}
  tran {{tran}}
{{measures}}
  echo "@tab $&k $&c {{printed}}"
  let k = k + 1
end
echo "@end"
quit
.endc
.end
