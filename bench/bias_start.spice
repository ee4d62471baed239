* humtia bias_start: supply current of the bias block after a 1 ms and a 1 us supply ramp

* Each copy has its own supply, and its loads ramp with it, so that no
* drain sits above a well that is still at zero.

* 1 ms ramp
Vdd_slow vdd_slow 0 PWL(0 0 1m {vdd})
Vdrain_p_slow drain_p_slow 0 PWL(0 0 1m 0.6)
Vdrain_n_slow drain_n_slow 0 PWL(0 0 1m 1.2)
Ren_slow vdd_slow en_slow 1k
Xslow vdd_slow 0 en_slow vbp_slow vbn_slow sleep_slow wake_slow sleep_late_slow wake_late_slow bias

* 1 us ramp
Vdd_fast vdd_fast 0 PWL(0 0 1u {vdd})
Vdrain_p_fast drain_p_fast 0 PWL(0 0 1u 0.6)
Vdrain_n_fast drain_n_fast 0 PWL(0 0 1u 1.2)
Ren_fast vdd_fast en_fast 1k
Xfast vdd_fast 0 en_fast vbp_fast vbn_fast sleep_fast wake_fast sleep_late_fast wake_late_fast bias

* reference P unit
XMmeas_slow drain_p_slow vbp_slow vdd_slow vdd_slow sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMmeas_fast drain_p_fast vbp_fast vdd_fast vdd_fast sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* mirror gates of the amplifiers
XMload_p_slow drain_p_slow vbp_slow vdd_slow vdd_slow sky130_fd_pr__pfet_01v8 w=20 l=1 m=40 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMload_n_slow drain_n_slow vbn_slow 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 m=30 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMload_p_fast drain_p_fast vbp_fast vdd_fast vdd_fast sky130_fd_pr__pfet_01v8 w=20 l=1 m=40 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMload_n_fast drain_n_fast vbn_fast 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 m=30 ad=2.9 as=2.9 pd=20.58 ps=20.58

* switch gates of the amplifiers and holds
Csleep_slow sleep_slow 0 1p
Cwake_slow wake_slow 0 1p
Csleep_late_slow sleep_late_slow 0 2p
Cwake_late_slow wake_late_slow 0 2p
Csleep_fast sleep_fast 0 1p
Cwake_fast wake_fast 0 1p
Csleep_late_fast sleep_late_fast 0 2p
Cwake_late_fast wake_late_fast 0 2p

.save i(Vdd_slow) i(Vdd_fast)

.control
.options num_threads=1
tran 1u 1.1m 0 10u

meas tran supply_slow avg i(Vdd_slow) from=1.05m to=1.1m
meas tran supply_fast avg i(Vdd_fast) from=1.05m to=1.1m
let idd_slow_ua = -1e6 * supply_slow
let idd_fast_ua = -1e6 * supply_fast
let idd_ratio = supply_slow / supply_fast
echo "idd_slow_ua = $&idd_slow_ua"
echo "idd_fast_ua = $&idd_fast_ua"
echo "idd_ratio = $&idd_ratio"
.endc

.end
