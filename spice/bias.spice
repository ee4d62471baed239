* humtia bias: constant-gm reference and power-down sequence

.subckt bias vdd vss en vbp vbn sleep wake sleep_late wake_late

* constant-gm cell
XMn_diode vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ N unit, sets vbn
XMn_ratio cascode_n vbn degen vss sky130_fd_pr__nfet_01v8 w=10 l=1 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ N = 4 units
XRs_a degen rs_1 vss sky130_fd_pr__res_high_po_1p41 l=12.795 $ Iu = 5 uA at tt from 9.67 kOhm in three drawn units
XRs_b rs_1 rs_2 vss sky130_fd_pr__res_high_po_1p41 l=12.795 $ each unit adds its own ends, so three of 12.795 um equal one of 40.8 um
XRs_c rs_2 vss vss sky130_fd_pr__res_high_po_1p41 l=12.795 $ third unit, with a dummy drawn at each end of the row
XMn_cascode vbp vbn cascode_n vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 m=4 ad=2.9 as=4.35 pd=20.29 ps=30.44 $ low Vgs, keeps 0.1 V on the 4x device, four fingers on one diffusion
XMp_diode vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ P unit, sets vbp
XMp_mirror cascode_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches the P unit
XMp_cascode vbn vbp cascode_p vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ low Vsg, mirror Vsd near 0.55 V

* Both drains of the cell would otherwise follow vdd, and the loop gain of
* about 2/3 triples their channel-length modulation. The lvt cascodes take
* their gates from vbp and vbn, so no further bias is needed.

* start-up
XMs_kick vbp kick vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pulls 6 pF of vbp down in about 1 us
XMs_sense kick vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ N unit, sinks 5 uA against the pull-up
XMs_pull1 kick off pull vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, under 0.5 uA at 1.98 V
XMs_pull2 pull off vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ second half of a 40 um long pull-up
XMs_clear kick off vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds the kick gate low in power-down

* power-down switches
XMd_vbp vbp on vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lifts 6 pF of vbp in tens of ns
XMd_vbn vbn off vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drops 3 pF of vbn in tens of ns

* enable buffers
XMe_inv_n en_n en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small load on en
XMe_inv_p en_n en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small load on en
XMe_buf_n en_buf en_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the sleep buffer and delay
XMe_buf_p en_buf en_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the sleep buffer and delay
XMe_sleep_n sleep en_buf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 pF in about 10 ns
XMe_sleep_p sleep en_buf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 pF in about 10 ns
XMe_wake_n wake en_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 pF in about 10 ns
XMe_wake_p wake en_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 pF in about 10 ns

* delay ramp
XMr_source charge vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about Iu/30 into the ramp
XMr_switch ramp en_buf charge vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries 0.16 uA only
XMr_reset ramp en_buf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ empties 2.6 pF in about 30 ns
XCr ramp vss sky130_fd_pr__cap_mim_m3_1 w=36 l=36 $ 2.6 pF, 20 us at 0.16 uA to a 1.23 V trip

* keeper
XMk_enable keep en_buf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ open while en is high, so reset never fights it
XMk_hold ramp on keep vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ outruns any leakage on the ramp

* Once off is asserted the bias and the ramp current stop. The keeper then
* pins the ramp at vdd until en rises, because a ramp left floating at the
* trip point would let leakage restart the bias and reopen the out hold.

* threshold
XMt_p1 trip_p ramp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, limits crowbar on the slow ramp
XMt_p2 trip ramp trip_p vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, limits crowbar on the slow ramp
XMt_pf trip_p trip vss vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sets the falling threshold
XMt_n1 trip_n ramp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long, limits crowbar on the slow ramp
XMt_n2 trip ramp trip_n vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long, limits crowbar on the slow ramp
XMt_nf trip_n trip vdd vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sets the rising threshold

* late control
XMl_off_n off trip vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light internal load
XMl_off_p off trip vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ light internal load
XMl_on_n on off vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the switches and output buffer
XMl_on_p on off vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the switches and output buffer
XMl_sleep_n sleep_late on vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2 pF in about 10 ns
XMl_sleep_p sleep_late on vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 2 pF in about 10 ns
XMl_wake_n wake_late off vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2 pF in about 10 ns
XMl_wake_p wake_late off vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 2 pF in about 10 ns

.ends bias
