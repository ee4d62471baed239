* humtia step: photocurrent steps of full scale and of a twice full-scale overload, each way
.include fixtures.spice
.include ../spice/humtia.spice

.param range = 0

Xchannel vdd en vref pd out tia_out tia_out fb fb out channel range={range}

* photocurrent through a sense source, so the record holds the edges
Iph light 0 PWL(0 0 150u 0 150.01u {full_scale} 250u {full_scale} 250.01u 0
+ 350u 0 350.01u {2*full_scale} 450u {2*full_scale} 450.01u 0)
Vlight pd light 0

.control
* tight tolerance and a start from rest (Benches, section res_xhigh_po)
.options num_threads=1 reltol=1e-4
set wr_singlescale
set wr_vecnames
save v(out) i(vlight) v(xchannel.xpins.xdut.xout.r1_mid)
* inner nodes of Rf for the rail check after the run (Benches, section res_xhigh_po)
foreach node r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 r18 r19 r20 r21 r22 r23 r24
  save v(xchannel.xpins.xdut.xfeedback.$node)
end
* largest step a small part of the settling time; the light edges are breakpoints
tran 200n 550u 0 200n uic
wrdata rails.txt all
let light = i(vlight)
wrdata step.txt v(out) light
.endc
.end
