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

**Output dipping towards 0 V at wake-up** (`function`, tt). At wake-up
stage 2 turned the output NMOS on while n1, held at vdd through power-down,
still had the output PMOS off, and the folded stage slews n1 down at about
5 uA into 34 pF. Fix: a wake-up latch in out_amp (see the vref peak below)
kicks n1 to the PMOS threshold with the NMOS gate held, then releases it.
`out_block` at tt now shows -18 mV at out and 2.3 us to settle.

## vref peak at wake-up and power-down

The project's limit is 100 uA from the vref source at any instant. Each
attempt below was run with `function` at all five corners.

**Attempt 1, first cut: 116 to 359 uA** (167 uA at tt). The TIA input pair
switched on at full current within the 10 ns wake edge and pulled the
inverting input and the 50 pF photodiode through the hold switch, while
out_amp's hold opened at once. Fix tried: a slow release of the TIA bias
(200 um `res_high_po` in series with the gates) and a pd hold from the
inverting to the non-inverting input that opens only once a replica senses
the pair conducting.

**Attempt 2: 78.1 to 126.7 uA** (103.3 at tt, worst ff_cold). The TIA no
longer drew from vref; what was left came from out_amp: the channel charge
of its hold switch (4 x 10 / 0.5) released by the 2 ns edge of sleep_late
(78 to 125 uA alone), and the folded stage charging its fold nodes at
turn-on, which pulled out and so vref through the hold and R1 (47 to
113 uA). At ff_hot the power-down edge alone drew 47 uA.

**Attempt 3: 36.4 to 70.7 uA, met** (50.0 at tt, worst ff_cold; `function`
at 1 uA wake-up, before the bench change below). In
out_amp: the hold switch gate is fed through 40 kOhm of `res_high_po`, which
spreads its charge over about 20 ns; the sink gates are parked at vdd in
power-down, so the sinks are on before the tail current arrives and the
fold nodes never charge to vdd; and a wake-up latch (arm, set in power-down,
cleared once the inverter current shows at n2) kicks n1 to the output PMOS
threshold through a path that returns its charge to out, with n3 and the
boost node held, then releases both with Ca empty. The same runs give
wake-up settling of 9.8 to 18.3 us, against 11.1 to 20.4 us before, and
leave hold (1.3 to 3.1 mV), supply, start-up, `out_loop` (56.8 to 71.9
degrees) and THD (-75.4 to -81.4 dBc) within their limits.

**Bench condition of the vref peak.** The `function` bench first woke the
channel with 1 uA already flowing. The function deck of the sign-off run on
commit e2c3a93, run again with ngspice and the photocurrent changed, gave
at ff_cold 71.7 uA with no photocurrent, 71.4 uA at 0.3 uA and 70.7 uA at
1 uA; at ff_hot 66.3 against 65.3 uA, at tt 51.0 against 50.0 uA. The same
deck with a 5 ns largest time step gave 70.7 uA at 1 uA, as with 50 ns, so
the step does not hide a peak. The bench now wakes with no photocurrent,
steps to 1 uA at 150 us and powers down at full scale: 71.7 uA at ff_cold
(`signoff sim signoff/humtia.toml function --corner ff_cold`).

## Ranges

The first figures of the ranges came from hand-run decks of the whole
channel on the kit's corner files, with out_amp as its schematic: the
TIA loop by Tian's probe from a transient operating point, the THD deck,
the function deck and a range change, each with the range pins driven.

**THD of -63.9 dBc in range 1** (ss_cold, 1.62 V; -65.2 dBc in range 2,
-65.2 and -66.5 dBc at ss_hot). The first range switches were 20 um
(range 1) and 100 um (range 2) at L 0.15, about 130 and 27 Ohm at ss_hot.
Their resistance moves with the level of tia_out, and at 0.26% of Rf that
was the largest distortion of the channel in both ranges. Fix: 100 um and
200 um, and the same decks gave -75.0 and -71.8 dBc at ss_cold, -74.1 and
-72.3 dBc at ss_hot.

**Range 1 hold of 11.3 mV and vref peak of 183 uA** (ss_hot). The second
pd hold was first gated by rng1, so range 1 held its 5 uA of full scale
through the 1.5 kOhm hold alone: pd sat 7 to 11 mV below vref over the
corners, out followed tia_out four times over, and the out hold closed
20 us later on an output 30 to 45 mV low, drawing 95 to 183 uA from vref.
Fix: the second hold is gated by rng0, which is high in ranges 1 and 2.

