* humtia bias: reference current into a kit mirror at 1.62 V and 1.98 V

* The two copies sit at the ends of the supply range rather than at {vdd},
* because the ratio of their currents is the figure. A start-up device left
* on shows up as extra current at 1.98 V.

* supplies, ramped in 10 us
Vdd_low vdd_low 0 PWL(0 0 10u 1.62)
Vdd_high vdd_high 0 PWL(0 0 10u 1.98)
Vdrain_p drain_p 0 0.6
Vdrain_n drain_n 0 1.2

* enable high through 1 kOhm
Ren_low vdd_low en_low 1k
Ren_high vdd_high en_high 1k

Xbias_low vdd_low 0 en_low vbp_low vbn_low sleep_low wake_low sleep_late_low wake_late_low bias
Xbias_high vdd_high 0 en_high vbp_high vbn_high sleep_high wake_high sleep_late_high wake_late_high bias

* reference current into a P unit
XMmeas_low meas_low vbp_low vdd_low vdd_low sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Vmeas_low meas_low 0 0.6
XMmeas_high meas_high vbp_high vdd_high vdd_high sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Vmeas_high meas_high 0 0.6

* mirror gates of the amplifiers
XMload_p_low drain_p vbp_low vdd_low vdd_low sky130_fd_pr__pfet_01v8 w=20 l=1 m=40 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMload_n_low drain_n vbn_low 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 m=30 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMload_p_high drain_p vbp_high vdd_high vdd_high sky130_fd_pr__pfet_01v8 w=20 l=1 m=40 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMload_n_high drain_n vbn_high 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 m=30 ad=2.9 as=2.9 pd=20.58 ps=20.58

* switch gates of the amplifiers and holds
Csleep_low sleep_low 0 1p
Cwake_low wake_low 0 1p
Csleep_late_low sleep_late_low 0 2p
Cwake_late_low wake_late_low 0 2p
Csleep_high sleep_high 0 1p
Cwake_high wake_high 0 1p
Csleep_late_high sleep_late_high 0 2p
Cwake_late_high wake_late_high 0 2p

.save i(Vmeas_low) i(Vmeas_high) v(vbp_low) v(vbp_high) v(vbn_low) v(vbn_high)

.control
.options num_threads=1
tran 10n 40u 0 100n

meas tran i_low avg i(Vmeas_low) from=30u to=40u
meas tran i_high avg i(Vmeas_high) from=30u to=40u
let iref_low_ua = i_low * 1e6
let iref_high_ua = i_high * 1e6
let line_ratio = i_high / i_low
echo "iref_low_ua = $&iref_low_ua"
echo "iref_high_ua = $&iref_high_ua"
echo "line_ratio = $&line_ratio"
.endc

.end
