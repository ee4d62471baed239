# humtia datasheet

humtia is a photodiode transimpedance channel for SKY130, made as a hard
macro for a wearable pulse-oximetry chip. It holds the photodiode cathode at
a 0.3 V reference, turns the photocurrent into a voltage with 120 dBOhm of
gain (1 uA lifts the output 1.0 V above the reference), and drives the pin
and filter of an off-chip ADC. With `en` low it draws under a nanoampere
and holds the photodiode node and the output at the reference.

The channel also has two lower ranges for brighter light, chosen by the
pins `rng0` and `rng1` (see Ranges). The electrical characteristics, the
curves and the model cover all three ranges.

## Design

The photocurrent flows into a transimpedance stage: a two-stage Miller
op-amp with a 2000 um2 PMOS input pair, and a feedback network of 250 kOhm
(`res_xhigh_po`, 25 units of 10 kOhm) in parallel with 8.5 pF (four MIM
units), which places the Rf Cf pole near 75 kHz. The large pair keeps its
1/f noise, and the current that its voltage noise drives into the 63 pF at
the input, low,
so that the thermal noise of Rf itself (257 fA/rtHz at 27 C) is most of the
input noise in band. An output amplifier (out_amp) adds a gain of 4 with
R2/R1 = 3. Its R1 is two units of the same resistor as Rf, so a sheet that
runs high raises Rf and lowers the gain of out_amp, and the transimpedance
moves less than Rf does. out_amp has three stages with AC-boosting
compensation and a class-AB output, which swings to within 10 mV of either
rail into 10 kOhm. Every block is drawn, and the four are assembled into
one macro (see Macro).

A constant-gm bias cell feeds both amplifiers and sequences power-down.
When `en` falls, `sleep` holds `pd` to `vref` with a switch in the TIA and
stops the TIA at once, and about 20 us later `sleep_late` stops out_amp
and the bias and closes a switch from `out` to `vref`. At wake-up the pd
hold opens only once the TIA input pair conducts, and a latch in out_amp
brings its output stage up in order.


## Ranges

A pulse-oximetry receiver must read a dim finger and bright ambient light
with the same ADC, so the channel has three transimpedance ranges. Every
range gives the same 1.0 V above `vref` at its own full scale, so out_amp,
the output swing and the ADC load are the same in each.

| rng1 | rng0 | Range | Rf | Nominal transimpedance | Full scale | Overload |
|---|---|---|---|---|---|---|
| low | low | 0 | 250 kOhm | 120 dBOhm | 1 uA | 2 uA |
| low | high | 1 | 50 kOhm | 106 dBOhm | 5 uA | 10 uA |
| high | high | 2 | 10 kOhm | 92 dBOhm | 25 uA | 50 uA |

The code is a thermometer, so each pin drives its own switches and no
logic is needed. Rf stays one string of 25 units. In range 1 an NMOS
switch shorts the 20 units between the tap five units from `pd` and
`tia_out`, and in range 2 a second switch shorts the 24 units from the tap
one unit from `pd`, so no switch sits on `pd`. Range 1 adds one 2.125 pF
Cf unit and range 2 five more (21.25 pF in all). In range 2 `rng1` also
adds stage-2 load current and Miller capacitance to the TIA op-amp, so
that it keeps its loop margin while it sources 25 uA. A second pd hold of
about 200 Ohm carries the photocurrent of ranges 1 and 2 in power-down.
Code 10 is not a valid range (see Code 10).

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd | supply | 1.62 to 1.98 V | Analog supply |
| vss | ground | 0 V | Ground and substrate |
| en | input | CMOS, vdd | High for active, low for power-down |
| rng0, rng1 | input | CMOS, vdd | Range code (see Ranges) |
| vref | input | 0.3 V | Reference, sinks or sources up to 80 uA steady (range 2 in power-down at overload) and 100 uA peak at a mode change |
| pd | analog input | 0.3 V | Photodiode cathode, photocurrent flows out of this pin |
| out | analog output | 0.3 to 1.3 V | To the ADC pin and filter |

## Macro