**Range 2 vref peak of 126 uA at wake-up** (ff_cold; 118 uA at ff_hot).
The second hold first sat on the hold gate, which opens only once the
TIA's input pair conducts, so in range 2 the TIA's wake-up charge reached
vref through 200 Ohm instead of 1.5 kOhm. Fix: the wide device of the
second hold is driven by sleep, so it opens as soon as en rises, and the
wake-up charge again passes the narrow hold alone. Both ranges then held
within 3.5 mV and drew at most 73 uA from vref at every corner.

**Range 2 without more Miller capacitance.** With the 60 uA of extra
stage-2 load but no extra Miller capacitor, the TIA loop read 53.2 to
62.7 degrees over tt, ss_cold and ff_hot, with its crossover at 5 to
9 MHz. The 8.2 pF that rng1 adds brings it back near 3 MHz and 95 degrees
or more.

**Idle range Cf on pd in range 0.** The free plates of the range Cf units
are held at vref while they are out, as planned, so in range 0 their
12.75 pF hangs from pd to an AC ground through the hold switches. That
lowers the TIA loop crossover from 3.42 to 2.90 MHz at tt and moves the
range 0 figures a little: TIA margin 78.4 against 74.6 degrees, noise
66.9 against 65.5 pA, vref peak 55.7 against 52.5 uA and wake-up 14.0
against 14.4 us (`signoff sim` of each bench at tt on 3055fd5, against
the same benches on a copy without the range devices, which gives the
figures of the circuit before the ranges). A copy without the range Cf
units alone gave 73.8 degrees, 65.6 pA, 51.2 uA and 14.3 us. We kept the hold at vref, because a
floating plate would put a step of charge onto pd at each range change,
and every range 0 row keeps its margin.

## Drawn core

**MIM over the devices refused** (KLayout deck, rule capm.10). The plan put
Cm and Ca over the transistors, but the deck allows no poly, diffusion, li
or met1 edge under capm. The capacitors now sit in a column of their own
beside the device rows, which makes the block 258.3 x 178.0 um instead of
nearly square.

**MIM larger than 40 um each way** (KLayout deck, rule capm.6). Cm of
130 x 130 um and Ca of 50 x 50 um were flagged. Cm is now four strips of
32.5 x 130 um and Ca two units of 25 x 50 um, with the same area, written
as `m` in the schematic. The longer perimeter adds about 0.4% by the kit's
fringe figure.

**Rows too tall for the latch-up rules** (Magic's full rules, LU.2 and
LU.3). Diffusion more than 15 um from a tap of its kind was flagged in
every device row, because each row had its tap strip only under its rail.
Each row now has a second tap strip above it, joined to its rail in li.

**Cascode bias resistor 2% low after the split.** The single 259.3 um
`res_high_po` unit had no drawable shape, so it was split into six series
units. The first split shortened each unit to 41.37 um to make up for
510 Ohm of end resistance a unit, but ngspice on the kit's card gives
58.8 kOhm for the six against 60.0 kOhm for the single unit (a deck of
both at tt), because the card's end resistance is nearer 310 Ohm. The
units are now the 42.15 um R2 unit, 59.9 kOhm for the six.

**Sign-off run of 37 minutes with the extracted core** (`signoff run
signoff/humtia.toml -j 5`, with a crossing run beside it). Magic extracts
every finger as a device, so out_amp went from 42 transistor instances (80
counting `m`) to 160 and every channel run slowed. The command benches (ac,
noise and both loops) took 6,200 of the 10,900 seconds of simulation,
because their settling transient asked for the last 0.5 us of 300 us only,
and ngspice then limits its time step to a fiftieth of that window, 10 ns.
The settling transient now sets its largest step to 100 ns, and ac at tt
took 32 s on its own, beside the crossing run, against 188 s in that run,
with the same 81.0 kHz. The step bench takes 50 ns steps, as the function
bench does, instead of 20 ns. After the fix, the channel benches with every
block a schematic took 43 minutes of processor time (`signoff sim ...
--schematic` on 22b918a), and the whole of `.ci/run` on the same commit,
with the extracted core and the drawn core's own checks, 93 minutes, or 13
minutes on 8 cores.

