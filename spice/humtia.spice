* humtia photodiode transimpedance channel, top level

* The macro as drawn: the four blocks and nothing else, because LVS
* refuses ideal elements. out_amp's loops are closed here (fb to inn,
* cm to out).
.subckt humtia vdd vss en rng0 rng1 vref pd out
xbias vdd vss en vbp vbn sleep wake sleep_late wake_late bias
xtia vdd vss vref pd tia_out vbp vbn sleep wake rng0 rng1 tia_opamp
xfeedback pd tia_out vdd vss vref rng0 rng1 tia_feedback
xout vdd vss tia_out fb fb out out vref vbp vbn sleep_late wake_late out_amp
.ends humtia

* The same channel with its three loops brought out, so that a loop bench
* can break each one with a probe: tia_drive/tia_out (TIA loop), inn/fb
* (output amplifier loop) and cm/out (Miller loop of the output amplifier).
.subckt humtia_open vdd vss en rng0 rng1 vref pd out tia_drive tia_out inn fb cm

xbias vdd vss en vbp vbn sleep wake sleep_late wake_late bias
xtia vdd vss vref pd tia_drive vbp vbn sleep wake rng0 rng1 tia_opamp
xfeedback pd tia_out vdd vss vref rng0 rng1 tia_feedback
xout vdd vss tia_out inn fb out cm vref vbp vbn sleep_late wake_late out_amp

* Wire loads of the straps between the blocks: what the extraction of the
* whole macro holds beyond the four blocks' own, each net's share to every
* other net taken to vss (make straps, records document, section Straps).
* The routes from the pins to the pads are the chip's and are not here,
* and vdd's share (mostly the 138 fF to vss) does nothing on a source.
Cw_vref vref vss 54.1f
Cw_vbn vbn vss 54.5f
Cw_rng0 rng0 vss 48.6f
Cw_vbp vbp vss 48.3f
Cw_rng1 rng1 vss 47.9f
Cw_tia_out tia_out vss 42.5f
Cw_sleep sleep vss 41.1f
Cw_wake wake vss 39.0f
Cw_sleep_late sleep_late vss 20.1f
Cw_wake_late wake_late vss 16.7f
Cw_out out vss 15.3f
Cw_fb fb vss 13.7f
Cw_pd pd vss 4.4f
Cw_en en vss 3.1f

.ends humtia_open
