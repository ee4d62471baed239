* humtia function: full scale, then power-down again at full scale
* The channel wakes at 100 us with no photocurrent, which draws a slightly
* larger vref peak than waking at full scale (see the design failures), then
* takes a full-scale step at 150 us and powers down at full scale at 300 us, the
* worse case for the power-down edge and for the pd hold.
.include fixtures.spice
.include ../spice/humtia.spice

.param range = 0
.param code = -1

* code 2 (rng1 high, rng0 low) is the invalid code 10, which make ranges
* runs with range 2's full scale
Xchannel vdd en vref pd out tia_out tia_out fb fb out channel range={range} code={code} on=100u off=300u
Iph pd 0 PWL(0 0 150u 0 150.01u {full_scale})

.control
* tight tolerance and a start from rest (Benches, section res_xhigh_po)
* The vref spike as the out hold closes comes 15 to 28 us after en falls,
* from the bias cell's own delay, where no source edge cuts the step. At
* ngspice's trtol of 7 the step grew across it and read it 2% off a 10 ns
* run, and at 3 it read 7.7% low at ss_hot in range 2 once the wire loads
* came from the macro, so trtol is 1 (records document, section Time step
* of the vref peak).
.options num_threads=1 reltol=1e-4 trtol=1
set wr_singlescale
set wr_vecnames
save v(out) v(vref) v(pd) i(v.xchannel.xpins.vreference) v(xchannel.xpins.xdut.xout.r1_mid)
* inner nodes of Rf for the rail check after the run (Benches, section res_xhigh_po)
foreach node r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 r18 r19 r20 r21 r22 r23 r24
  save v(xchannel.xpins.xdut.xfeedback.$node)
end
* largest step 200 ns in the quiet stretches; the source edges are breakpoints
tran 200n 420u 0 200n uic
wrdata rails.txt all
let out_above = v(out) - v(vref)
let pd_above = v(pd) - v(vref)

* full scale, settled
meas tran fullscale_v avg out_above from=260u to=290u

* power-down holds: the first after start, the second at full scale
meas tran out_first avg out_above from=85u to=95u
meas tran pd_first avg pd_above from=85u to=95u
meas tran out_second avg out_above from=400u to=420u
meas tran pd_second avg pd_above from=400u to=420u
let hold_out = (abs(out_first) + abs(out_second) + abs(abs(out_first) - abs(out_second)))/2
let hold_pd = (abs(pd_first) + abs(pd_second) + abs(abs(pd_first) - abs(pd_second)))/2
let hold = 1000*(hold_out + hold_pd + abs(hold_out - hold_pd))/2
echo "hold_mv = $&hold"

* peak current of the reference at the mode changes
meas tran vref_most max i(v.xchannel.xpins.vreference) from=90u to=420u
meas tran vref_least min i(v.xchannel.xpins.vreference) from=90u to=420u
let peak = 1e6*(abs(vref_most) + abs(vref_least) + abs(abs(vref_most) - abs(vref_least)))/2
echo "vref_peak_ua = $&peak"
.endc
.end
