* humtia operating point for the headroom print
.include fixtures.spice
.include ../spice/humtia.spice

* DC values serve the operating point, the ramps the settling transient before it
Vdd vdd 0 DC {vdd} PWL(0 0 10u {vdd})
Xref vref reference
Ven en_source 0 DC {vdd} PWL(0 0 10u {vdd})
Ren en_source en 1k
Xpd pd photodiode
Iph pd 0 DC {light}
Xdut vdd 0 en vref pd out humtia
Xload out adc_load

.control
.options num_threads=1
set wr_singlescale
set wr_vecnames
op
wrdata operating.txt all
.endc
.end
