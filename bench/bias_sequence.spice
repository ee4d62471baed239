* humtia bias_sequence: start-up, power-down sequence and wake-up of the bias block

* supplies
Vdd_a vdd_a 0 PWL(0 0 1m {vdd})
Vdd_b vdd_b 0 PWL(0 0 1m {vdd})
Vload_a load_vdd_a 0 PWL(0 0 1m {vdd})
Vload_b load_vdd_b 0 PWL(0 0 1m {vdd})
Vdrain_p drain_p 0 0.6
Vdrain_n drain_n 0 1.2

* enable through 1 kOhm with 10 ns edges
Ven_a en_source_a 0 PWL(0 0 1m {vdd} 1.2m {vdd} 1.20001m 0 3.7m 0 3.70001m {vdd})
Ren_a en_source_a en_a 1k

* en held low from power-up
Ven_b en_source_b 0 0
Ren_b en_source_b en_b 1k

Xbias_a vdd_a 0 en_a vbp_a vbn_a sleep_a wake_a sleep_late_a wake_late_a bias
Xbias_b vdd_b 0 en_b vbp_b vbn_b sleep_b wake_b sleep_late_b wake_late_b bias

* reference current into a P unit
XMmeas_a meas_a vbp_a load_vdd_a load_vdd_a sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Vmeas_a meas_a 0 0.6
XMmeas_b meas_b vbp_b load_vdd_b load_vdd_b sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Vmeas_b meas_b 0 0.6

* the same through an N unit
XMmeas_n_a meas_n_a vbn_a 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Vmeas_n_a drain_n meas_n_a 0

* mirror gates of the amplifiers
XMload_p_a drain_p vbp_a load_vdd_a load_vdd_a sky130_fd_pr__pfet_01v8 w=20 l=1 m=40 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMload_n_a drain_n vbn_a 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 m=30 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMload_p_b drain_p vbp_b load_vdd_b load_vdd_b sky130_fd_pr__pfet_01v8 w=20 l=1 m=40 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMload_n_b drain_n vbn_b 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 m=30 ad=2.9 as=2.9 pd=20.58 ps=20.58

* switch gates of the amplifiers and holds
Csleep_a sleep_a 0 1p
Cwake_a wake_a 0 1p
Csleep_late_a sleep_late_a 0 2p
Cwake_late_a wake_late_a 0 2p
Csleep_b sleep_b 0 1p
Cwake_b wake_b 0 1p
Csleep_late_b sleep_late_b 0 2p
Cwake_late_b wake_late_b 0 2p

.save v(en_a) v(sleep_a) v(wake_a) v(sleep_late_a) v(wake_late_a) v(vbp_a) v(vbn_a)
.save v(en_b) v(sleep_late_b) v(wake_late_b) v(vbp_b) v(vbn_b) v(vdd_a)
.save i(Vdd_a) i(Vdd_b) i(Vmeas_a) i(Vmeas_b) i(Vmeas_n_a)

.control
.options num_threads=1
* Keep the step at 250 ns or less, because a longer step can jump the
* sleep_late edge and move the delay by up to a step.
tran 10n 3.8m 0 250n

let half = v(vdd_a)[length(v(vdd_a)) - 1] / 2

* start-up with en high
meas tran iref_start avg i(Vmeas_a) from=1.1m to=1.2m
meas tran idd_active avg i(Vdd_a) from=1.1m to=1.2m
meas tran iref_n_start avg i(Vmeas_n_a) from=1.1m to=1.2m
meas tran start_late_max max v(sleep_late_a) from=0 to=1.2m
let iref_ua = iref_start * 1e6
let iref_n_ua = iref_n_start * 1e6
let active_ua = -idd_active * 1e6
let start_sleep_late_max_v = start_late_max
echo "iref_ua = $&iref_ua"
echo "iref_n_ua = $&iref_n_ua"
echo "active_ua = $&active_ua"
echo "start_sleep_late_max_v = $&start_sleep_late_max_v"

* power-down
meas tran t_sleep trig v(en_a) val=$&half fall=1 td=1.1m targ v(sleep_a) val=$&half rise=1 td=1.1m
meas tran t_late trig v(en_a) val=$&half fall=1 td=1.1m targ v(sleep_late_a) val=$&half rise=1 td=1.1m
let sleep_delay_ns = t_sleep * 1e9
let delay_us = t_late * 1e6
echo "sleep_delay_ns = $&sleep_delay_ns"
echo "delay_us = $&delay_us"
let hold_from = 1.2e-3 + t_late + 2e-6
meas tran late_min min v(sleep_late_a) from=$&hold_from to=3.7m
let sleep_late_min_v = late_min
echo "sleep_late_min_v = $&sleep_late_min_v"
meas tran idd_down avg i(Vdd_a) from=3.4m to=3.7m
let powerdown_na = -idd_down * 1e9
echo "powerdown_na = $&powerdown_na"

* wake-up
meas tran t_wake trig v(en_a) val=$&half rise=1 td=3.6m targ v(sleep_late_a) val=$&half fall=1 td=3.6m
let wake_ns = t_wake * 1e9
echo "wake_ns = $&wake_ns"
meas tran iref_back avg i(Vmeas_a) from=3.75m to=3.8m
let iref_wake_ua = iref_back * 1e6
echo "iref_wake_ua = $&iref_wake_ua"

* supply ramp with en low
meas tran t_ramp when v(sleep_late_b)=$&half rise=1
let ramp_late_us = t_ramp * 1e6
echo "ramp_late_us = $&ramp_late_us"
meas tran late_end find v(sleep_late_b) at=3.8m
meas tran late_min_b min v(sleep_late_b) from=1m to=3.8m
meas tran idd_ramp avg i(Vdd_b) from=3.5m to=3.8m
let ramp_sleep_late_v = late_end
let ramp_sleep_late_min_v = late_min_b
let ramp_idd_na = -idd_ramp * 1e9
echo "ramp_sleep_late_v = $&ramp_sleep_late_v"
echo "ramp_sleep_late_min_v = $&ramp_sleep_late_min_v"
echo "ramp_idd_na = $&ramp_idd_na"
.endc

.end
