* humtia model: out_amp block at a gain of 4, gain, output impedance and input noise
.include ../bench/fixtures.spice

* DC values serve the analysis, the ramps the settling transient before it
Vdd vdd 0 DC {vdd} PWL(0 0 10u {vdd})
Ven en_source 0 DC {vdd} PWL(0 0 10u {vdd})
Ren en_source en 1k
Xref vref reference
Xbias vdd 0 en vbp vbn sleep wake sleep_late wake_late bias

* the TIA output as source: vref plus the level, behind 100 Ohm
Vin source 0 DC {0.3 + level} AC 1
Rin source inp 100
Iout 0 out DC 0 AC 0

* the amplifier with the channel's wire loads
Xdut vdd 0 inp fb fb out out vref vbp vbn sleep_late wake_late out_amp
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

.control
* KLU breaks .noise
.options sparse num_threads=1
set wr_singlescale
set wr_vecnames
op
wrdata operating.txt all
let ratio = (v(out) - v(fb))/(v(fb) - v(vref))
wrdata network.txt ratio

ac dec 20 10 100meg
let gain = v(out)/(v(inp) - v(vref))
wrdata out_amp.txt gain

noise v(out) Vin dec 20 1 1meg
setplot noise1
wrdata out_amp_noise.txt inoise_spectrum

alter Vin acmag = 0
alter Iout acmag = 1
ac dec 10 1 10k
let impedance = v(out)
wrdata output_impedance.txt impedance

.endc
.end