The macro measures 428.3 x 352.0 um (0.151 mm2). The TIA sits at the lower
left with its input pair along the left edge, and the feedback network
lies above it, so Cf's top plate, which is `pd`, covers the pair and `pd`
runs 36 um straight up from the TIA's inverting input. out_amp is mirrored
so that its output devices and `out` are at the right edge. The nearest
metal on `out`, the lower plate of out_amp's Miller capacitor, lies more
than 80 um from `pd`. bias lies upside down beside the feedback network, with its
supply trunks away from Rf. The lines between the blocks run in a channel
between the two rows, in 0.8 um met3 tracks with met4 risers, and the
range lines rise to the top edge 10 um beside the output end of Rf and
55 um from its `pd` end.

![Macro layout](plots/humtia_layout.png)

| Pin | Edge | Metal | Place in the LEF that `make all` writes (um from the lower left corner) |
|---|---|---|---|
| vdd | left, the left end of its strap | met4 | x 0 to 109.255, y 8 to 14 |
| vss | left, the left end of its strap | met4 | x 0 to 112.055, y 0 to 6 |
| en | top | met4 | x 283.6 to 284.4 |
| rng0 | top | met4 | x 239.1 to 239.9 |
| rng1 | top | met4 | x 241.1 to 241.9 |
| vref | left | met3 | y 236.2 to 237.0 |
| pd | left | met4 | y 300 to 302 |
| out | right | met3 | y 149.34 to 163.06 |

The supplies come from two 6 um met4 straps along the bottom edge, with
met3 risers of 2 to 3.5 um to each block. A hand estimate from the kit's
sheet resistance of met3 and met4 (about 47 mOhm a square) puts the path
to out_amp at about 5 Ohm, 1.5 mV at 0.3 mA (its 155 uA and the load's
current at full scale); it was not simulated. Every other shape of the
LEF, `build/lef/humtia.lef`, the rest of both supply straps included, is
an obstruction on its layer, and metal 5 is free. The straps add little
capacitance to the nets between the blocks (4.4 fF on `pd`, 42.5 fF on
`tia_out`, 15.3 fF on `out`), where the estimates used before the macro
was assembled were 0.2 to 0.3 pF with the routes to the pads (records
document, section Macro). The route from `pd` to the photodiode's pad is
the chip's, and it adds to the photodiode's 50 pF.

With the whole macro extracted as one cell, its bandwidth in range 0 is
59.32 kHz at ss_cold against the specification's 40 kHz, and 79.83 kHz at
tt (`macro_bandwidth`, in the CI run on 6529742).

## Operating conditions

Every figure below was simulated under these conditions.

| Condition | Value |
|---|---|
| Supply | 1.62 to 1.98 V (1.8 V typical) |
| Temperature | -20 to 85 C (27 C typical) |
| Process corners | tt at 1.8 V and 27 C, ss at 1.62 V, ff at 1.98 V, each at -20 and 85 C, with the resistor and capacitor corners following the transistors' |
| Photodiode | 50 pF in parallel with 1 GOhm, photocurrent from 0 to the range's full scale, and twice full scale as overload |
| Reference | 0.3 V behind 100 Ohm |
| Enable | driven to vdd or vss behind 1 kOhm |
| Load | 500 pF in parallel with 10 kOhm, the ADC pin and filter |

## Electrical characteristics

Rf and R1 are simulated at their 27 C value at every corner, because
ngspice drops the temperature coefficient of `res_xhigh_po`, so the
figures at -20 and 85 C that Rf sets (bandwidth, noise, THD, settling and
wake-up) move on silicon (section Temperature with the resistor's own
coefficient).

Every figure in this section comes from the sign-off of the channel in
CI, `.ci/run` on a clean clone of commit 6529742 on 2026-12-21 from
20:10:21 to 20:22:52 UTC, which ended SIGNOFF PASS with 42 of 42 rows met
and the three planted faults caught. Every block is simulated as its
extracted netlist (capacitance only), joined with the wire loads of the
macro's straps. Worst is over the five corners, each at its own supply,
and each limit is the one that the sign-off row holds. The tables are
printed by `python3 doc/range_tables.py RUN` from the run's
`report.json`, which holds each row's status and worst figure, and the
`spec/values.csv` beside it, which holds every corner's figure. The
dynamic range is full scale over the rms input noise from 10 Hz to
40 kHz, and its limit follows from the noise limit. The active supply
current is limited at tt alone, and its worst corner is read from the
`supply` bench's printout at every corner of the same run.

