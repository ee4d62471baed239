* humtia model: out_amp block overdriven both ways, for its output swing
.include ../bench/fixtures.spice

Vdd vdd 0 PWL(0 0 10u {vdd})
Ven en_source 0 PWL(0 0 10u {vdd})
Ren en_source en 1k
Xref vref reference
Xbias vdd 0 en vbp vbn sleep wake sleep_late wake_late bias

* mid scale, then 0.6 V above it and 0.4 V below it, as from the TIA output
Vin source 0 PWL(0 0.425 60u 0.425 61u 1.025 90u 1.025 91u 0.025 120u 0.025)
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
save v(out)
* Start from rest with every supply at zero. The operating point at t = 0
* can otherwise land on a false point of the res_xhigh_po law.
tran 100n 120u 0 100n uic
meas tran high avg v(out) from=80u to=90u
meas tran low avg v(out) from=110u to=120u
echo "out_high = $&high"
echo "out_low = $&low"
.endc
.end
