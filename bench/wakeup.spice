* humtia wake-up from power-down at 0.3 of full scale
.include fixtures.spice
.include ../spice/humtia.spice

.param range = 0

Xchannel vdd en vref pd out tia_out tia_out fb fb out channel range={range} on=100u
Iph pd 0 {0.3*full_scale}

.control
* tight tolerance and a start from rest (Benches, section res_xhigh_po)
.options num_threads=1 reltol=1e-4
set wr_singlescale
set wr_vecnames
save v(out) v(en) v(xchannel.xpins.xdut.xout.r1_mid)
* inner nodes of Rf for the rail check after the run (Benches, section res_xhigh_po)
foreach node r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 r18 r19 r20 r21 r22 r23 r24
  save v(xchannel.xpins.xdut.xfeedback.$node)
end
* largest step a small part of the settling time; the en edge is a breakpoint
tran 200n 300u 0 200n uic
wrdata rails.txt all
wrdata wakeup.txt v(out) v(en)
.endc
.end
