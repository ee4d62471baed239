* humtia transimpedance and bandwidth, mid-scale photocurrent
.include fixtures.spice
.include ../spice/humtia.spice

Vdd vdd 0 {vdd}
Xref vref reference
Ven en_source 0 {vdd}
Ren en_source en 1k
Xpd pd photodiode
Iph pd 0 DC 0.5u AC 1
Xdut vdd 0 en vref pd out humtia
Xload out adc_load

.control
.options num_threads=1
set wr_singlescale
set wr_vecnames

* The operating point comes from a 200 us transient from rest. Newton and
* its stepping can land on false points where the res_xhigh_po law turns
* negative at tens of volts.
optran 0 0 0 100n 200u 0
op
if abs(v(xdut.tia_out) - v(vref)) > 0.6 | abs(v(out) - v(vref)) > 1.5 | -i(vdd) < 100u
  echo "error: false operating point"
  quit 1
end
ac dec 40 10 10meg
let zt = v(out)
wrdata ac.txt zt
.endc
.end
