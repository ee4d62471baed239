* humtia model: TIA block, loaded gain, input admittance and input noise in the closed loop
.include ../bench/fixtures.spice

* DC values serve the analysis, the ramps the settling transient before it
Vdd vdd 0 DC {vdd} PWL(0 0 10u {vdd})
Ven en_source 0 DC {vdd} PWL(0 0 10u {vdd})
Ren en_source en 1k
Xref vref reference
Xbias vdd 0 en vbp vbn sleep wake sleep_late wake_late bias
Xpd pd photodiode
Iph pd 0 DC {light} AC 1

* range pins through 1 kOhm, rising with the supply
.param range = 0
Vrange0 range0 0 DC {range >= 1 ? vdd : 0} PWL(0 0 10u {range >= 1 ? vdd : 0})
Rrange0 range0 rng0 1k
Vrange1 range1 0 DC {range >= 2 ? vdd : 0} PWL(0 0 10u {range >= 2 ? vdd : 0})
Rrange1 range1 rng1 1k

* the op-amp input current flows through Vsense
Vsense pd inn 0
Xtia vdd 0 vref inn tia_out vbp vbn sleep wake rng0 rng1 tia_opamp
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

* a spare feedback network of the same range, 50 mV across it, driven from its pd end
* Its idle Cf plates are held at a quiet 0.3 V of their own, so that their
* current counts in shunt as it would load pd, and never reaches vref.
Vrf_pd rf_pd 0 DC 0.3 AC 1
Vrf_out rf_out 0 0.35
Vrf_ref rf_ref 0 0.3
Xrf rf_pd rf_out vdd 0 rf_ref rng0 rng1 tia_feedback

.control
* KLU breaks .noise
.options sparse num_threads=1
set wr_singlescale
set wr_vecnames
op
wrdata operating.txt all
let rf = 0.05/(-i(vrf_out))
wrdata feedback_dc.txt rf

ac dec 20 10 100meg
let gain = v(tia_out)/(v(vref) - v(inn))
let admittance = i(vsense)/v(inn)
let through = i(vrf_out)
let shunt = -i(vrf_pd) - i(vrf_out)
let zt = v(tia_out)
wrdata tia.txt gain admittance through shunt zt

noise v(tia_out) Iph dec 20 1 1meg
setplot noise1
wrdata tia_noise.txt inoise_spectrum

.endc
.end
