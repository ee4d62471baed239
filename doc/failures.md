# Design failures

Each failure met while building humtia, with its cause and the fix, in the
order they were met. Figures name the bench and corner that gave them.
Attempts at a missed limit are recorded under the limit's name.

## Bias

**Line ratio 1.058 with a plain constant-gm cell** (`bias`, tt). The drains
of the mirror PMOS and of the 4x NMOS follow vdd, and the cell's own
positive loop gain of about 2/3 triples their channel-length modulation.
Fix: lvt cascodes on both branches, with their gates on vbp and vbn. The
ratio is now 1.013.

**Start-up device partly on at 1.98 V.** The pull-up of the start-up gate
(W 0.42, L 20) outran a 2 um wide sense device, so the gate sat at 0.5 to
0.7 V and the kick device added about 0.7 uA through the vbp diode at
ss_cold and 1.98 V. Fix: the sense device is an N unit and the pull-up is
two L 20 devices in series. A single L 40 device has no model bin in the
kit.

**Operating point at zero current.** `.op` of the bias block alone settled
in the cell's zero-current state in early decks, even with a 1 nA kick. The
block benches take every figure from transients.

**Delay of 30.7 us on the first try** (`bias_sequence`, tt). The trip point
of the threshold stage is 1.23 V and the ramp current about Iu/30, not the
Iu/25 first estimated. Fix: the MIM capacitor went from 45 x 45 to
36 x 36 um, giving 19.9 us.

**sleep_late edge lost in one time step.** With a 1 us maximum step the
delay read about 0.2 us short. The sequence bench limits the step to
250 ns.

**Output buffers switching 1 pF in 1 ns** drew milliamp peaks from the
supply. The buffers were made smaller and now give 5 to 20 ns edges.

## TIA

**Input noise 107.6 pA** (`tia_block`, tt, with the silent Rf noise added).
About 98% of the op-amp's input noise was 1/f noise of the NMOS mirror
load. Fix: 4.9 kOhm `res_high_po` degeneration under each mirror device,
giving 56.2 pA for the TIA alone. The cost is about 1 mV of systematic
offset.

**False operating point at 1 uA** (`tia_block`). Newton landed on a point
with pd near 540 V, where the `res_xhigh_po` law gives a negative
resistance. The block bench sets start values; the channel benches take
their operating points from a transient (`optran`).

**Rf noise check read 160 fA/rtHz.** The check current pulled the node to
-0.25 V and forward-biased the hold switch's drain junction. The current is
now injected into the node.

**Mismatch overstated.** Copies made with `m` share one draw sized for one
unit, which gave about 2.5 mV of offset spread. Large devices now carry
`mult` equal to `m`, so the kit scales the draw with the whole area.

## Output amplifier

**Noise 55 pA from out_amp alone** (`out_block`, tt, first cut). 1/f noise
of plain NMOS sinks and a small PMOS mirror. Fix: `res_high_po`
degeneration of 0.15 V on the sinks, larger sink and mirror area, and a
30 uA tail. out_amp now simulates 15.9 pA, about 19 pA with the silent R1
noise added, against a 17 pA share of the budget.

**Output NMOS cut off at full scale.** Stage 2 has enough gain to pin the
output PMOS at about 80 uA, so above about 0.73 V at out the NMOS turns off
and the loop runs on the PMOS alone, which left 60 degrees with Cm of
17 pF. Fix: Cm of 34 pF (GBW about 1.2 MHz). The margin at full scale is
now 65 degrees (`out_loop`, tt).

**Output PMOS Vdsat 0.125 to 0.129 V at ss_hot** with W 240 um. Fix: W 320
um, giving 0.115 V at 165 uA.

**Miller loop read 430 degrees** with the outer loop closed. Without Cm the
closed outer loop is unstable, so the loop gain at the Cm break carries
right-half-plane poles and its Bode margins mean nothing. The Miller loop
is measured with the outer loop opened for AC by a 1 GH inductor and a 1 F
capacitor.

**False operating points with fb near 360 V.** R1 is `res_xhigh_po`, whose
resistance turns negative above about 47 V a unit, and Newton, gmin and
source stepping all reached such points now and then. The channel benches
take operating points from a 200 us transient. The Miller loop, whose
inductor would stop that transient from closing the outer loop, starts
Newton from every node voltage of the transient point and checks that it
stays there.

## Channel

**Supply current of 7.6 mA after every supply ramp** (`startup`, tt, first
run). The operating point at t = 0, with every supply at zero, was a false
point of the `res_xhigh_po` law (vref sourced 4.7 mA), and the transient
carried it on. Every transient bench now starts from rest (`uic`).

**Outer loop gain of -200 at DC** (`out_loop`, tt). The loop gain at the
fb/inn break is 46 dB with 180 degrees of phase at low frequency, and a
right-half-plane pole near 1 kHz, while out_amp alone on an ideal vref
shows 108 dB and -79 degrees. The 100 Ohm source of vref closes a second,
positive loop: out through R1 moves vref, the TIA carries vref to tia_out,
and out_amp amplifies it again, with a gain near A/800. With the outer loop
closed the two cancel, because out - vref depends on tia_out - vref alone.
Above a few kHz the second loop has no gain, so the margin read at the
0.3 MHz crossover is close to that of out_amp alone (73.8 degrees in
`out_loop`, 75.6 in `out_block`, both at tt).

**vref peak of 167 uA at wake-up** (`function`, tt). See the open item
below.
