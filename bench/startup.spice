* humtia start-up: slow and fast supply ramps with en high, and a slow ramp with en low
.include fixtures.spice
.include ../spice/humtia.spice

* 1 ms ramp, enabled
Vdd_slow vdd_slow 0 PWL(0 0 1m {vdd})
Xref_slow vref_slow reference
Ren_slow vdd_slow en_slow 1k
Xpd_slow pd_slow photodiode
Iph_slow pd_slow 0 0.3u
Xslow vdd_slow 0 en_slow vref_slow pd_slow out_slow humtia
Xload_slow out_slow adc_load

* 1 us ramp, enabled
Vdd_fast vdd_fast 0 PWL(0 0 1u {vdd})
Xref_fast vref_fast reference
Ren_fast vdd_fast en_fast 1k
Xpd_fast pd_fast photodiode
Iph_fast pd_fast 0 0.3u
Xfast vdd_fast 0 en_fast vref_fast pd_fast out_fast humtia
Xload_fast out_fast adc_load

* 1 ms ramp with en low: the delay must still run and close the holds
Vdd_off vdd_off 0 PWL(0 0 1m {vdd})
Xref_off vref_off reference
Ren_off 0 en_off 1k
Xpd_off pd_off photodiode
Iph_off pd_off 0 0.3u
Xoff vdd_off 0 en_off vref_off pd_off out_off humtia
Xload_off out_off adc_load

.control
* a tighter tolerance keeps Newton off the false branch of the res_xhigh_po
* law during the supply ramp
.options num_threads=1 reltol=1e-4
save v(out_slow) v(vref_slow) v(out_off) v(vref_off) v(vdd_off) i(vdd_slow) i(vdd_fast) i(vdd_off)
* Start from rest with every supply at zero. The operating point at t = 0
* can otherwise land on a false point of the res_xhigh_po law.
tran 100n 1.4m 0 200n uic

* the power-on record, en low
set wr_singlescale
set wr_vecnames
wrdata power_on.txt v(vdd_off) v(out_off) v(vref_off)
let slow_above = v(out_slow) - v(vref_slow)
let off_above = v(out_off) - v(vref_off)

meas tran out_slow avg slow_above from=1.35m to=1.4m
let out_mv = 1000*out_slow
echo "out_mv = $&out_mv"

meas tran idd_slow avg i(vdd_slow) from=1.35m to=1.4m
meas tran idd_fast avg i(vdd_fast) from=1.35m to=1.4m
let idd_ratio = idd_slow/idd_fast
echo "idd_ratio = $&idd_ratio"

meas tran off_hold avg off_above from=1.35m to=1.4m
meas tran idd_off avg i(vdd_off) from=1.35m to=1.4m
let off_hold_mv = 1000*abs(off_hold)
let off_idd_na = -1e9*idd_off
echo "off_hold_mv = $&off_hold_mv"
echo "off_idd_na = $&off_idd_na"
.endc
.end
