* humtia transimpedance and bandwidth
.include fixtures.spice
.include ../spice/humtia.spice

.param range = 0

* light is a share of full scale, set by the bench script
Xchannel vdd en vref pd out tia_out tia_out fb fb out channel range={range}
Iph pd 0 DC {light*full_scale} AC 1

.control
.options num_threads=1
set wr_singlescale
set wr_vecnames
op
wrdata operating.txt all
ac dec 40 10 10meg
let zt = v(out)
wrdata ac.txt zt
.endc
.end
