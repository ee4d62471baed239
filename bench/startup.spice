* humtia start-up: slow and fast supply ramps with en high, and a slow ramp with en low
.include fixtures.spice
.include ../spice/humtia.spice

.param range = 0

* 1 ms ramp, enabled
Xslow vdd_slow en_slow vref_slow pd_slow out_slow tia_out_slow tia_out_slow fb_slow fb_slow out_slow
+ channel range={range} ramp=1m
Iph_slow pd_slow 0 {0.3*full_scale}

* 1 us ramp, enabled
Xfast vdd_fast en_fast vref_fast pd_fast out_fast tia_out_fast tia_out_fast fb_fast fb_fast out_fast
+ channel range={range} ramp=1u
Iph_fast pd_fast 0 {0.3*full_scale}

* 1 ms ramp with en low: the delay must still run and close the holds
* en would rise only at 1 s, long after the run.
Xoff vdd_off en_off vref_off pd_off out_off tia_out_off tia_out_off fb_off fb_off out_off
+ channel range={range} ramp=1m on=1
Iph_off pd_off 0 {0.3*full_scale}

.control
* tight tolerance and a start from rest (Benches, section res_xhigh_po)
.options num_threads=1 reltol=1e-4
set wr_singlescale
set wr_vecnames
save v(out_slow) v(vref_slow) v(out_off) v(vref_off) v(vdd_off)
save i(v.xslow.xpins.vsupply) i(v.xfast.xpins.vsupply) i(v.xoff.xpins.vsupply)
save v(xslow.xpins.xdut.xout.r1_mid) v(xfast.xpins.xdut.xout.r1_mid) v(xoff.xpins.xdut.xout.r1_mid)
* inner nodes of Rf for the rail check after the run (Benches, section res_xhigh_po)
foreach node r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 r18 r19 r20 r21 r22 r23 r24
  save v(xslow.xpins.xdut.xfeedback.$node) v(xfast.xpins.xdut.xfeedback.$node) v(xoff.xpins.xdut.xfeedback.$node)
end
* the figures are settled averages, so the largest step follows the slow ramp
tran 2u 1.4m 0 2u uic
wrdata rails.txt all

* the power-on record, en low
wrdata power_on.txt v(vdd_off) v(out_off) v(vref_off)
let slow_above = v(out_slow) - v(vref_slow)
let off_above = v(out_off) - v(vref_off)

meas tran out_slow avg slow_above from=1.35m to=1.4m
let out_mv = 1000*out_slow
echo "out_mv = $&out_mv"

meas tran idd_slow avg i(v.xslow.xpins.vsupply) from=1.35m to=1.4m
meas tran idd_fast avg i(v.xfast.xpins.vsupply) from=1.35m to=1.4m
let idd_ratio = idd_slow/idd_fast
echo "idd_ratio = $&idd_ratio"

meas tran off_hold avg off_above from=1.35m to=1.4m
meas tran idd_off avg i(v.xoff.xpins.vsupply) from=1.35m to=1.4m
let off_hold_mv = 1000*abs(off_hold)
let off_idd_na = -1e9*idd_off
echo "off_hold_mv = $&off_hold_mv"
echo "off_idd_na = $&off_idd_na"
.endc
.end