## Model

**out_amp as one pole left the model 6.4% narrow at tt.** The first model
gave out_amp its -3 dB frequency alone (379 kHz at tt), and the model's
bandwidth came out at 75.8 kHz against the channel's 81.0. Into 500 pF and
10 kOhm the amplifier is a damped pole pair (Q near 0.8) whose gain rises
to 4.06 at 100 kHz, where one pole already gives 3.91. out_amp is now a pole pair fitted to its block run up to
300 kHz, and the model came within 0.7% at tt.

**out_amp run at the wrong output level left the model 8% wide at
ff_cold.** The out_amp block ran at 0.125 V of input above vref, which is
0.5 uA on 250 kOhm. At ff_cold Rf is 212.6 kOhm, the TIA gives 0.106 V,
and the class-AB output stage at 0.72 V of out answers differently from
0.8 V (3.92 against 4.04 at 100 kHz, block runs at both levels). The
block now runs at the level that the TIA block reads at 0.5 uA, and the
error at ff_cold fell to 3.6%.

**DC sweeps for the output swing landed on false points.** A DC sweep of
the TIA's photocurrent overflowed in the `res_xhigh_po` law at ss_cold,
and one of out_amp's input gave outputs of -0.48 and 2.64 V at 1.62 V.
out_amp's swing now comes from a transient that overdrives it both ways
from rest, as every transient bench starts. The TIA swings to within 10 mV
of either rail in its block runs at tt, so the model limits `tia_out` at
the rails.

**The vref source is part of the loop.** With R1 returned to `vref` and
the bench's 100 Ohm behind it, `vref` carries 0.15% of the output signal,
and the TIA amplifies it by its noise gain. The channel's own bandwidth at
ff_cold is 104.3 kHz with the 100 Ohm and 99.1 kHz with 1 mOhm (the `ac`
deck on the ff_cold corner files, run by hand). The model carries the same
path, R1 and R2 between `out` and `vref`, so it agrees with the channel
only when both see the same reference.

**A single pole pair for out_amp left range 2 18% narrow.** Fitted up to
300 kHz, which served range 0's 74 kHz, the pole pair missed out_amp's gain
above 300 kHz, where range 2's 400 kHz lies: the model gave 326.7 against
400.9 kHz at tt, dark (`signoff sim signoff/humtia.toml model --corner tt
--at range=2` on the working tree before 255c30d). A pole pair fitted up to
1.2 MHz was 13% high at 300 kHz, and a pole pair with a further pole,
fitted the same way, still left range 1 12% wide (both fits set against
that run's block records by hand). out_amp's AC-coupled path puts a zero below its poles, so no pole
pair alone follows it. Fix: two pole pairs and a zero, fitted up to
1.2 MHz, within 0.3% of out_amp's gain up to 1 MHz at tt, and the model's
bandwidth came within 0.9% in every range and corner (`make
model-records` on 588ce2d, records document, section Model records).

**Two poles missed the op-amp in range 2.** With range 2's Miller
capacitance the loaded gain's phase comes back from -88 to -75 degrees
between 100 kHz and 3 MHz, the zero of the nulling resistor, and a
two-pole fit to 10 MHz set the TIA block's own bandwidth 5% high (864
against 820 kHz at tt, from the fitted gain closed around the block's
feedback by hand, on the records of the same range-2 run).
Fix: the op-amp has that zero, fitted up to 5 MHz, which gave 802 kHz.