### Range 0

| Figure | Condition | tt | Worst | Limit |
|---|---|---|---|---|
| Output above vref at full scale | 1 uA | 0.9951 V | 0.8400 V (ff_cold), 1.1554 V (ss_hot) | 0.708 to 1.4125 V |
| Transimpedance | 1 kHz | 120.00 dBOhm | 118.53 dBOhm (ff_cold), 121.30 dBOhm (ss_hot) | 117 to 123 dBOhm |
| -3 dB bandwidth | 0.5 uA | 79.8 kHz | 59.3 kHz (ss_cold) | at least 40 kHz |
| Input noise | 10 Hz to 40 kHz, dark | 67.8 pA | 77.8 pA (ff_hot) | at most 120 pA |
| Dynamic range | 1 uA full scale over the rms noise | 83.4 dB | 82.2 dB (ff_hot) | at least 78.4 dB, from the noise limit |
| Phase margin, TIA loop | 0 and 1 uA | 78.3 deg | 75.3 deg (ff_cold) | at least 50 deg |
| Phase margin, output loop | 0 and 1 uA | 64.6 deg | 56.2 deg (ff_hot) | at least 50 deg |
| Wake-up | en to 3 mV of final, 0.3 uA | 15.00 us | 19.90 us (ss_cold) | at most 50 us |
| Settling after a step | 1 uA and 2 uA overload, both ways, to 3 mV | 14.80 us | 17.87 us (ss_cold) | at most 50 us |
| THD | 0.5 uA DC and 0.5 uA at 1 kHz, 1.62 V | -77.49 dBc | -75.40 dBc (ss_hot) | at most -55 dBc |
| Hold in power-down | pd and out from vref, 1 uA | 1.925 mV | 3.065 mV (ss_hot) | at most 10 mV |
| vref peak current | at a mode change, 1 uA | 42.8 uA | 61.2 uA (ff_cold) | at most 100 uA |
| Supply current, active | dark | 282.6 uA | 383.3 uA (ff_hot) | at most 450 uA at tt |
| Supply current, power-down |  | 0.231 nA | 0.710 nA (ff_hot) | at most 500 nA |

### Range 1

| Figure | Condition | tt | Worst | Limit |
|---|---|---|---|---|
| Transimpedance | 1 kHz | 106.02 dBOhm | 104.55 dBOhm (ff_cold), 107.33 dBOhm (ss_hot) | 103.02 to 109.02 dBOhm |
| -3 dB bandwidth | 2.5 uA | 285.6 kHz | 200.2 kHz (ss_cold) | at least 40 kHz |
| Input noise | 10 Hz to 40 kHz, dark | 169.6 pA | 201.2 pA (ff_hot) | at most 300 pA |
| Dynamic range | 5 uA full scale over the rms noise | 89.4 dB | 87.9 dB (ff_hot) | at least 84.4 dB, from the noise limit |
| Phase margin, TIA loop | 0 and 5 uA | 67.8 deg | 64.8 deg (ff_cold) | at least 50 deg |
| THD | 2.5 uA DC and 2.5 uA at 1 kHz, 1.62 V | -76.53 dBc | -73.92 dBc (ss_hot) | at most -55 dBc |
| Hold in power-down | pd and out from vref, 5 uA | 1.925 mV | 3.065 mV (ss_hot) | at most 10 mV |
| vref peak current | at a mode change, 5 uA | 46.3 uA | 57.9 uA (ff_cold) | at most 100 uA |
| Supply current, active | dark | 282.6 uA | 383.3 uA (ff_hot) | at most 450 uA at tt |
| Supply current, power-down |  | 0.231 nA | 0.707 nA (ff_hot) | at most 500 nA |

