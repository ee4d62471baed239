* humtia input-referred noise
.include fixtures.spice
.include ../spice/humtia.spice

.param range = 0

* light is a share of full scale, set by the bench script
Xchannel vdd en vref pd out tia_out tia_out fb fb out channel range={range}
Iph pd 0 DC {light*full_scale} AC 1

* spare units for the added thermal noise (Benches, section res_xhigh_po),
* biased near 0.3 V with 2 mV a unit as in the dark channel

* Rf: the 25 units of tia_feedback from the pd end; a range uses the units
* up to its tap (25, 5 or 1), and its switch adds its own noise in the run
Vrf_pd rf0 0 0.3
Vrf_out rf25 0 0.35
XRf1 rf0 rf1 0 sky130_fd_pr__res_xhigh_po_1p41 l=6.74
XRf2 rf1 rf2 0 sky130_fd_pr__res_xhigh_po_1p41 l=6.74
XRf3 rf2 rf3 0 sky130_fd_pr__res_xhigh_po_1p41 l=6.74
XRf4 rf3 rf4 0 sky130_fd_pr__res_xhigh_po_1p41 l=6.74
XRf5 rf4 rf5 0 sky130_fd_pr__res_xhigh_po_1p41 l=6.74
XRf6 rf5 rf6 0 sky130_fd_pr__res_xhigh_po_1p41 l=6.74
XRf7 rf6 rf7 0 sky130_fd_pr__res_xhigh_po_1p41 l=6.74
XRf8 rf7 rf8 0 sky130_fd_pr__res_xhigh_po_1p41 l=6.74
XRf9 rf8 rf9 0 sky130_fd_pr__res_xhigh_po_1p41 l=6.74
XRf10 rf9 rf10 0 sky130_fd_pr__res_xhigh_po_1p41 l=6.74
XRf11 rf10 rf11 0 sky130_fd_pr__res_xhigh_po_1p41 l=6.74
XRf12 rf11 rf12 0 sky130_fd_pr__res_xhigh_po_1p41 l=6.74
XRf13 rf12 rf13 0 sky130_fd_pr__res_xhigh_po_1p41 l=6.74
XRf14 rf13 rf14 0 sky130_fd_pr__res_xhigh_po_1p41 l=6.74
XRf15 rf14 rf15 0 sky130_fd_pr__res_xhigh_po_1p41 l=6.74
XRf16 rf15 rf16 0 sky130_fd_pr__res_xhigh_po_1p41 l=6.74
XRf17 rf16 rf17 0 sky130_fd_pr__res_xhigh_po_1p41 l=6.74
XRf18 rf17 rf18 0 sky130_fd_pr__res_xhigh_po_1p41 l=6.74
XRf19 rf18 rf19 0 sky130_fd_pr__res_xhigh_po_1p41 l=6.74
XRf20 rf19 rf20 0 sky130_fd_pr__res_xhigh_po_1p41 l=6.74
XRf21 rf20 rf21 0 sky130_fd_pr__res_xhigh_po_1p41 l=6.74
XRf22 rf21 rf22 0 sky130_fd_pr__res_xhigh_po_1p41 l=6.74
XRf23 rf22 rf23 0 sky130_fd_pr__res_xhigh_po_1p41 l=6.74
XRf24 rf23 rf24 0 sky130_fd_pr__res_xhigh_po_1p41 l=6.74
XRf25 rf24 rf25 0 sky130_fd_pr__res_xhigh_po_1p41 l=6.74

* The range goes to the control block as a voltage. A B source would be
* shorter, but ngspice pastes {range == 0} into its expression without
* parentheses, so v(rf25)*{range == 0} reads as (v(rf25)*range) == 0.
Vrange range_number 0 {range}

* R1 of out_amp, two Rf units from fb to vref
Vr1_fb r1_fb 0 0.304
Vr1_vref r1_vref 0 0.3
XR1a r1_fb r1_mid 0 sky130_fd_pr__res_xhigh_po_1p41 l=6.74
XR1b r1_mid r1_vref 0 sky130_fd_pr__res_xhigh_po_1p41 l=6.74

* R2 of out_amp, six res_high_po units from out to fb
Vr2_out r2_out 0 0.316
Vr2_fb r2_fb 0 0.304
XR2a r2_out r2_1 0 sky130_fd_pr__res_high_po_1p41 l=42.15
XR2b r2_1 r2_2 0 sky130_fd_pr__res_high_po_1p41 l=42.15
XR2c r2_2 r2_3 0 sky130_fd_pr__res_high_po_1p41 l=42.15
XR2d r2_3 r2_4 0 sky130_fd_pr__res_high_po_1p41 l=42.15
XR2e r2_4 r2_5 0 sky130_fd_pr__res_high_po_1p41 l=42.15
XR2f r2_5 r2_fb 0 sky130_fd_pr__res_high_po_1p41 l=42.15

.control
* KLU breaks .noise
.options sparse num_threads=1
set wr_singlescale
set wr_vecnames
op
wrdata operating.txt all

let number = v(range_number)
let tap = v(rf25)*(number eq 0) + v(rf5)*(number eq 1) + v(rf1)*(number eq 2)
let rf = (tap - v(rf0))/(-i(vrf_out))
let r1 = 0.004/(-i(vr1_fb))
let r2 = 0.012/(-i(vr2_out))
wrdata resistors.txt rf r1 r2

noise v(out) Iph dec 20 1 1meg
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
.end
