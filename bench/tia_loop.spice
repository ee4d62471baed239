* humtia TIA loop gain by Tian's probe at tia_out
.include fixtures.spice
.include ../spice/humtia.spice

.param range = 0
.param code = -1

* light is a share of full scale, set by the bench script
Xchannel vdd en vref pd out tia_drive tia_out fb fb out channel range={range} code={code}
Iph pd 0 DC {light*full_scale}

* probe between the op-amp output and everything that it drives
Vprobe tia_out tia_drive DC 0 AC 0
Iprobe 0 tia_out DC 0 AC 0

.control
.options num_threads=1
set wr_singlescale
set wr_vecnames
op
wrdata operating.txt all
alter Vprobe acmag = 1
ac dec 20 1 1g
let v1 = v(tia_out)
let i1 = i(Vprobe)
set voltage_run = $curplot
alter Vprobe acmag = 0
alter Iprobe acmag = 1
ac dec 20 1 1g
let t = -1/(1 - 1/(2*({$voltage_run}.i1*v(tia_out) - {$voltage_run}.v1*i(Vprobe)) + {$voltage_run}.v1 + i(Vprobe)))
wrdata loop.txt t
.endc
.end
