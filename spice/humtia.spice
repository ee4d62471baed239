* humtia photodiode transimpedance channel, top level

.subckt humtia vdd vss en vref pd out
xchannel vdd vss en vref pd out tia_out tia_out fb fb out humtia_open
.ends humtia

* The same channel with its three loops brought out, so that a loop bench
* can break each one with a probe: tia_drive/tia_out (TIA loop), inn/fb
* (output amplifier loop) and cm/out (Miller loop of the output amplifier).
.subckt humtia_open vdd vss en vref pd out tia_drive tia_out inn fb cm

xbias vdd vss en vbp vbn sleep wake sleep_late wake_late bias
xtia vdd vss vref pd tia_drive vbp vbn sleep wake tia_opamp
xfeedback pd tia_out vref sleep vss tia_feedback
xout vdd vss tia_out inn fb out cm vref vbp vbn sleep_late wake_late out_amp

* estimated wire loads between blocks
Cw_pd pd vss 0.3p
Cw_tia_out tia_out vss 0.2p
Cw_out out vss 0.3p
Cw_vref vref vss 0.3p
Cw_vbp vbp vss 0.2p
Cw_vbn vbn vss 0.2p
Cw_sleep sleep vss 0.1p
Cw_wake wake vss 0.1p
Cw_sleep_late sleep_late vss 0.15p
Cw_wake_late wake_late vss 0.15p

.ends humtia_open
