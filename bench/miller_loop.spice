* humtia output amplifier, Miller loop by Tian's probe with the outer loop open for AC
.include fixtures.spice
.include ../spice/humtia.spice

.param range = 0

* light is a share of full scale, set by the bench script
Xchannel vdd en vref pd out tia_out tia_out inn fb cm channel range={range}
Iph pd 0 DC {light*full_scale}

* outer loop, between the gain network and the inverting input
Vouter inn_probe fb DC 0 AC 0
Iouter 0 inn_probe DC 0 AC 0

* Miller loop, between the output and the far end of Cm
Vinner cm out DC 0 AC 0
Iinner 0 cm DC 0 AC 0

* The outer loop stays closed at DC and opens for AC. With the outer loop
* closed and Cm broken the amplifier has right-half-plane poles, and Bode
* margins at that break would mean nothing.
Lopen inn_probe inn 1g
Copen inn 0 1

.control
.options num_threads=1
set wr_singlescale
set wr_vecnames
op
wrdata operating.txt all
alter Vinner acmag = 1
ac dec 20 1 1g
let v1 = v(cm)
let i1 = i(Vinner)
set voltage_run = $curplot
alter Vinner acmag = 0
alter Iinner acmag = 1
ac dec 20 1 1g
let t = -1/(1 - 1/(2*({$voltage_run}.i1*v(cm) - {$voltage_run}.v1*i(Vinner)) + {$voltage_run}.v1 + i(Vinner)))
wrdata loop.txt t
.endc
.end
