* tia_opamp: two-stage Miller op-amp of the transimpedance stage

.subckt tia_opamp vdd vss inp inn out vbp vbn sleep wake

* Every current here is mirrored from vbp, so vbn is left unconnected.

* tail and stage-2 load
* mult repeats m on the multi-unit devices so that the kit's mismatch term
* scales with the whole gate area rather than with one unit.
XMtail common bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 m=16 mult=16 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 16 P units, 80 uA, Vdsat 0.08 V at ss_cold
XMload out bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 m=8 mult=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 8 P units, 40 uA

* input pair, well on the common source
XMinp stage1 inp common common sky130_fd_pr__pfet_01v8 w=20 l=1 m=100 mult=100 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2000 um2, Cox W L near Cpd/3, gm 0.69 mS
XMinn mirror inn common common sky130_fd_pr__pfet_01v8 w=20 l=1 m=100 mult=100 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2000 um2, Cox W L near Cpd/3, gm 0.69 mS

* mirror load
* The source resistors cut the mirror's 1/f noise by about 4.8 in amplitude.
* Without them it was nearly all of the op-amp's input noise. XMdrive is not
* degenerated, which leaves about 1 mV of systematic offset.
XMmirror mirror mirror source_a vss sky130_fd_pr__nfet_01v8 w=10 l=1 m=8 mult=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 8 N units, 40 uA
XMstage1 stage1 mirror source_b vss sky130_fd_pr__nfet_01v8 w=10 l=1 m=8 mult=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 8 N units, 40 uA
XRsource_a source_a vss vss sky130_fd_pr__res_high_po_1p41 l=20 $ 4.9 kOhm, gm R near 4, 0.2 V drop
XRsource_b source_b vss vss sky130_fd_pr__res_high_po_1p41 l=20 $ 4.9 kOhm, gm R near 4, 0.2 V drop

* stage 2
XMdrive out stage1 vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 m=8 mult=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 8 N units, 40 uA, gm 0.8 mS for the output pole

* compensation
XRzero stage1 zero vss sky130_fd_pr__res_high_po_1p41 l=20 $ 4.9 kOhm, LHP zero for 75 deg margin at tt
XCmiller zero out sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4.1 pF, loop crossover 3.5 MHz at tt

* power-down
XMpass_n vbp wake bias_p vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives gates only, L 0.5 for leakage
XMpass_p vbp sleep bias_p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives gates only, L 0.5 for leakage
XMpull_up bias_p wake vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ parks the bias gate at vdd
XMpull_down stage1 sleep vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds the stage-2 gate low

.ends tia_opamp
