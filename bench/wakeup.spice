* humtia wake-up from power-down at 0.3 of full scale
.include fixtures.spice
.include ../spice/humtia.spice

.param range = 0

Xchannel vdd en vref pd out tia_out tia_out fb fb out channel range={range} on=100u
Iph pd 0 {0.3*full_scale}

.control
* a tighter tolerance keeps Newton off the false branch of the res_xhigh_po
* law during the supply ramp
.options num_threads=1 reltol=1e-4
set wr_singlescale
set wr_vecnames
save v(out) v(en)
* Start from rest with every supply at zero. The operating point at t = 0
* can otherwise land on a false point of the res_xhigh_po law.
* largest step a small part of the settling time; the en edge is a breakpoint
tran 200n 300u 0 200n uic
wrdata wakeup.txt v(out) v(en)
.endc
.end
