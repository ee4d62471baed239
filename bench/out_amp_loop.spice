* out_amp alone at a gain of 4: loop gain by Tian's probe between fb and inn
.include fixtures.spice
.include ../spice/bias.spice

* DC values serve the analysis, the ramps the settling transient before it
Vdd vdd 0 DC {vdd} PWL(0 0 10u {vdd})
Ven en_source 0 DC {vdd} PWL(0 0 10u {vdd})
Ren en_source en 1k
Xref vref reference
Xbias vdd 0 en vbp vbn sleep wake sleep_late wake_late bias

* the TIA output as source: vref plus the level, behind 100 Ohm
Vin source 0 DC {0.3 + level}
Rin source inp 100

* the amplifier with its wire loads, as in the channel
Xdut vdd 0 inp inn fb out out vref vbp vbn sleep_late wake_late out_amp
Xload out adc_load
Cw_inp inp 0 0.2p
Cw_out out 0 0.3p
Cw_vref vref 0 0.3p
Cw_vbp vbp 0 0.2p
Cw_vbn vbn 0 0.2p
Cw_sleep sleep 0 0.1p
Cw_wake wake 0 0.1p
Cw_sleep_late sleep_late 0 0.15p
Cw_wake_late wake_late 0 0.15p

* probe between the gain network and the inverting input
Vprobe inn fb DC 0 AC 0
Iprobe 0 inn DC 0 AC 0

.control
.options num_threads=1
set wr_singlescale
set wr_vecnames
op
wrdata operating.txt all
alter Vprobe acmag = 1
ac dec 20 1 1g
let v1 = v(inn)
let i1 = i(Vprobe)
set voltage_run = $curplot
alter Vprobe acmag = 0
alter Iprobe acmag = 1
ac dec 20 1 1g
let t = -1/(1 - 1/(2*({$voltage_run}.i1*v(inn) - {$voltage_run}.v1*i(Vprobe)) + {$voltage_run}.v1 + i(Vprobe)))
wrdata loop.txt t
.endc
.end
