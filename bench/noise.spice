* humtia input-referred noise, dark
.include fixtures.spice
.include ../spice/humtia.spice

Vdd vdd 0 {vdd}
Xref vref reference
Ven en_source 0 {vdd}
Ren en_source en 1k
Xpd pd photodiode
Iph pd 0 DC 0 AC 1
Xdut vdd 0 en vref pd out humtia
Xload out adc_load

* a spare feedback network with 50 mV across it gives Rf at this corner
Vrf_pd rf_pd 0 0.3
Vrf_out rf_out 0 0.35
Vrf_ref rf_ref 0 0.3
Xrf rf_pd rf_out rf_ref 0 0 tia_feedback

.control
* KLU breaks .noise
.options sparse num_threads=1
set wr_singlescale
set wr_vecnames

* Operating point from a 200 us transient from rest, because Newton can
* land on false points where the res_xhigh_po law turns negative
optran 0 0 0 100n 200u 0
op
if abs(v(xdut.tia_out) - v(vref)) > 0.6 | abs(v(out) - v(vref)) > 1.5 | -i(vdd) < 100u
  echo "error: false operating point"
  quit 1
end

* R1 is 2 of the 25 units of Rf, and R2 is 3 R1 by design; both are
* written out because res_xhigh_po is silent in .noise and the post
* script adds their thermal noise
let rf = 0.05/(-i(vrf_out))
let r1 = rf*2/25
let r2 = 3*r1
let index = 0
wrdata resistors.txt rf r1 r2

noise v(out) Iph dec 20 1 100k
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
