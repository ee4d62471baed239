* tia_feedback: Rf and Cf of the transimpedance stage

.subckt tia_feedback pd tia_out vss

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

.ends tia_feedback
