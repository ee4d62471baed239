* humtia model: TIA block waking with the wake-up bench's light, range 0
.include ../bench/fixtures.spice

Vdd vdd 0 PWL(0 0 10u {vdd})
Ven en_source 0 PWL(0 0 100u 0 100.01u {vdd})
Ren en_source en 1k
Xref vref reference
Xbias vdd 0 en vbp vbn sleep wake sleep_late wake_late bias
Xpd pd photodiode
Iph pd 0 0.3u

* range 0: both range pins low through 1 kOhm
Vrange range_low 0 0
Rrange0 range_low rng0 1k
Rrange1 range_low rng1 1k

Xtia vdd 0 vref pd tia_out vbp vbn sleep wake rng0 rng1 tia_opamp
Xfeedback pd tia_out vdd 0 vref rng0 rng1 tia_feedback

* out_amp input as 1 pF, and the channel's wire loads
Cout_amp tia_out 0 1p
Cw_pd pd 0 0.3p
Cw_tia_out tia_out 0 0.2p
Cw_vref vref 0 0.3p
Cw_vbp vbp 0 0.2p
Cw_vbn vbn 0 0.2p
Cw_sleep sleep 0 0.1p
Cw_wake wake 0 0.1p
Cw_rng0 rng0 0 0.1p
Cw_rng1 rng1 0 0.15p

.control
.options num_threads=1 reltol=1e-4
set wr_singlescale
set wr_vecnames
save v(tia_out)
* inner nodes of Rf for the rail check after the run (Benches, section res_xhigh_po)
foreach node r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 r18 r19 r20 r21 r22 r23 r24
  save v(xfeedback.$node)
end
* tight tolerance and a start from rest (Benches, section res_xhigh_po)
* The largest step is a small part of the wake-up peak and of Rf Cf.
tran 200n 125u 0 200n uic
wrdata rails.txt all
wrdata tia_wake.txt v(tia_out)
.endc
.end