**A wake-up fitted to the channel could not miss.** The first model woke
through a lag whose time constant was stepped until its settling time
equalled the channel's, so `wakeup_us` agreed by construction, and it had
no overshoot where the transistors pass the final output by 0.14 to
0.37 V (`make model-records` on 588ce2d). The overshoot comes from the TIA,
which wakes with about 2 pC on Cf (in the TIA block alone `tia_out` peaks
0.38 V above its final value 2.3 us after `en` at tt and decays with Rf Cf,
the bench's TIA wake-up run at tt on the working tree before 255c30d), a little more that out_amp's
input pushes out as it wakes, and out_amp then slewing after it. Fix: the
model takes the charge, its lag and out_amp's slew rates from the two block
runs, and is then set against the channel's wake-up, within 7.4% at every
corner (the same 588ce2d run).

**The steepest slope overstated out_amp's slew.** out_amp's steepest
1 us slope on a 0.6 V overdrive, 0.27 V/us at tt, made the model's output
rise twice as fast as the channel's at wake-up and overshoot by 320 against
288 mV (`make model-records` on 22d68b4). The edge slows above 0.73 V, where the output PMOS works alone.
Fix: the slew rates are the edges' 20% to 80% rates, 0.16 V/us up and
0.14 V/us down at tt, and the overshoot came to 287 mV (`make
model-records` on 588ce2d).

**The power-down rest point fell on the false branch.** The model's
power-down current came from a Gear transient of the dark channel with `en`
low from the start, which cost as much as the active one (13 to 19 s at
each corner, `make model-records` on 255c30d) and at ss_cold ended with `vref` at -0.22 V and 400 uA
flowing back into the supply. Fix: `idd_off` is a design value, 0.23 nA, the
`supply` bench's power-down current at tt in the sign-off run of e7f465a
(records document, section Channel sign-off run), and no bench takes an
operating point of the channel in power-down.

**A looser tolerance put pd on the false branch.** To cut the model
bench's cost, the dark channel's rest transient ran at ngspice's own
reltol of 1e-3, 40% cheaper at ss_cold with no node moved by more than
0.1 mV there (its rest deck run by hand, 9.6 against 16 s). In range 1 at tt it ended with `pd` at 7.8 V (`make
model-records` on a821f90), and only the new check in `rest_point`, which
fails a rest point with any node outside -0.5 to 2.5 V, stopped the run.
Fix: reltol stays at 1e-4 and the step is set by a truncation tolerance of
50 instead of 7, which leaves Newton's own tolerance alone.

**The model cost more in three ranges than it had in one.** The first cut
ran a rest transient for each block deck and the channel in every range,
and the bench's ngspice time came to 12% above the range-0 bench's, run
side by side (537 against 481 s, 63a5897 against 8fd2648, 14:57 to
15:11 UTC). Fix: the block decks start from the dark channel's rest
point (most of a block run's cost was its own start-up), the power-down
rest point went, and the channel's rest transient takes the looser time
step above.

## Bench cost

The transients first took a largest step near their sources' edge time.
Each bench was tried at tt with larger steps on the circuits of commit
8e522a6 (out_amp extracted, the rest schematics, the same circuits as
e9e225e), and then every figure of a whole `signoff run` was set beside
e9e225e's (the records document, Bench cost). These are the steps that failed.

**Settling transient stopped at 1 us steps.** The model's TIA block run at
ff_cold ended with "time step too small" on `hold2_mid`, the idle node
between the second pd hold's switches, at 10.05 us, as the supply ramp
ended. At 0.5 us it ran. With Gear integration it runs at 0.5 to 5 us,
and the settling transient now uses Gear at 1 us, since only its end point
is kept.

**Power-down current of 0.33 instead of 0.95 nA** (`supply`, ff_hot,
range 1, 5 us steps), and then 0.45 instead of 0.18 nA (ss_cold, range 2,
2 us steps) and 172 instead of 274 uA of active current (tt, mismatch
sample 6, 1 us steps). In each run the internal nodes of the Rf string
stood at -26 V to 5.7 GV at the end, where the res_xhigh_po law, negative
above about 47 V a unit, holds them. The likely cause is the trapezoidal
rule ringing on the string's small internal capacitances once the step
grows in a quiet stretch, because Gear integration, which damps such
ringing, avoided all three. The figures still met their limits, so
nothing flagged them.
The same three decks with Gear integration gave 0.949, 0.184 nA and
274.3 uA at 1, 2 and 5 us, against 0.950, 0.184 nA and 274.3 uA at
e9e225e's 0.5 us with the trapezoidal rule. The supply bench now uses
Gear at 5 us.

**vref peak moved 2.2% at 0.5 us steps** (`function`, ss_hot, range 2:
67.5 against 69.0 uA). The peak is a spike as the out hold closes, and no
step resolves it to 1% except a fine one: 67.5, 69.2, 67.1 and 69.0 uA at
500, 200, 100 and 50 ns, and 71.7 and 71.6 uA at 20 and 10 ns (the
ss_hot range 2 deck of the sign-off run, run on its own at each step). e9e225e's 50 ns
figure is thus about 4% low there. The function bench takes 200 ns, which
keeps every vref peak within 0.75% of e9e225e's.

**vref peak read 2% high once every block was drawn** (`function`,
ss_hot, range 2, 200 ns on commit 751802e: 60.57 against 59.39 uA at
10 ns). The spike as the out hold closes comes where no source edge cuts
the step, and the 200 ns step crossed it. The same deck read 54.20 uA on
87a4204, whose extracted netlist differs only in the names of the Rf
nodes, so the reading depended on where the steps happened to fall. The
deck then set `trtol` to 3 and read every peak within 0.45% of a 10 ns
run. With the wire loads of the assembled macro, `trtol` 3 read the same
case 7.7% low (54.91 against 59.48 uA in the CI run on b387abb), so the
deck now sets 1, within 0.15% at every corner and range (records
document, section Time step of the vref peak).

**relapse moves at the microvolt level.** `supply.relapse_mv` is the
largest sag of sleep_late below vdd, and it read 0.5 to 15 uV in every
trapezoidal run and 2 to 21 nV with Gear, against the 100 mV limit. It
scattered as much between 0.25 and 0.5 us steps of the same trapezoidal
deck (3.6 against 1.1 uV at tt) as between any others, so it is set beside
e9e225e's against an absolute 0.1 mV rather than 1%.

## Drawn blocks

tia_opamp, tia_feedback and bias were drawn after out_amp, with the shapes
that out_amp's script had, moved into `layout/shapes.py`. Each was
checked while drawing with `signoff extract` and one corner of its block
bench, then with its whole `signoff run`. The figures before each fix come
from those runs and from short decks run on their own, on the working tree
of 2026-12-21 before commit cfe027f; those after it from the blocks'
sign-off runs on e7f465a (the records document, Drawn blocks).

**A whole met4 plate over each MIM added about 4% to it.** The first
extraction of tia_feedback coupled `pd` to `tia_out` with 374 fF, to `cf2`
with 469 fF and to `cf1` with 93 fF, so Cf read 8.87 instead of 8.5 pF and
range 0's bandwidth fell to 77.24 kHz at tt against 81.47 kHz on the
schematic (`feedback_ac`). out_amp's Cm had 1.47 pF more in the same way,
and tia_opamp's Miller capacitors 188 and 363 fF, which flattered the TIA
margin by about 1.4 degrees. capm is not between met3 and met4 in Magic's
plane order, so Magic counts met4 over met3 at 84 aF/um2 across the whole
plate. Fix: the top plate is reached by a met4 frame and strips over via
columns about 8 um apart. `pd` then couples 143, 179 and 35 fF to those
nets, 29 fF to `vss` and under 0.5 fF to anything else (`signoff extract
signoff/tia_feedback.toml tia_feedback` on the drawing of e7f465a), and
`feedback_ac` at tt reads 79.59 kHz; out_amp's wiring capacitance fell from
3,343 to 2,238 fF.

**0.15 um gates cannot take a contact.** The transistor shape put a
0.17 um poly contact inside each gate, which needs a gate of 0.27 um at
least. This was seen in the shape before the first DRC of the range
switches, not in a report. Fix: the gates of a short device are joined by
a poly bar above the diffusion, which carries the contacts, with npc round
it.

**Miller units over 40 um.** tia_opamp's 45 x 45 um Miller units are
larger than the deck allows a MIM. Fix: each is two units of 40 x
25.235 um, 4076.9 fF against 4077.0 fF by the kit's area and perimeter
formula.

**Tap contacts on the rail** (KLayout licon.1 and licon.2, Magic licon.2).
The n-tap columns in the TIA pair's well began inside the rail's tap strip,
so their contacts overlapped the rail's. Fix: the columns' contacts start
0.6 um above the strip.

**100 um fingers far from a tap.** With taps in the rails alone the middle
of a 100 um finger lies 50 um from one. Fix: an n-tap column beside every
block of ten fingers keeps every diffusion within about 8 um of a tap.

**Wide current-source fingers mirror 3% less.** Tail, load and range load
fingers of 80 um gave 75.8 uA of tail current against 78.2 uA with 20 um,
because the bias block's P unit is 20 um wide, and moved the TIA margin by
3 degrees. Fix: they keep 20 um fingers, at 27 more extracted devices.

**Rslow 0.7% high after the split.** Four units of a quarter of its
length each, less a guessed end resistance, gave 201.4 against
199.95 kOhm. Fix: the unit length was set by ngspice on the kit's card,
49.28 um, for 199.98 kOhm.

**An unlabelled vdd in the bias block.** The first `vdd` label sat above
the end of its trunk, so LVS found a net `well@(1.4,41)` with no match.
Fix: the label lies on the trunk.

**Hand-run decks stop at ss_cold** ("Pclm = -0.001 is not positive" on a
0.42/20 um pull-up). signoff runs ngspice with a `.spiceinit` that sets
`ngbehavior=hsa`, and a deck copied out of a run folder needs the same.

**The circuit faults did not reach the drawn channel.** A fault that
patches a block's netlist alone leaves the extracted netlist as it was:
with the range switches' pins swapped in `spice/tia_feedback.spice` only,
range 1 still read 0.0024 dB from its nominal (`signoff sim ... ac --at
range=1` at tt on a patched copy). Fix: each circuit fault is made alike
in the block's netlist and its drawing, and its build step writes the GDS
again. Its LVS still matches, so the channel simulates the slip.

**A dead bias cell could pass the start-up row.** With the start-up kick
device taken out of a copy of the extracted bias, both copies of
`bias_start` stayed off at 0.15 and 0.20 nA, and the row's current ratio
read 0.77, outside its band only because two leakage currents differ.
Fix: a project row holds the current after the fast ramp at 50 uA or
more, against 164 uA at the lowest corner.

## Macro

The macro was assembled by `layout/humtia.py`, checked while drawing with
`signoff extract signoff/macro.toml humtia` and `signoff run
signoff/macro.toml --only drc` on the working tree of 2026-12-21 before
commit 1a4c211.

**A via2 and via3 on one spot leave too little met3.** The straps reach
each met2 pin (four of the TIA's, two of out_amp's, and out_amp's `fb`
and `inn`) with a via2 and a via3 stacked, and each cut brought only its
own 0.32 um pad of met3. KLayout reported m3.6 (0.24 um2 of met3 at
least) and via3.5 at the eight stacks, and Magic the same as met3.6 and
via3.5. The LVS match had passed, so only DRC showed it. Fix: each stack
carries a 0.56 um square of met3.

**out_block took the false branch at a crossing.** In `make crossings`
on 47b522a the out_amp block bench at ff_passives_high read a closed-loop
gain of 1.7e-10, left its bandwidth unmeasured and printed an offset of
593 mV. Its first transient operating point, found from zero start
values, had R1 on the false branch of `res_xhigh_po` (`fb` at 382 V,
`r1_mid` at 191 V, with signoff's `.spiceinit`; without `ngbehavior=hsa`
the same deck found the true point). The bench already retried its loop
points with finer steps, but not the gain's point or the transient's.
Fix: both are tried again at 1, 0.7 and 0.5 us steps until `fb` lies
within 10 mV of `inp`, and a point that stays false ends the run with
exit 1. At ff_passives_high the gain then read 4.087, the bandwidth
298.7 kHz and the offset 0.198 mV (6d22508).

**The supply bench's power-down took the false branch at ss_cold.** The
first CI run with the rail check (`.ci/run` on b387abb, 2026-12-21 from
19:39 to 19:52 UTC) failed `range_supply_powerdown`: at ss_cold in range
1 the supply bench ended with Rf's r1 to r4 between 3.2 and 100.8 V and
r5 to r24 at -0.68 V, from 172 us on, about when `sleep_late` turns the
TIA and out_amp off. Its power-down current read 0.297 nA against 0.183
nA on the true point, still far inside its limit, so without the check
the row would have met. Rf's string in range 1 runs from `pd`, held at
`vref`, through four units to the range switch, whose other side is the
TIA output left floating in power-down. Fix: the bench keeps Gear and
its 5 us largest step and sets `trtol` to 1. All 15 corner and range runs
then ended on the true point with every other figure unchanged to five
digits, for 16.5 against 15.1 s of processor time at ss_cold in range 1
(signoff sim on b387abb with the deck changed, 19:53 to 19:55 UTC). A
largest step of 1 us mended it too, at 17.2 s.
