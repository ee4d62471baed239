* humtia input-referred noise
.include fixtures.spice
.include ../spice/humtia.spice

* DC values serve the analysis, the ramps the settling transient before it
Vdd vdd 0 DC {vdd} PWL(0 0 10u {vdd})
Xref vref reference
Ven en_source 0 DC {vdd} PWL(0 0 10u {vdd})
Ren en_source en 1k
Xpd pd photodiode
Iph pd 0 DC {light} AC 1
Xdut vdd 0 en vref pd out humtia
Xload out adc_load

* a spare feedback network with 50 mV across it gives Rf at this corner
Vrf_pd rf_pd 0 0.3
Vrf_out rf_out 0 0.35
Xrf rf_pd rf_out 0 tia_feedback

.control
* KLU breaks .noise
.options sparse num_threads=1
set wr_singlescale
set wr_vecnames
op
wrdata operating.txt all

* R1 is 2 of the 25 units of Rf, and R2 is 3 R1 by design. Both are
* written out because res_xhigh_po is silent in .noise, so the bench
* script adds their thermal noise.
let rf = 0.05/(-i(vrf_out))
let r1 = rf*2/25
let r2 = 3*r1
wrdata resistors.txt rf r1 r2

noise v(out) Iph dec 20 1 100k
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
