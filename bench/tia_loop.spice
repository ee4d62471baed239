* humtia TIA loop gain by Tian's probe at tia_out, dark and at full scale
.include fixtures.spice
.include ../spice/humtia.spice

Vdd vdd 0 {vdd}
Xref vref reference
Ven en_source 0 {vdd}
Ren en_source en 1k
Xpd pd photodiode
Iph pd 0 DC 0
Xdut vdd 0 en vref pd out tia_drive tia_out fb fb out humtia_open
Xload out adc_load

* probe between the op-amp output and everything that it drives
Vprobe tia_out tia_drive DC 0 AC 0
Iprobe 0 tia_out DC 0 AC 0

.control
.options num_threads=1
set wr_singlescale
set wr_vecnames
* Operating points come from a 200 us transient from rest. Newton and its
* stepping can land on false points where the res_xhigh_po law turns
* negative at tens of volts.
optran 0 0 0 100n 200u 0

* dark
alter Iph dc = 0
op
if abs(v(tia_out) - v(vref)) > 0.6 | abs(v(out) - v(vref)) > 1.5 | -i(vdd) < 100u
  echo "error: false operating point at dark"
  quit 1
end
alter Vprobe acmag = 1
alter Iprobe acmag = 0
ac dec 20 1 1g
let v1 = v(tia_out)
let i1 = i(Vprobe)
set voltage_run = $curplot
alter Vprobe acmag = 0
alter Iprobe acmag = 1
ac dec 20 1 1g
let t = -1/(1 - 1/(2*({$voltage_run}.i1*v(tia_out) - {$voltage_run}.v1*i(Vprobe)) + {$voltage_run}.v1 + i(Vprobe)))
alter Iprobe acmag = 0
wrdata loop0.txt t

* full scale
alter Iph dc = 1u
op
if abs(v(tia_out) - v(vref)) > 0.6 | abs(v(out) - v(vref)) > 1.5 | -i(vdd) < 100u
  echo "error: false operating point at full scale"
  quit 1
end
alter Vprobe acmag = 1
alter Iprobe acmag = 0
ac dec 20 1 1g
let v1 = v(tia_out)
let i1 = i(Vprobe)
set voltage_run = $curplot
alter Vprobe acmag = 0
alter Iprobe acmag = 1
ac dec 20 1 1g
let t = -1/(1 - 1/(2*({$voltage_run}.i1*v(tia_out) - {$voltage_run}.v1*i(Vprobe)) + {$voltage_run}.v1 + i(Vprobe)))
alter Iprobe acmag = 0
wrdata loop1.txt t
.endc
.end
