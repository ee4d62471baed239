* humtia range change: the code steps between 01 and 00 at 0.8 uA, then between 01 and 11 at 4 uA
* The channel powers up in range 1 (code 01), so the four measured changes
* need no repeat: 01 to 00 at 150 us and back at 250 us, the light rises to
* 4 uA at 350 us, then 01 to 11 at 450 us and back at 550 us. Each light
* level fits both ranges of its pair.
.include fixtures.spice
.include ../spice/humtia.spice

Xchannel vdd en rng0 rng1 vref pd out tia_out tia_out fb fb out channel_pins

* range code through 1 kOhm with 10 ns edges, rng0 rising with the supply
Vcode0 code0 0 PWL(0 0 10u {vdd} 150u {vdd} 150.01u 0 250u 0 250.01u {vdd})
Rcode0 code0 rng0 1k
Vcode1 code1 0 PWL(0 0 450u 0 450.01u {vdd} 550u {vdd} 550.01u 0)
Rcode1 code1 rng1 1k

* photocurrent through a sense source, so the record holds its edge
Iph light 0 PWL(0 0.8u 350u 0.8u 350.01u 4u)
Vlight pd light 0

.control
* tight tolerance and a start from rest (Benches, section res_xhigh_po)
.options num_threads=1 reltol=1e-4
set wr_singlescale
set wr_vecnames
save v(out) v(vdd) v(rng0) v(rng1) i(vlight) i(v.xchannel.vreference) v(xchannel.xdut.xout.r1_mid)
* inner nodes of Rf for the rail check after the run (Benches, section res_xhigh_po)
foreach node r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 r18 r19 r20 r21 r22 r23 r24
  save v(xchannel.xdut.xfeedback.$node)
end
* largest step a small part of the settling time; the code edges are breakpoints
tran 200n 650u 0 200n uic
wrdata rails.txt all
let light = i(vlight)
let reference = i(v.xchannel.vreference)
wrdata range_change.txt v(out) v(vdd) v(rng0) v(rng1) light reference
.endc
.end