### Range 2

| Figure | Condition | tt | Worst | Limit |
|---|---|---|---|---|
| Transimpedance | 1 kHz | 92.04 dBOhm | 90.57 dBOhm (ff_cold), 93.35 dBOhm (ss_hot) | 89.04 to 95.04 dBOhm |
| -3 dB bandwidth | 12.5 uA | 368.7 kHz | 286.9 kHz (ss_cold) | at least 40 kHz |
| Input noise | 10 Hz to 40 kHz, dark | 639.2 pA | 767.5 pA (ff_hot) | at most 1200 pA |
| Dynamic range | 25 uA full scale over the rms noise | 91.8 dB | 90.3 dB (ff_hot) | at least 86.4 dB, from the noise limit |
| Phase margin, TIA loop | 0 and 25 uA | 97.3 deg | 92.8 deg (ff_cold) | at least 50 deg |
| THD | 12.5 uA DC and 12.5 uA at 1 kHz, 1.62 V | -75.63 dBc | -71.60 dBc (ss_cold) | at most -55 dBc |
| Hold in power-down | pd and out from vref, 25 uA | 1.925 mV | 3.065 mV (ss_hot) | at most 10 mV |
| vref peak current | at a mode change, 25 uA | 54.3 uA | 59.5 uA (ss_hot) | at most 100 uA |
| Supply current, active | dark | 333.8 uA | 453.2 uA (ff_hot) | at most 450 uA at tt |
| Supply current, power-down |  | 0.232 nA | 0.700 nA (ff_hot) | at most 500 nA |

The lower ranges have more input noise but a wider dynamic range,
because their noise grows less than their full scale. The largest active
current over every corner, range and crossing corner is 453.2 uA, in
range 2 at ff_hot, a corner at which the specification sets no limit on
the active current. At the crossing corners it reaches 445.5 uA, in
range 2 at ff_hot_low (ff_hot at 1.62 V, Crossing corners, on 47b522a),
and ranges 0 and 1 draw at most 383.3 uA (ff_hot). The wake-up and the
steps of ranges 1 and 2 are in the Records (Ranges 1 and 2): with Rf at
its 27 C value at every corner, both ranges wake within 9 us and settle
within 17.6 us of a full-scale step or an overload.

### Over mismatch

Range 0 over 8 fixed-seed mismatch samples at tt, from the same run.

| Figure | Least | Greatest | Limit |
|---|---|---|---|
| Supply current, active | 271.4 uA (sample 8) | 313.8 uA (sample 2) | at most 450 uA |
| Wake-up | 14.82 us (sample 1) | 15.33 us (sample 3) | at most 50 us |
| THD at 1.62 V | -78.50 dBc (sample 2) | -76.92 dBc (sample 3) | at most -55 dBc |
| Hold in power-down | 1.923 mV (sample 2) | 1.929 mV (sample 8) | at most 10 mV |
| vref peak current | 42.7 uA (sample 6) | 43.3 uA (sample 2) | at most 100 uA |

## Changing range

### Ratio between ranges

Adjacent ranges are 5 apart by design, and the ratio is set only by the
matching of the Rf units. The `ac` bench in every range at every corner
and over 8 mismatch samples at tt (Records, Ranges 1 and 2, Transimpedance
ratio, from `make range-ratio` on a0d5267, 2026-12-21) gives these
ratios of the transimpedance at 1 kHz.

| Ratio | Over the corners | Over 8 mismatch samples at tt |
|---|---|---|
| Range 0 over range 1 | 4.9975 (ss_cold, ss_hot) to 4.9998 (ff_cold) | 4.9659 (-0.68%) to 5.0553 (+1.11%) |
| Range 1 over range 2 | 4.9987 (ss_hot) to 5.0005 (ff_cold) | 4.9168 (-1.66%) to 5.2064 (+4.13%) |

A corner moves every unit alike, so the ratios stay within 0.05% of 5.
Mismatch between the units does not cancel. The kit's resistor mismatch
gives the ratios a standard deviation of about 0.6% (range 0 over
range 1) and 1.35% (range 1 over range 2), and the eight samples spread
about that much. A system that stitches ranges to better than about 1%
must measure the ratio on each part.

