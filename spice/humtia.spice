* humtia photodiode transimpedance channel, top level

.subckt humtia vdd vss en rng0 rng1 vref pd out
xchannel vdd vss en rng0 rng1 vref pd out tia_out tia_out fb fb out humtia_open
.ends humtia

* The same channel with its three loops brought out, so that a loop bench
* can break each one with a probe: tia_drive/tia_out (TIA loop), inn/fb
* (output amplifier loop) and cm/out (Miller loop of the output amplifier).
.subckt humtia_open vdd vss en rng0 rng1 vref pd out tia_drive tia_out inn fb cm

xbias vdd vss en vbp vbn sleep wake sleep_late wake_late bias
xtia vdd vss vref pd tia_drive vbp vbn sleep wake rng0 rng1 tia_opamp
xfeedback pd tia_out vdd vss vref rng0 rng1 tia_feedback
xout vdd vss tia_out inn fb out cm vref vbp vbn sleep_late wake_late out_amp

* estimated wire loads between blocks, taken as about 0.15 fF a micron of
* 1 um wide metal over the substrate, area and fringe together, and a
* generous route length; they stay here once the blocks are drawn, with
* values taken from the extracted macro, so every channel row keeps them
Cw_pd pd vss 0.3p $ pin to the TIA input and Rf, about 2 mm with the pad route
Cw_tia_out tia_out vss 0.2p $ TIA output to Rf, Cf and the out_amp input, about 1.3 mm
Cw_out out vss 0.3p $ out_amp output to R2 and the pin, about 2 mm with the pad route
Cw_vref vref vss 0.3p $ pin to the TIA, both holds and R1, about 2 mm
Cw_vbp vbp vss 0.2p $ bias line to both amplifiers, about 1.3 mm
Cw_vbn vbn vss 0.2p $ bias line to both amplifiers, about 1.3 mm
Cw_sleep sleep vss 0.1p $ bias to the TIA only, about 0.7 mm
Cw_wake wake vss 0.1p $ bias to the TIA only, about 0.7 mm
Cw_sleep_late sleep_late vss 0.15p $ bias to out_amp, about 1 mm
Cw_wake_late wake_late vss 0.15p $ bias to out_amp, about 1 mm
Cw_rng0 rng0 vss 0.15p $ pin to tia_feedback and the TIA, about 1 mm
Cw_rng1 rng1 vss 0.15p $ pin to tia_feedback and the TIA, about 1 mm

.ends humtia_open
