* humtia supply current: active and dark, then a long power-down
.include fixtures.spice
.include ../spice/humtia.spice

.param range = 0

Xchannel vdd en vref pd out tia_out tia_out fb fb out channel range={range} off=150u
Iph pd 0 0

.control
* tight tolerance, Gear and a start from rest (Benches, section res_xhigh_po)
* With ngspice's trtol of 7 the power-down at ss_cold in range 1 ended on
* the false branch (r4 at 100.8 V, 0.297 instead of 0.183 nA), which the
* rail check caught; trtol 1 keeps every corner and range on the true one.
.options num_threads=1 reltol=1e-4 method=gear trtol=1
set wr_singlescale
set wr_vecnames
save i(v.xchannel.xpins.vsupply) v(vdd) v(xchannel.xpins.xdut.sleep_late) v(xchannel.xpins.xdut.xout.r1_mid)
* inner nodes of Rf for the rail check after the run (Benches, section res_xhigh_po)
foreach node r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 r18 r19 r20 r21 r22 r23 r24
  save v(xchannel.xpins.xdut.xfeedback.$node)
end
* the currents are averages, so the largest step follows the supply ramp
tran 5u 2.2m 0 5u uic
wrdata rails.txt all

meas tran idd_active avg i(v.xchannel.xpins.vsupply) from=120u to=150u
let active_ua = -1e6*idd_active
echo "active_ua = $&active_ua"

meas tran idd_down avg i(v.xchannel.xpins.vsupply) from=2.1m to=2.2m
let powerdown_na = -1e9*idd_down
echo "powerdown_na = $&powerdown_na"

* power-down must last: sleep_late may never sag once it has risen
let late_gap_wave = v(vdd) - v(xchannel.xpins.xdut.sleep_late)
meas tran late_gap max late_gap_wave from=250u to=2.2m
let relapse_mv = 1000*late_gap
echo "relapse_mv = $&relapse_mv"
.endc
.end
