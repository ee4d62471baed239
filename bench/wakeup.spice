* humtia wake-up from power-down with 0.3 uA of photocurrent
.include fixtures.spice
.include ../spice/humtia.spice

Vdd vdd 0 PWL(0 0 10u {vdd})
Xref vref reference
Ven en_source 0 PWL(0 0 100u 0 100.01u {vdd})
Ren en_source en 1k
Xpd pd photodiode
Iph pd 0 0.3u
Xdut vdd 0 en vref pd out humtia
Xload out adc_load

.control
* a tighter tolerance keeps Newton off the false branch of the res_xhigh_po
* law during the supply ramp
.options num_threads=1 reltol=1e-4
set wr_singlescale
set wr_vecnames
save v(out) v(en)
* Start from rest with every supply at zero. The operating point at t = 0
* can otherwise land on a false point of the res_xhigh_po law.
tran 20n 300u 0 20n uic
wrdata wakeup.txt v(out) v(en)
.endc
.end
