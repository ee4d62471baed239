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
Cw_vref vref vss 54.1f $ bottom channel track from the left edge to out_amp, and its risers
Cw_vbn vbn vss 54.5f $ channel track from the TIA to out_amp's far corner, risers over both
Cw_rng0 rng0 vss 48.6f $ channel track, and its riser to the top edge
Cw_vbp vbp vss 48.3f $ channel track from the TIA to out_amp, risers over both
Cw_rng1 rng1 vss 47.9f $ channel track, and its riser to the top edge beside rng0's
Cw_tia_out tia_out vss 42.5f $ TIA output up through the TIA, channel track to Rf, Cf and out_amp
Cw_sleep sleep vss 41.1f $ channel track from bias to the TIA
Cw_wake wake vss 39.0f $ channel track from bias to the TIA
Cw_sleep_late sleep_late vss 20.1f $ channel track from bias to out_amp
Cw_wake_late wake_late vss 16.7f $ channel track from bias to out_amp
Cw_out out vss 15.3f $ out_amp's out joined to its Cm plate across the block
Cw_fb fb vss 13.7f $ out_amp's fb joined to its inn, a riser over the block
Cw_pd pd vss 4.4f $ 36 um riser from the TIA input to the Cf plate, and the pin stub
Cw_en en vss 3.1f $ riser from bias to the top edge

.ends humtia_open