### Range change

A code change while active moves `tia_out`, and the switch channels inject
charge into the string. The `range_change` bench powers up at code 01 and
makes the four changes below, 100 us apart. From the same sign-off run,
with Rf at its 27 C value at every corner:

| Figure | Condition | tt | Worst | Limit |
|---|---|---|---|---|
| Range change settling | 00 to 01 and back at 0.8 uA, 01 to 11 and back at 4 uA, to 3 mV | 11.37 us | 15.19 us (ss_hot) | at most 50 us |
| vref peak current | at a range change | 27.9 uA | 31.0 uA (ff_cold) | at most 100 uA |

### Code 10

Code 10 (`rng1` high, `rng0` low) is not a valid range, but the channel
stays stable in it. It gives Rf of about 10 kOhm with range 2's
Cf units and Miller capacitance but without range 1's Cf unit, and its
`rng1` switch closes the second pd hold. `make ranges` on the same
circuits (commit e7f465a, 2026-12-21, every block extracted, Records,
Ranges 1 and 2, Code 10) gives at every corner:

- a TIA loop margin of at least 90 deg, dark and at 25 uA, and a gain
  margin of at least 13.9 dB
- a hold in power-down at 25 uA of at most 3.47 mV (ss_hot)
- a vref peak at a mode change of at most 64.9 uA (ss_cold)
- 0.840 to 1.157 V above `vref` at 25 uA, close to range 2's output

A change from code 10 back to a valid code was not simulated.

## Curves

