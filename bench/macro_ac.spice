* humtia macro transimpedance and bandwidth, the whole macro extracted as one cell
.include fixtures.spice

.param range = 0

* The macro's eight pins as an integrator wires them: supply, enable and
* range pins through 1 kOhm, the reference and the photodiode. The DC values
* serve the operating point, the ramps the transient from rest.
Vsupply vdd 0 DC {vdd} PWL(0 0 10u {vdd})
Venable enable 0 DC {vdd} PWL(0 0 5u {vdd/2} 10u {vdd})
Renable enable en 1k
Vrange0 range0 0 DC {range >= 1 ? vdd : 0} PWL(0 0 10u {range >= 1 ? vdd : 0})
Rrange0 range0 rng0 1k
Vrange1 range1 0 DC {range >= 2 ? vdd : 0} PWL(0 0 10u {range >= 2 ? vdd : 0})
Rrange1 range1 rng1 1k
Xreference vref reference
Xpd pd photodiode
Xmacro vdd 0 en rng0 rng1 vref pd out humtia
Xload out adc_load

* light is a share of full scale, set by the bench script
Iph pd 0 DC {light*full_scale} AC 1

.control
.options num_threads=1
set wr_singlescale
set wr_vecnames
op
wrdata operating.txt all
ac dec 40 10 10meg
let zt = v(out)
wrdata ac.txt zt
.endc
.end
