* humtia output amplifier, outer loop by Tian's probe
.include fixtures.spice
.include ../spice/humtia.spice

.param range = 0

* light is a share of full scale, set by the bench script
Xchannel vdd en vref pd out tia_out tia_out inn fb cm channel range={range}
Iph pd 0 DC {light*full_scale}

* outer loop, between the gain network and the inverting input
Vouter inn_probe fb DC 0 AC 0
Iouter 0 inn_probe DC 0 AC 0

* Miller loop, between the output and the far end of Cm
Vinner cm out DC 0 AC 0
Iinner 0 cm DC 0 AC 0

* shorts here; the Miller loop deck opens the outer loop with them
Lopen inn_probe inn 1f
Copen inn 0 1f

.control
.options num_threads=1
set wr_singlescale
set wr_vecnames
op
wrdata operating.txt all
alter Vouter acmag = 1
ac dec 20 1 1g
let v1 = v(inn_probe)
let i1 = i(Vouter)
set voltage_run = $curplot
alter Vouter acmag = 0
alter Iouter acmag = 1
ac dec 20 1 1g
let t = -1/(1 - 1/(2*({$voltage_run}.i1*v(inn_probe) - {$voltage_run}.v1*i(Vouter)) + {$voltage_run}.v1 + i(Vouter)))
wrdata loop.txt t
.endc
.end
