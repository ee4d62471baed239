* humtia output amplifier, outer loop by Tian's probe, dark and at full scale
.include fixtures.spice
.include ../spice/humtia.spice

Vdd vdd 0 {vdd}
Xref vref reference
Ven en_source 0 {vdd}
Ren en_source en 1k
Xpd pd photodiode
Iph pd 0 DC 0
Xdut vdd 0 en vref pd out tia_out tia_out inn fb cm humtia_open
Xload out adc_load

* outer loop, between the gain network and the inverting input
Vouter inn_probe fb DC 0 AC 0
Iouter 0 inn_probe DC 0 AC 0

* Miller loop, between the output and the far end of Cm
Vinner cm out DC 0 AC 0
Iinner 0 cm DC 0 AC 0

* Shorts here. The Miller loop deck opens the outer loop for AC with them
* and starts Newton from the operating points written below.
Lopen inn_probe inn 1f
Copen inn 0 1f

.control
.options num_threads=1
set wr_singlescale
set wr_vecnames

* Operating points come from a 200 us transient from rest. Newton and its
* stepping can land on false points where the res_xhigh_po law turns
* negative at tens of volts.
optran 0 0 0 100n 200u 0

* dark
op
if abs(v(tia_out) - v(vref)) > 0.6 | abs(v(out) - v(vref)) > 1.5 | -i(vdd) < 100u
  echo "error: false operating point at dark"
  quit 1
end
wrdata op0.txt all
alter Vouter acmag = 1
alter Iouter acmag = 0
ac dec 20 1 1g
let v1 = v(inn_probe)
let i1 = i(Vouter)
set voltage_run = $curplot
alter Vouter acmag = 0
alter Iouter acmag = 1
ac dec 20 1 1g
let t = -1/(1 - 1/(2*({$voltage_run}.i1*v(inn_probe) - {$voltage_run}.v1*i(Vouter)) + {$voltage_run}.v1 + i(Vouter)))
alter Iouter acmag = 0
wrdata outer0.txt t

* full scale
alter Iph dc = 1u
op
if abs(v(tia_out) - v(vref)) > 0.6 | abs(v(out) - v(vref)) > 1.5 | -i(vdd) < 100u
  echo "error: false operating point at full scale"
  quit 1
end
wrdata op1.txt all
alter Vouter acmag = 1
alter Iouter acmag = 0
ac dec 20 1 1g
let v1 = v(inn_probe)
let i1 = i(Vouter)
set voltage_run = $curplot
alter Vouter acmag = 0
alter Iouter acmag = 1
ac dec 20 1 1g
let t = -1/(1 - 1/(2*({$voltage_run}.i1*v(inn_probe) - {$voltage_run}.v1*i(Vouter)) + {$voltage_run}.v1 + i(Vouter)))
alter Iouter acmag = 0
wrdata outer1.txt t
.endc
.end
