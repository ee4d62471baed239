* humtia model: out_amp block waking, then overdriven both ways
.include ../bench/fixtures.spice

Vdd vdd 0 PWL(0 0 10u {vdd})
Ven en_source 0 PWL(0 0 100u 0 100.01u {vdd})
Ren en_source en 1k
Xref vref reference
Xbias vdd 0 en vbp vbn sleep wake sleep_late wake_late bias

* The input sits where the TIA puts it at the wake-up bench's 0.3 uA while
* en rises at 100 us, then steps 0.6 V up at 130 us and 0.95 V down at
* 160 us. model/characterise.py reads the record at these times.
Vin source 0 PWL(0 0.375 130u 0.375 130.1u 0.975 160u 0.975 160.1u 0.025 190u 0.025)
Rin source inp 100

Xdut vdd 0 inp fb fb out out vref vbp vbn sleep_late wake_late out_amp
Xload out adc_load
Cw_inp inp 0 0.2p
Cw_out out 0 0.3p
Cw_vref vref 0 0.3p
Cw_vbp vbp 0 0.2p
Cw_vbn vbn 0 0.2p
Cw_sleep sleep 0 0.1p
Cw_wake wake 0 0.1p
Cw_sleep_late sleep_late 0 0.15p
Cw_wake_late wake_late 0 0.15p

.control
.options num_threads=1 reltol=1e-4
set wr_singlescale
set wr_vecnames
* R1's middle for the rail check after the run (Benches, section res_xhigh_po)
save v(out) i(vin) v(xdut.r1_mid)
* tight tolerance and a start from rest (Benches, section res_xhigh_po)
* The largest step is a small part of the wake-up and of the slewing edges.
tran 200n 190u 0 200n uic
wrdata rails.txt all
wrdata out_amp_swing.txt v(out) i(vin)
.endc
.end
