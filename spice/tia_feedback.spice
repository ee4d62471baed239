* tia_feedback: Rf and Cf of the transimpedance stage, with the range switches

.subckt tia_feedback pd tia_out vdd vss vref rng0 rng1

* Rf, 25 units in series
XR1 pd r1 vss sky130_fd_pr__res_xhigh_po_1p41 l=6.74 $ 10.0 kOhm at tt, same unit as R1 of out_amp
XR2 r1 r2 vss sky130_fd_pr__res_xhigh_po_1p41 l=6.74 $ 10.0 kOhm unit
XR3 r2 r3 vss sky130_fd_pr__res_xhigh_po_1p41 l=6.74 $ 10.0 kOhm unit
XR4 r3 r4 vss sky130_fd_pr__res_xhigh_po_1p41 l=6.74 $ 10.0 kOhm unit
XR5 r4 r5 vss sky130_fd_pr__res_xhigh_po_1p41 l=6.74 $ 10.0 kOhm unit
XR6 r5 r6 vss sky130_fd_pr__res_xhigh_po_1p41 l=6.74 $ 10.0 kOhm unit
XR7 r6 r7 vss sky130_fd_pr__res_xhigh_po_1p41 l=6.74 $ 10.0 kOhm unit
XR8 r7 r8 vss sky130_fd_pr__res_xhigh_po_1p41 l=6.74 $ 10.0 kOhm unit
XR9 r8 r9 vss sky130_fd_pr__res_xhigh_po_1p41 l=6.74 $ 10.0 kOhm unit
XR10 r9 r10 vss sky130_fd_pr__res_xhigh_po_1p41 l=6.74 $ 10.0 kOhm unit
XR11 r10 r11 vss sky130_fd_pr__res_xhigh_po_1p41 l=6.74 $ 10.0 kOhm unit
XR12 r11 r12 vss sky130_fd_pr__res_xhigh_po_1p41 l=6.74 $ 10.0 kOhm unit
XR13 r12 r13 vss sky130_fd_pr__res_xhigh_po_1p41 l=6.74 $ 10.0 kOhm unit
XR14 r13 r14 vss sky130_fd_pr__res_xhigh_po_1p41 l=6.74 $ 10.0 kOhm unit
XR15 r14 r15 vss sky130_fd_pr__res_xhigh_po_1p41 l=6.74 $ 10.0 kOhm unit
XR16 r15 r16 vss sky130_fd_pr__res_xhigh_po_1p41 l=6.74 $ 10.0 kOhm unit
XR17 r16 r17 vss sky130_fd_pr__res_xhigh_po_1p41 l=6.74 $ 10.0 kOhm unit
XR18 r17 r18 vss sky130_fd_pr__res_xhigh_po_1p41 l=6.74 $ 10.0 kOhm unit
XR19 r18 r19 vss sky130_fd_pr__res_xhigh_po_1p41 l=6.74 $ 10.0 kOhm unit
XR20 r19 r20 vss sky130_fd_pr__res_xhigh_po_1p41 l=6.74 $ 10.0 kOhm unit
XR21 r20 r21 vss sky130_fd_pr__res_xhigh_po_1p41 l=6.74 $ 10.0 kOhm unit
XR22 r21 r22 vss sky130_fd_pr__res_xhigh_po_1p41 l=6.74 $ 10.0 kOhm unit
XR23 r22 r23 vss sky130_fd_pr__res_xhigh_po_1p41 l=6.74 $ 10.0 kOhm unit
XR24 r23 r24 vss sky130_fd_pr__res_xhigh_po_1p41 l=6.74 $ 10.0 kOhm unit
XR25 r24 tia_out vss sky130_fd_pr__res_xhigh_po_1p41 l=6.74 $ 10.0 kOhm unit

* Cf
XC1 pd tia_out sky130_fd_pr__cap_mim_m3_1 w=32.45 l=32.45 $ 2.125 pF, Rf Cf pole at 75 kHz
XC2 pd tia_out sky130_fd_pr__cap_mim_m3_1 w=32.45 l=32.45 $ 2.125 pF
XC3 pd tia_out sky130_fd_pr__cap_mim_m3_1 w=32.45 l=32.45 $ 2.125 pF
XC4 pd tia_out sky130_fd_pr__cap_mim_m3_1 w=32.45 l=32.45 $ 2.125 pF

* range switches
* Each one shorts the units between its tap and tia_out, so it sits at the
* output end of the string and never on pd. It carries the photocurrent of
* its own range, and its resistance adds to Rf and moves with the output
* level, which sets the THD of the range.
XSrange1 r5 rng0 tia_out vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 m=5 ad=3.48 as=3.48 pd=24.35 ps=24.35 $ 5 fingers, about 27 Ohm at ss_hot, so its level-dependent part stays under -70 dBc
XSrange2 r1 rng1 tia_out vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 m=10 ad=2.9 as=3.48 pd=20.29 ps=24.35 $ 10 fingers, about 14 Ohm at ss_hot, so its level-dependent part stays under -70 dBc

* extra Cf of the lower ranges
* Each group is switched at its tia_out end. While it is out, its free plate
* is held at vref, the level of pd, so switching it in puts no charge onto pd.
XCrange1 pd cf1 sky130_fd_pr__cap_mim_m3_1 w=32.45 l=32.45 $ 2.125 pF, Cf unit
XCrange2a pd cf2 sky130_fd_pr__cap_mim_m3_1 w=32.45 l=32.45 $ 2.125 pF, Cf unit
XCrange2b pd cf2 sky130_fd_pr__cap_mim_m3_1 w=32.45 l=32.45 $ 2.125 pF, Cf unit
XCrange2c pd cf2 sky130_fd_pr__cap_mim_m3_1 w=32.45 l=32.45 $ 2.125 pF, Cf unit
XCrange2d pd cf2 sky130_fd_pr__cap_mim_m3_1 w=32.45 l=32.45 $ 2.125 pF, Cf unit
XCrange2e pd cf2 sky130_fd_pr__cap_mim_m3_1 w=32.45 l=32.45 $ 2.125 pF, Cf unit
XScf1 cf1 rng0 tia_out vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.3 kOhm against 75 kOhm of 2.1 pF at 1 MHz
XScf2 cf2 rng1 tia_out vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 0.15 kOhm against 15 kOhm of 10.6 pF at 1 MHz
XHcf1 cf1 rng0_n vref vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the plate at DC only, limits the overlap current at a change
XHcf2 cf2 rng1_n vref vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the plate at DC only, limits the overlap current at a change

* range pin inverters for the plate holds
XIrng0_n rng0_n rng0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small load on the pin
XIrng0_p rng0_n rng0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small load on the pin
XIrng1_n rng1_n rng1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small load on the pin
XIrng1_p rng1_n rng1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small load on the pin

.ends tia_feedback
