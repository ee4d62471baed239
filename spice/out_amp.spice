* out_amp: gain-of-4 output amplifier, AC-boosted three stages, class-AB output

.subckt out_amp vdd vss inp inn fb out cm vref vbp vbn sleep_late wake_late

* gain network
XR1a fb r1_mid vss sky130_fd_pr__res_xhigh_po_1p41 l=6.74 $ Rf unit, so the gain tracks the TIA
XR1b r1_mid vref vss sky130_fd_pr__res_xhigh_po_1p41 l=6.74 $ Rf unit
XR2a out r2_1 vss sky130_fd_pr__res_high_po_1p41 l=42.15 $ 10 kOhm unit, R2 = 3 R1
XR2b r2_1 r2_2 vss sky130_fd_pr__res_high_po_1p41 l=42.15 $ 10 kOhm unit
XR2c r2_2 r2_3 vss sky130_fd_pr__res_high_po_1p41 l=42.15 $ 10 kOhm unit
XR2d r2_3 r2_4 vss sky130_fd_pr__res_high_po_1p41 l=42.15 $ 10 kOhm unit
XR2e r2_4 r2_5 vss sky130_fd_pr__res_high_po_1p41 l=42.15 $ 10 kOhm unit
XR2f r2_5 fb vss sky130_fd_pr__res_high_po_1p41 l=42.15 $ 10 kOhm unit

* stage 1 bias
XMtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 m=6 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 6 P units, 30 uA tail for pair noise
XMsb_p sink_bias vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ P unit, 5 uA
XSsd sink_bias wake_late sink_diode vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ opens the diode in power-down, 10 mV at 5 uA
XMsb_n sink_diode sink_bias sink_bias_deg vss sky130_fd_pr__nfet_01v8 w=20 l=4 m=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2 sink fingers at 5 uA, sets the 3.5 sink ratio
XRsb_a sink_bias_deg rsb_1 vss sky130_fd_pr__res_high_po_1p41 l=17.4 $ 4.3 kOhm unit, 30 kOhm for 0.15 V
XRsb_b rsb_1 rsb_2 vss sky130_fd_pr__res_high_po_1p41 l=17.4 $ 4.3 kOhm unit
XRsb_c rsb_2 rsb_3 vss sky130_fd_pr__res_high_po_1p41 l=17.4 $ 4.3 kOhm unit
XRsb_d rsb_3 rsb_4 vss sky130_fd_pr__res_high_po_1p41 l=17.4 $ 4.3 kOhm unit
XRsb_e rsb_4 rsb_5 vss sky130_fd_pr__res_high_po_1p41 l=17.4 $ 4.3 kOhm unit
XRsb_f rsb_5 rsb_6 vss sky130_fd_pr__res_high_po_1p41 l=17.4 $ 4.3 kOhm unit
XRsb_g rsb_6 vss vss sky130_fd_pr__res_high_po_1p41 l=17.4 $ 4.3 kOhm unit
XMcb_p casc_bias vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ P unit, 5 uA
XMcb_n casc_bias casc_bias casc_bias_deg vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ N unit, tracks the cascode Vgs
XRcb_a casc_bias_deg rcb_1 vss sky130_fd_pr__res_high_po_1p41 l=42.15 $ R2 unit, 60 kOhm for fold nodes near 0.33 V
XRcb_b rcb_1 rcb_2 vss sky130_fd_pr__res_high_po_1p41 l=42.15 $ R2 unit
XRcb_c rcb_2 rcb_3 vss sky130_fd_pr__res_high_po_1p41 l=42.15 $ R2 unit
XRcb_d rcb_3 rcb_4 vss sky130_fd_pr__res_high_po_1p41 l=42.15 $ R2 unit
XRcb_e rcb_4 rcb_5 vss sky130_fd_pr__res_high_po_1p41 l=42.15 $ R2 unit
XRcb_f rcb_5 vss vss sky130_fd_pr__res_high_po_1p41 l=42.15 $ R2 unit

* input pair, well on the common source
XM1pa fold_p inp tail tail sky130_fd_pr__pfet_01v8_lvt w=150 l=2 ad=43.5 as=43.5 pd=300.58 ps=300.58 $ 600 um2 a side for 1/f noise, gm 0.25 mS at 15 uA
XM1pb fold_p inp tail tail sky130_fd_pr__pfet_01v8_lvt w=150 l=2 ad=43.5 as=43.5 pd=300.58 ps=300.58 $ second half, common centroid
XM1na fold_n inn tail tail sky130_fd_pr__pfet_01v8_lvt w=150 l=2 ad=43.5 as=43.5 pd=300.58 ps=300.58 $ 600 um2 a side for 1/f noise, gm 0.25 mS at 15 uA
XM1nb fold_n inn tail tail sky130_fd_pr__pfet_01v8_lvt w=150 l=2 ad=43.5 as=43.5 pd=300.58 ps=300.58 $ second half, common centroid

