* humtia model: the dark channel in power-down, for its supply current
.include ../bench/fixtures.spice
.include ../spice/humtia.spice

.param range = 0

* en rises only after a second
Xchannel vdd en vref pd out tia_out tia_out fb fb out channel range={range} on=1
Iph pd 0 {light}

.control
op
.endc
.end
