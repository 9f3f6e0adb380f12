* {{title}}
* Table playback: fresh operating points of every device of a job, away from the
* table's grid lines. Each point has four copies of its device, wired as in the
* capacitance sweep. The operating point prints the drain current of every point
* (@i, the drain copy's source carries it), and one AC solve prints omega times the
* capacitance of every terminal (@c).

{{models}}
.temp {{temp}}
.option {{options}}

* The kit's models set scale=1e-6, so w and l are in um and the diffusion in um and um2
{{copies}}

.control
op
echo @i {{drains}}
destroy all
ac lin 1 {{frequency}} {{frequency}}
echo @c {{branches}}
echo @end
quit
.endc
.end
