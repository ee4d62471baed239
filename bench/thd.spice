* humtia THD: 0.5 uA plus a 0.5 uA sine at 1 kHz
.include fixtures.spice
.include ../spice/humtia.spice

Vdd vdd 0 PWL(0 0 10u {vdd})
Xref vref reference
Ven en_source 0 PWL(0 0 10u {vdd})
Ren en_source en 1k
Xpd pd photodiode
Iph pd 0 SIN(0.5u 0.5u 1k 0.5m)
Xdut vdd 0 en vref pd out humtia
Xload out adc_load

.control
* tighter tolerance, so the simulator's own error stays below -80 dBc
.options num_threads=1 reltol=1e-5 abstol=1e-13 vntol=1e-7
set wr_singlescale
set wr_vecnames
save v(out)
* Start from rest with every supply at zero. The operating point at t = 0
* can otherwise land on a false point of the res_xhigh_po law.
tran 0.5u 3m 0 0.5u uic
wrdata thd.txt v(out)
.endc
.end