* degenerated sinks, folded cascode and PMOS mirror
XMsink_p fold_p sink_bias sink_p_deg vss sky130_fd_pr__nfet_01v8 w=20 l=4 m=7 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 17.5 uA, 560 um2 for 1/f noise
XRsink_pa sink_p_deg rsp_1 vss sky130_fd_pr__res_high_po_1p41 l=17.4 $ 4.3 kOhm unit, 8.6 kOhm for 0.15 V
XRsink_pb rsp_1 vss vss sky130_fd_pr__res_high_po_1p41 l=17.4 $ 4.3 kOhm unit
XMsink_n fold_n sink_bias sink_n_deg vss sky130_fd_pr__nfet_01v8 w=20 l=4 m=7 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 17.5 uA, 560 um2 for 1/f noise
XRsink_na sink_n_deg rsn_1 vss sky130_fd_pr__res_high_po_1p41 l=17.4 $ 4.3 kOhm unit, 8.6 kOhm for 0.15 V
XRsink_nb rsn_1 vss vss sky130_fd_pr__res_high_po_1p41 l=17.4 $ 4.3 kOhm unit
XMcas_p n1 casc_bias fold_p vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ N unit shape, low Vdsat at 2.5 uA
XMcas_n mirror casc_bias fold_n vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ N unit shape, low Vdsat at 2.5 uA
XMld_d mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 2.5 uA, low gm and 96 um2 for 1/f noise
XMld_o n1 mirror vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 2.5 uA, low gm and 96 um2 for 1/f noise

* inverting stage
* The stage 2 load (2.5 uA) against M2, a quarter of the diode, pins the
* inverter at 10 uA, and with it the output PMOS, which is 8 inverter fingers
* at the same Vsg, at 80 uA. The stage 1 mirror only follows.
XMinv n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ one output PMOS finger, 10 uA
XMdio n2 n2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 4 N units, 10 uA, inverter gain near 0.8

* stage 2 and its load
XM2 n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ quarter of the diode, gm2 at 2.5 uA
XMl2a load_mid vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ two P units in series, 2.5 uA
XMl2b n3 vbp load_mid vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ second of the series pair

* AC boost path
XMa boost n2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gma, copy of the diode, 10 uA
XSra ra_top arm vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 0.5 kOhm in series with Ra, opens Ra while arm is set
XMra boost boost ra_top vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ Ra near 11 kOhm, A_h near 3
XCa boost n3 sky130_fd_pr__cap_mim_m3_1 w=25 l=50 m=2 $ 5 pF in two units, keeps the gm2 integrator below the inner crossover

* output stage
* Above about 0.73 V at out the load needs more than the pinned 80 uA, so stage
* 2 saturates low, the output NMOS turns off and the loop runs on the PMOS alone.
XMp out n1 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 m=8 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 8 inverter fingers, 80 uA, Vdsat under 0.12 V at 165 uA
XMn out n3 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gm near 0.9 mS at 50 uA
XCm n1 cm sky130_fd_pr__cap_mim_m3_1 w=32.5 l=130 m=4 $ 34 pF in four strips, GBW near 1.2 MHz with gm1 0.25 mS

* power-down
* The sink gates are parked at vdd, not at vss. At wake-up the sinks are
* then on before the tail current arrives and the diode pulls them down to
* 17.5 uA, so the fold nodes never charge up to vdd.
* The hold switch gate goes through XRhold because its channel charge,
* released in the 2 ns edge of sleep_late, otherwise drew about 90 uA from
* vref at ff_hot.
XSn1 n1 wake_late vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the output PMOS gate only, L 0.5 for leakage
XSmir mirror wake_late vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the mirror gates only
XSn2 n2 sleep_late vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the stage 2 and gma gates only
XScas casc_bias sleep_late vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the cascode gates only
XSsnk sink_bias wake_late vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gates only, slower than XScas so the cascodes close first
XRhold sleep_late hold_gate vss sky130_fd_pr__res_high_po_0p35 l=43 $ 40 kOhm, spreads the hold charge over about 20 ns
XShold out hold_gate vref vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 70 Ohm at ss_cold, 2 mV at 30 uA

* wake-up latch
* arm is set in power-down. At wake-up it lets the kick pull n1 down to the
* output PMOS threshold while n3 and boost are held at vss, and it is cleared
* for good once the inverter current shows at n2. The kick runs from n1 to
* out, so the charge it takes off Cm goes into out and the output stays put.
* n3 and boost are released together with Ca empty, which puts the output
* NMOS near its quiescent gate voltage at once.
XSarm arm wake_late vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sets arm in tens of ns against the keeper
XMkeep_high arm arm_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 1.4 uA, clears arm with the output PMOS near 20 uA
XMkeep_low arm arm_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, so XSarm wins at power-down
XMarm_p arm_n arm vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, drives two keeper gates
XMarm_n arm_n arm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, drives two keeper gates
XMclear arm n2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2 N units, 5 uA at the quiescent n2
XMkick n1 arm kick_mid vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 120 uA, n1 down in about 0.3 us
XSkick kick_mid wake_late out vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ opens the kick in power-down, wide so it does not limit it
XSn3 n3 arm vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the output NMOS gate against the 2.5 uA load
XSboo boost arm vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the Ra gate, no current with XSra open

.ends out_amp
