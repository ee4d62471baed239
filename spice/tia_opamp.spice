* tia_opamp: two-stage Miller op-amp of the transimpedance stage, with the pd hold

.subckt tia_opamp vdd vss inp inn out vbp vbn sleep wake rng0 rng1

* Every current here is mirrored from vbp. vbn only sets the point at which
* the pd hold opens.

* tail and stage-2 load
* mult repeats m on the multi-unit devices so that the kit's mismatch term
* scales with the whole gate area rather than with one unit. The current
* sources keep the 20 um finger of the bias block's P unit, because fingers
* of 80 um mirror about 3% less current at the same gate voltage.
XMtail common bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 m=16 mult=16 ad=2.9 as=3.08 pd=20.29 ps=21.56 $ 16 P units, 80 uA, Vdsat 0.08 V at ss_cold
XMload out bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 m=8 mult=8 ad=2.9 as=3.26 pd=20.29 ps=22.82 $ 8 P units, 40 uA

* input pair, well on the common source
XMinp stage1 inp common common sky130_fd_pr__pfet_01v8 w=100 l=1 m=20 mult=20 ad=14.5 as=14.5 pd=100.29 ps=100.29 $ 2000 um2 in 20 fingers of 100, Cox W L near Cpd/3, gm 0.69 mS
XMinn mirror inn common common sky130_fd_pr__pfet_01v8 w=100 l=1 m=20 mult=20 ad=14.5 as=14.5 pd=100.29 ps=100.29 $ 2000 um2 in 20 fingers of 100, Cox W L near Cpd/3, gm 0.69 mS

* mirror load
* The source resistors cut the mirror's 1/f noise by about 4.8 in amplitude.
* Without them it was nearly all of the op-amp's input noise. XMdrive is not
* degenerated, which leaves about 1 mV of systematic offset.
XMmirror mirror mirror source_a vss sky130_fd_pr__nfet_01v8 w=10 l=1 m=8 mult=8 ad=1.45 as=2.9 pd=10.29 ps=20.58 $ 8 N units, 40 uA
XMstage1 stage1 mirror source_b vss sky130_fd_pr__nfet_01v8 w=10 l=1 m=8 mult=8 ad=1.45 as=2.9 pd=10.29 ps=20.58 $ 8 N units, 40 uA
XRsource_a source_a vss vss sky130_fd_pr__res_high_po_1p41 l=20 $ 4.9 kOhm, gm R near 4, 0.2 V drop
XRsource_b source_b vss vss sky130_fd_pr__res_high_po_1p41 l=20 $ 4.9 kOhm, gm R near 4, 0.2 V drop

* stage 2
XMdrive out stage1 vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 m=8 mult=8 ad=1.45 as=1.81 pd=10.29 ps=12.86 $ 8 N units, 40 uA, gm 0.8 mS for the output pole

* compensation
XRzero stage1 zero vss sky130_fd_pr__res_high_po_1p41 l=20 $ 4.9 kOhm, LHP zero for 75 deg margin at tt
XCmiller zero out sky130_fd_pr__cap_mim_m3_1 w=40 l=25.235 m=2 $ 4.1 pF, loop crossover 3.5 MHz at tt, two units because a MIM is 40 um at most

* bias release
* bias_p moves between vbp and vdd through Rslow rather than in one step. A
* step swings the common source by about a volt in tens of ns, and the gate
* capacitance of the pair then pushes up to 310 uA into vref.
XMpass vbp wake bias_slow vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch only, w 2 keeps its noise out of the load
XMpull_up bias_slow wake vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch only, Rslow sets the ramp
XRslow_a bias_slow slow_1 vss sky130_fd_pr__res_high_po_0p35 l=49.28 $ 0.4 to 0.65 us ramp with the tail and load gates
XRslow_b slow_1 slow_2 vss sky130_fd_pr__res_high_po_0p35 l=49.28 $ 200 kOhm in four units, as one unit of l=200
XRslow_c slow_2 slow_3 vss sky130_fd_pr__res_high_po_0p35 l=49.28 $ Rslow unit
XRslow_d slow_3 bias_p vss sky130_fd_pr__res_high_po_0p35 l=49.28 $ Rslow unit
XMbypass bias_slow hold_bar bias_p vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ shorts Rslow once the hold opens, w 2 keeps its noise out of the load
XMpull_down stage1 sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, so stage 1 falls with the tail rather than in ns

