* humtia THD: a 1 kHz sine of half of full scale on a DC level of half of full scale
.include fixtures.spice
.include ../spice/humtia.spice

.param range = 0

Xchannel vdd en vref pd out tia_out tia_out fb fb out channel range={range}
Iph pd 0 SIN({0.5*full_scale} {0.5*full_scale} 1k 0.1m)

.control
* tighter tolerance, so the simulator's own error stays below -80 dBc
.options num_threads=1 reltol=1e-5 abstol=1e-13 vntol=1e-7
set wr_singlescale
set wr_vecnames
save v(out) v(xchannel.xpins.xdut.xout.r1_mid)
* inner nodes of Rf for the rail check after the run (Benches, section res_xhigh_po)
foreach node r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 r18 r19 r20 r21 r22 r23 r24
  save v(xchannel.xpins.xdut.xfeedback.$node)
end
* start from rest (Benches, section res_xhigh_po)
* 500 points a period at most, the step control keeps the sine finer; the
* last two periods are analysed, 0.1 ms after the sine starts
tran 2u 2.2m 0 2u uic
wrdata rails.txt all
wrdata thd.txt v(out)
.endc
.end