The response, noise and wake-up curves below show the model (dashed) over
the transistors at every corner in each range, from `make model-records`
on 588ce2d. The transistors' wake-up in ranges 1 and 2 comes from `make
ranges` on a8966e9, and the model's there is run by the plot script with
the card of each corner. The other curves come from `make sweeps` on
a8966e9 (records document, which names each run). `make plots` draws them
all.

The response is that of the dark channel into 500 pF and 10 kOhm. Range 0
is set by Rf Cf near 75 kHz, and ranges 1 and 2 reach 175 to 580 kHz, where
the TIA loop and out_amp's poles act together. The model's bandwidth is
within 0.9% of the transistors' in every range and corner.

![Frequency response](plots/response.png)

In range 0 the input noise is flat near 300 fA/rtHz from 1 to 20 kHz at
tt, mostly the thermal noise of Rf. Below 100 Hz the 1/f noise of the TIA
pair rises, and above 20 kHz the op-amp's voltage noise across the 65 pF
at the input does. In ranges 1 and 2 the smaller Rf makes the floor 1.0
and 4.4 pA/rtHz at 1 kHz, and in range 2 out_amp's own noise and R1's,
referred through 10 kOhm, are a large part of it.

![Noise spectrum](plots/noise.png)

After `en` rises the output passes its final value in every range before
it settles. In range 0 the model carries that overshoot, from the charge
that the waking TIA leaves on Cf and out_amp's slew rate (Wake-up,
power-on and power-down).

![Wake-up in each range](plots/wakeup_ranges.png)

![Wake-up](plots/wakeup.png)

![Steps](plots/step.png)

![THD spectrum](plots/thd_spectrum.png)

![THD against level](plots/thd_level.png)

## Temperature with the resistor's own coefficient

ngspice drops the temperature coefficient of `res_xhigh_po`, so every
transistor figure above has Rf and R1 at their 27 C value at every
temperature. On silicon the kit's body law gives tc1 of -2.47e-3 per K
and tc2 of 2.7e-6 per K2 at the typical sheet, so Rf is about 12% higher at
-20 C and 14% lower at 85 C. The model, with the same law restored on Rf
and R1 and every other parameter from the same block runs, gives these
figures (the `silicon_` figures of `make model-records` on 588ce2d). They
are estimates and are not held to any limit.

| Corner | Temperature | Range 0 | Range 1 | Range 2 |
|---|---|---|---|---|
| tt | 27 C | 120.00 dBOhm, 73.9 kHz, 66.0 pA | 106.03 dBOhm, 229.9 kHz, 168.8 pA | 92.05 dBOhm, 401.1 kHz, 632 pA |
| ss_cold | -20 C | 121.24 dBOhm, 50.6 kHz, 56.5 pA | 107.27 dBOhm, 163.4 kHz, 135.0 pA | 93.29 dBOhm, 291.9 kHz, 496 pA |
| ss_hot | 85 C | 120.99 dBOhm, 66.0 kHz, 72.8 pA | 107.02 dBOhm, 197.4 kHz, 186.7 pA | 93.04 dBOhm, 316.6 kHz, 697 pA |
| ff_cold | -20 C | 118.78 dBOhm, 89.4 kHz, 62.0 pA | 104.80 dBOhm, 287.8 kHz, 159.2 pA | 90.82 dBOhm, 544.1 kHz, 600 pA |
| ff_hot | 85 C | 118.60 dBOhm, 111.7 kHz, 81.1 pA | 104.63 dBOhm, 313.8 kHz, 220.5 pA | 90.65 dBOhm, 488.7 kHz, 846 pA |

Each entry is the transimpedance at 1 kHz, the dark -3 dB bandwidth and
the input noise from 10 Hz to 40 kHz. THD, settling and wake-up were not
estimated with the coefficient. Every figure still meets the
specification's limits (noise at most 120, 300 and 1200 pA). The
transimpedance moves by about 0.3 dB at most, because R1 follows Rf and
the gain of out_amp falls as Rf rises. In range 0 the bandwidth follows
1/Rf, 10 to 11% lower at -20 C and 14 to 17% higher at 85 C. Ranges 1 and
2 move less, 5 to 12%, because the amplifiers set part of their
bandwidth.

## Wake-up, power-on and power-down

After `en` rises, `out` does not approach its final value from below. It
first passes it by 0.29 V at tt (0.23 V at ss_cold, 0.29 V at ff_hot),
3.7 to 7.9 us after `en` rises, while the TIA and out_amp come up, and then
settles within the wake-up time above (Records, Wake-up and power-on
waveforms). An ADC that samples during the
wake-up must ignore the first 20 us. The model's wake-up passes its final
value too, because it carries the charge that the waking TIA leaves on Cf
and out_amp's slew rate, both from block runs (Model).

With `en` low, `out` stays at 30 to 38 mV while the supply ramps, until
the supply passes 0.7 to 1.0 V. It then reaches `vref` as the output hold
closes, and stays within 10 mV of it once the supply is above 1.15 V at
tt, ss_cold and ff_hot, with the reference at 0.3 V from the start of the
ramp (the same records). A reference that rises with the supply keeps
`out` further from it until a higher supply.

![Power-on](plots/power_on.png)

In power-down the photodiode node and the output are held at `vref`
through switches, within the hold of the tables, and the ADC load draws
its 30 uA through the output hold from `vref`.

## Using humtia

The reference must source and sink up to 80 uA steadily and 100 uA for
about a microsecond at a mode change. In power-down it carries the ADC
load's 30 uA (0.3 V over 10 kOhm) through the output hold and the
photocurrent through the pd holds, so range 2 at its 50 uA overload asks
80 uA of it. When active it carries the current of R1 and R2 (up to
12.5 uA at full scale). The peak comes at the mode changes, mostly from
out_amp's output hold and its stages waking (vref peak current in the
tables).
The benches drive `vref` from 0.3 V behind 100 Ohm. Note that `vref`
carries part of the output signal through R1, and the TIA amplifies it, so
a much stiffer reference narrows the bandwidth slightly (99.1 against
104.3 kHz at ff_cold with 1 mOhm instead of 100 Ohm).

The photodiode must present about 50 pF. A larger one raises the noise
above 10 kHz, where the op-amp's voltage noise drives current into it.
Every figure of this datasheet is for an ADC load of 500 pF in parallel with 10 kOhm.
A much lighter load, such as an ADC pin with no filter, leaves out_amp's
loop with less than 50 deg of phase margin. `en` is a CMOS input
referred to `vdd`, and it may be tied high.

## Model

`model/humtia.va` is a Verilog-A model of the channel with the same eight
pins as the `humtia` subcircuit, compiled by OpenVAF into
`build/humtia.osdi` by `make all`. It has no events, so it runs in AC,
noise and transient analyses alike. Load it in ngspice with `pre_osdi
build/humtia.osdi`, write `.model chan humtia` with a corner's card, and
place `N1 vdd vss en rng0 rng1 vref pd out chan`. `make model-records`
fits a card at every corner in every range, and `python3 -m model.tables`
prints it (records document, section Model records, for the figures of
one such run).

`rng0` and `rng1` are read through the same law as `en`, a tanh of the
pin against half the supply, and pick the parameters of their range.
Those of range 0 have no suffix, those of ranges 1 and 2 end in `_1` and
`_2`. `rng1` picks range 2 whatever `rng0` is, as in the circuit, so the
model takes code 10 as range 2. The circuit's code 10 has one Cf unit less
(19.1 against 21.25 pF).

The tt values below are the card of `make model-records` on 588ce2d.

| Part | Equations | Parameters, tt, ranges 0 / 1 / 2 |
|---|---|---|
| Feedback network | Rf in parallel with Cf from `pd` to `tia_out`, with `white_noise(4kT/Rf)`; Rf includes the range switch | rf 250.1 / 50.02 / 10.01 kOhm, cf 8.76 / 10.85 / 21.65 pF |
| Input | Cin from `pd` to `vss`, the op-amp's input and the wiring | cin 15.6 / 13.5 / 4.1 pF |
| TIA op-amp | a0 (1 + s/2 pi fz) / ((1 + s/2 pi f1)(1 + s/2 pi f2)), its first stage limited to slew_rate / (2 pi f1), its output to the rails | a0 15,720 / 6,688 / 2,995, f1 1.60 / 3.66 / 2.64 kHz, f2 12.6 / 9.92 / 3.24 MHz, fz above 10^16 Hz in ranges 0 and 1 (no zero in the band), 1.81 MHz in range 2 |
| TIA noise | white and 1/f voltage in series with the op-amp input, white current at `pd` | vnoise_white 1.57e-16 / 1.02e-16 / 0 V2/Hz, vnoise_flicker 6.8e-13 / 7.2e-13 / 7.5e-13 V2, inoise_white 5.9e-27 / 2.5e-26 / 8.6e-25 A2/Hz |
| out_amp | loop_error (1 + R2/R1) (1 + s/2 pi out_zero) over two pole pairs (out_f1, out_q1) and (out_f2, out_q2), the first slewing at no more than slew_rise and slew_fall; R1 and R2 from `out` to `vref`; the output limited to the rails less out_floor and out_headroom, then rout | r1 20.01 kOhm, r2 59.91 kOhm, loop_error 1.002, out_f1 712 kHz, out_q1 0.76, out_f2 719 kHz, out_q2 0.27, out_zero 295 kHz, slew_rise 0.164 V/us, slew_fall 0.144 V/us, rout 5 mOhm |
| out_amp noise | R1 with `white_noise(4kT/R1)` through R2, and white and 1/f voltage at out_amp's input, R2's noise included | out_amp_white 3.1e-16 V2/Hz, out_amp_flicker 4.4e-13 V2 |
| Enable and wake-up | a state that follows the tanh of `en` through a lag tau_wake and gates both amplifiers, the output and the pd hold; a second lag tau_kick behind it draws the charge q_wake from `pd` as the TIA wakes | tau_wake 1.30 us, tau_kick 0.49 us, q_wake 2.65 pC |
| Supply | idd_off + state (idd_on - idd_off), idd_on of the range | idd_on 282.6 / 282.6 / 333.8 uA, idd_off 0.23 nA |
| Resistor law | Rf and R1 times 1 + tc1 dT + tc2 dT2 from tnom | tc1 and tc2 zero for the compared instance |

slew_rate (20 V/us, the TIA's tail current over its Miller capacitor),
r_hold (1.5 kOhm, the pd hold), knee, pin_threshold and pin_width are
design values, and idd_off is the `supply` bench's power-down current at
tt. Every other parameter is fitted by `model/characterise.py` at each
corner, from block runs that start from the dark channel's operating
point:

- the TIA op-amp with the bias cell, the photodiode and its range's
  feedback network, with out_amp's input as 1 pF: its loaded gain up to
  5 MHz, its input admittance, a spare feedback network for Rf and Cf,
  and its input noise, to which the three noise terms are fitted with Rf
  silent, as `res_xhigh_po` is in `.noise`;
- out_amp with the bias cell at a gain of 4, its output at `vref` as in
  the dark channel: its gain up to 1.2 MHz, three times range 2's
  bandwidth, its output impedance and its input noise;
- out_amp waking with its input where 0.3 uA puts it, then overdriven
  0.6 V up and 0.95 V down: the lag to half of its swing (tau_wake), the
  charge its input pushes out as it wakes, its 20% to 80% slew rates and
  its output swing;
- the TIA waking with 0.3 uA in range 0: the charge that it leaves on Cf,
  read from the tail of `tia_out` as it decays through Rf Cf, and the lag
  that puts its peak where the block has it (q_wake adds out_amp's
  charge).

The bench then sets the model against the dark channel on transistors in
the same range: its transimpedance (as the output noise over the input
noise of one noise run), its input noise with 4kT/R of Rf and R1 added as
the `noise` bench adds them, and, in range 0, the `wakeup` deck's settling
time. The noise of Rf and R1 is part of the model, and so is out_amp's
own, which alone gives about 400 pA rms of the 630 pA that the model
gives in range 2 at tt (out_amp's terms of that card integrated by hand).

| Model against the transistors | Range 0 | Range 1 | Range 2 | Limit |
|---|---|---|---|---|
| -3 dB bandwidth | -0.50 to +0.27% | +0.65 to +0.90% | -0.39 to +0.59% | within 10% |
| Input noise, 10 Hz to 40 kHz | -3.67 to -2.41% | -1.05 to -0.68% | -2.30 to -0.64% | within 10% |
| Wake-up to 3 mV, 0.3 uA | +2.43 to +7.39% | | | within 20% |
| Wake-up overshoot | 73 to 420 mV, transistors 136 to 374 mV | | | none |

The ranges are over the five corners, from `make model-records` on
588ce2d (records document, section Model records). The CI run on
6529742, with the wire loads of the assembled macro, gives the worst of
the same rows as 0.48% (bandwidth), 3.62% (noise) and 5.00% (wake-up) in
range 0 and 0.92% and 2.30% in ranges 1 and 2. The model is 0.13 to
0.50% narrower than the transistors in range 0 and up to 0.90% wider in
range 1, and its noise is 0.6 to 3.7% low. Its density lies within 7% of
the transistors' from 10 Hz to 30 kHz at tt in range 0, and within 11% in
range 2, where it is lowest near 1 kHz, the turn from the 1/f terms to
the white ones. Its wake-up settles 2.4 to
7.4% later than the transistors', with an overshoot within 50 mV of
theirs at four corners; at ss_hot the TIA block leaves half the charge of
the other corners (1.31 pC) and the model passes its final value by 73
against 136 mV.

The model is linear between its limits and fitted dark, with `out` at
`vref`. It shows neither the THD nor out_amp's class-AB crossover, and its
range change moves Cf at once with no charge. Those stay on the transistor
records. With the output half way up, out_amp's output stage works at
another point, and the transistors' bandwidth at half of full scale (the
tables above) differs from the dark one that the model follows: at tt
79.9 against 73.6 kHz in range 0, 285.6 against 227.5 kHz in range 1 and
368.7 against 400.9 kHz in range 2. Set against the half-scale figures,
the model's bandwidth would be 8% low in range 0, 20% low in range 1 and
9% high in range 2. The model rows read the dark point alone, because one
noise run there gives both figures, and a second rest point at half of
full scale in every range would cost more than the range-0 bench did.