* pd hold
* sleep closes the hold within ns, but the hold opens only once the replica
* conducts, which is after the common source has swung. The charge that the
* swing puts on the inn gate then flows slowly into vref and never kicks pd.
XMreplica sense inp common common sky130_fd_pr__pfet_01v8 w=20 l=1 m=2 mult=2 ad=2.9 as=5.8 pd=20.29 ps=40.58 $ two pair units, 0.6 to 1.1 uA once the pair conducts
XMsense_sink sense vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 0.13 to 0.37 uA, a quarter to a third of the replica current
XMsense_reset sense sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, holds sense low in power-down
XMrelease hold_gate sense vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ outruns the keeper
XMset hold_gate wake vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ closes the hold within ns of sleep
XMkeep_inv_p hold_bar hold_gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, drives the keeper and the bypass
XMkeep_inv_n hold_bar hold_gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, drives the keeper and the bypass
XMkeeper hold_gate hold_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ L 4, weak enough for XMrelease to win
XMhold inn hold_gate inp vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1.5 kOhm at ss_cold for 3 mV at 2 uA, no wider because the out_amp wake-up step on out reaches vref through it

* lower ranges
* rng1 adds stage-2 load so that the drive device keeps its gm while the
* output sources 25 uA into Rf, and Miller capacitance against the larger
* Cf that range 2 adds at the output. rng0 adds a second pd hold.
XIrng1_n rng1_n rng1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small load on the pin
XIrng1_p rng1_n rng1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small load on the pin

XSload2 load2_source rng1_n vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ switch only, about 10 mV at 60 uA
XMload2 out bias_p load2_source vdd sky130_fd_pr__pfet_01v8 w=20 l=1 m=12 mult=12 ad=2.9 as=3.38 pd=20.29 ps=23.67 $ 12 P units, 60 uA, so 75 uA is left in the drive at 25 uA out

* Both plates of the extra Miller capacitor are switched and held at vref
* while it is out. One plate held alone would load stage 1 or the output
* with 8 pF in range 0.
XCmiller2a miller2_top miller2_bottom sky130_fd_pr__cap_mim_m3_1 w=40 l=25.235 m=2 $ 4.1 pF, Miller unit
XCmiller2b miller2_top miller2_bottom sky130_fd_pr__cap_mim_m3_1 w=40 l=25.235 m=2 $ 4.1 pF, Miller unit
XSmiller2_top zero rng1 miller2_top vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.5 kOhm, under the 4.9 kOhm nulling resistor
XSmiller2_bottom out rng1 miller2_bottom vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.2 kOhm, zero above 90 MHz with 8.2 pF
XHmiller2_top miller2_top rng1_n inp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds DC only
XHmiller2_bottom miller2_bottom rng1_n inp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds DC only

* second pd hold, for the photocurrent of ranges 1 and 2
* It is gated by sleep rather than the hold gate, so it opens as soon as en
* rises. The wake-up charge of the TIA then still reaches vref through the
* narrow hold alone, as in range 0. Either range pin closes it, so the
* invalid code 10, which has range 2's Rf, also has range 2's hold.
XMhold2 inn sleep hold2_mid vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 100 Ohm at ss_hot
XShold2 hold2_mid rng0 inp vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 100 Ohm at ss_hot, so 5 mV at 25 uA
XShold2_code10 hold2_mid rng1 inp vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as XShold2, for code 10

.ends tia_opamp
