# humtia datasheet

humtia is a photodiode transimpedance channel for SKY130, made as a hard
macro for a wearable pulse-oximetry chip. It holds the photodiode cathode at
a 0.3 V reference, turns the photocurrent into a voltage with 120 dBOhm of
gain (1 uA lifts the output 1.0 V above the reference), and drives the pin
and filter of an off-chip ADC. With `en` low it draws under a nanoampere
and holds the photodiode node and the output at the reference.

The channel also has two lower ranges for brighter light, chosen by the
pins `rng0` and `rng1` (see Ranges). The electrical characteristics cover
all three ranges, while the curves and the model are still range 0 alone.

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
rail into 10 kOhm. It is drawn in 258.3 x 178.0 um, and the other three
blocks are drawn too.

A constant-gm bias cell feeds both amplifiers and sequences power-down.
When `en` falls, `sleep` holds `pd` to `vref` with a switch in the TIA and
stops the TIA at once, and about 20 us later `sleep_late` stops out_amp
and the bias and closes a switch from `out` to `vref`. At wake-up the pd
hold opens only once the TIA input pair conducts, and a latch in out_amp
brings its output stage up in order.

![out_amp layout](plots/out_amp_layout.png)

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

Every figure in this section comes from one run of the whole sign-off,
`signoff run signoff/humtia.toml -j 3`, on commit cfebc5d on 2026-12-21
from 14:08 to 14:48 UTC. Its circuits are those that CI signed off on
ace397d, and every block is simulated as its extracted netlist
(capacitance only). Worst is over the five corners, each at its own
supply, and each limit is the one that the sign-off row holds. The tables
are printed by `python3 doc/range_tables.py RUN` from the run's
`report.json`, which holds each row's status and worst figure, and the
`spec/values.csv` beside it, which holds every corner's figure. The
dynamic range is full scale over the rms input noise from 10 Hz to
40 kHz, and its limit follows from the noise limit. The active supply
current is limited at tt alone, and its worst corner is read from the
`supply` bench's printout at every corner of the same run.

The run ended SIGNOFF FAIL, with 38 of its 39 binding rows met and the
three planted faults caught. The failed row is `thd_mismatch`: in three of
its eight samples ngspice ended with exit code -15 at 14:21 UTC, a few
seconds after it started, because a `pkill ngspice` that stopped another
set of runs on the same machine ended them too, so they gave no figure. The eight samples were then run alone on the
same commit (`signoff sim signoff/humtia.toml thd --corner tt --at
vdd=1.62 --samples 8 -j 3`, 14:48 to 14:51 UTC) and all met the row, and
the five that had finished in the full run gave the same figures.

### Range 0

| Figure | Condition | tt | Worst | Limit |
|---|---|---|---|---|
| Output above vref at full scale | 1 uA | 0.9951 V | 0.8400 V (ff_cold), 1.1554 V (ss_hot) | 0.708 to 1.4125 V |
| Transimpedance | 1 kHz | 120.00 dBOhm | 118.53 dBOhm (ff_cold), 121.30 dBOhm (ss_hot) | 117 to 123 dBOhm |
| -3 dB bandwidth | 0.5 uA | 79.9 kHz | 59.3 kHz (ss_cold) | at least 40 kHz |
| Input noise | 10 Hz to 40 kHz, dark | 67.8 pA | 77.8 pA (ff_hot) | at most 120 pA |
| Dynamic range | 1 uA full scale over the rms noise | 83.4 dB | 82.2 dB (ff_hot) | at least 78.4 dB, from the noise limit |
| Phase margin, TIA loop | 0 and 1 uA | 78.1 deg | 75.1 deg (ff_cold) | at least 50 deg |
| Phase margin, output loop | 0 and 1 uA | 64.6 deg | 56.2 deg (ff_hot) | at least 50 deg |
| Wake-up | en to 3 mV of final, 0.3 uA | 14.96 us | 19.73 us (ss_cold) | at most 50 us |
| Settling after a step | 1 uA and 2 uA overload, both ways, to 3 mV | 14.79 us | 17.87 us (ss_cold) | at most 50 us |
| THD | 0.5 uA DC and 0.5 uA at 1 kHz, 1.62 V | -77.49 dBc | -75.40 dBc (ss_hot) | at most -55 dBc |
| Hold in power-down | pd and out from vref, 1 uA | 1.925 mV | 3.065 mV (ss_hot) | at most 10 mV |
| vref peak current | at a mode change, 1 uA | 42.2 uA | 60.5 uA (ff_cold) | at most 100 uA |
| Supply current, active | dark | 282.6 uA | 383.3 uA (ff_hot) | at most 450 uA at tt |
| Supply current, power-down |  | 0.231 nA | 0.710 nA (ff_hot) | at most 500 nA |

### Range 1

| Figure | Condition | tt | Worst | Limit |
|---|---|---|---|---|
| Transimpedance | 1 kHz | 106.02 dBOhm | 104.55 dBOhm (ff_cold), 107.33 dBOhm (ss_hot) | 103.02 to 109.02 dBOhm |
| -3 dB bandwidth | 2.5 uA | 285.6 kHz | 200.2 kHz (ss_cold) | at least 40 kHz |
| Input noise | 10 Hz to 40 kHz, dark | 169.6 pA | 201.2 pA (ff_hot) | at most 300 pA |
| Dynamic range | 5 uA full scale over the rms noise | 89.4 dB | 87.9 dB (ff_hot) | at least 84.4 dB, from the noise limit |
| Phase margin, TIA loop | 0 and 5 uA | 67.5 deg | 64.5 deg (ff_cold) | at least 50 deg |
| THD | 2.5 uA DC and 2.5 uA at 1 kHz, 1.62 V | -76.52 dBc | -73.92 dBc (ss_hot) | at most -55 dBc |
| Hold in power-down | pd and out from vref, 5 uA | 1.925 mV | 3.065 mV (ss_hot) | at most 10 mV |
| vref peak current | at a mode change, 5 uA | 42.5 uA | 57.2 uA (ff_cold) | at most 100 uA |
| Supply current, active | dark | 282.6 uA | 383.3 uA (ff_hot) | at most 450 uA at tt |
| Supply current, power-down |  | 0.232 nA | 0.707 nA (ff_hot) | at most 500 nA |

### Range 2

| Figure | Condition | tt | Worst | Limit |
|---|---|---|---|---|
| Transimpedance | 1 kHz | 92.04 dBOhm | 90.57 dBOhm (ff_cold), 93.35 dBOhm (ss_hot) | 89.04 to 95.04 dBOhm |
| -3 dB bandwidth | 12.5 uA | 368.7 kHz | 286.9 kHz (ss_cold) | at least 40 kHz |
| Input noise | 10 Hz to 40 kHz, dark | 639.2 pA | 767.5 pA (ff_hot) | at most 1200 pA |
| Dynamic range | 25 uA full scale over the rms noise | 91.8 dB | 90.3 dB (ff_hot) | at least 86.4 dB, from the noise limit |
| Phase margin, TIA loop | 0 and 25 uA | 97.0 deg | 92.5 deg (ff_cold) | at least 50 deg |
| THD | 12.5 uA DC and 12.5 uA at 1 kHz, 1.62 V | -75.63 dBc | -71.59 dBc (ss_cold) | at most -55 dBc |
| Hold in power-down | pd and out from vref, 25 uA | 1.925 mV | 3.065 mV (ss_hot) | at most 10 mV |
| vref peak current | at a mode change, 25 uA | 54.3 uA | 54.4 uA (ss_cold) | at most 100 uA |
| Supply current, active | dark | 333.8 uA | 453.2 uA (ff_hot) | at most 450 uA at tt |
| Supply current, power-down |  | 0.232 nA | 0.700 nA (ff_hot) | at most 500 nA |

The lower ranges have more input noise but a wider dynamic range,
because their noise grows less than their full scale. Range 2
draws slightly more than 450 uA at ff_hot, a corner at which the
specification sets no limit on the active current. The wake-up and the
steps of ranges 1 and 2 are in the Records (Ranges 1 and 2): both ranges
wake within 9 us and settle within 17.6 us of a full-scale step or an
overload.

### Over mismatch

Range 0 over 8 fixed-seed mismatch samples at tt, from the same run.

| Figure | Least | Greatest | Limit |
|---|---|---|---|
| Supply current, active | 271.4 uA (sample 8) | 313.8 uA (sample 2) | at most 450 uA |
| Wake-up | 14.78 us (sample 1) | 15.27 us (sample 3) | at most 50 us |
| THD at 1.62 V | no figure (3 of 8 runs gave no value) | | at most -55 dBc |
| Hold in power-down | 1.923 mV (sample 2) | 1.929 mV (sample 8) | at most 10 mV |
| vref peak current | 42.1 uA (sample 6) | 42.8 uA (sample 2) | at most 100 uA |

The THD samples, run alone as above, gave -78.50 to -76.91 dBc (sample 3).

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
makes the four changes below, 100 us apart. From the same sign-off run:

| Figure | Condition | tt | Worst | Limit |
|---|---|---|---|---|
| Range change settling | 00 to 01 and back at 0.8 uA, 01 to 11 and back at 4 uA, to 3 mV | 11.37 us | 15.19 us (ss_hot) | at most 50 us |
| vref peak current | at a range change | 27.7 uA | 30.9 uA (ff_cold) | at most 100 uA |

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

The curves come from the long records (`doc/records.md`, which names each
run), the model's from commit b531233 and the transistors' from `make
sweeps` on commit 16cae08, and are drawn by `make plots`.

The frequency response of the model lies over the transistors' to within
4% in bandwidth at every corner. Above the bandwidth the TIA loop and
out_amp's pole pair act together, and at tt the model's response is 42 dB
down at 1 MHz and 112 dB down at 10 MHz.

![Frequency response](plots/response.png)

The input noise is flat near 300 fA/rtHz from 1 to 20 kHz at tt, which is
mostly the thermal noise of Rf. Below 100 Hz the 1/f noise of the TIA pair
rises, and above 20 kHz the op-amp's voltage noise across the 63 pF at the
input does. The model's dashed lines follow both.

![Noise spectrum](plots/noise.png)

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
figures (the `silicon_` figures of the Records, Model records, from
commit b531233). They are estimates and are not held to any limit.

| Corner | Temperature | Transimpedance | Bandwidth | Input noise |
|---|---|---|---|---|
| tt | 27 C | 120.00 dBOhm | 82.04 kHz | 64.86 pA |
| ss_cold | -20 C | 121.24 dBOhm | 53.41 kHz | 55.28 pA |
| ss_hot | 85 C | 120.99 dBOhm | 72.88 kHz | 70.66 pA |
| ff_cold | -20 C | 118.77 dBOhm | 96.37 kHz | 61.54 pA |
| ff_hot | 85 C | 118.60 dBOhm | 119.47 kHz | 79.64 pA |

Every figure still meets the specification's limits. The transimpedance
moves by about 0.3 dB at most, because R1 follows Rf and the gain of
out_amp falls as Rf rises. The bandwidth follows 1/Rf, 11% lower at -20 C
and 15 to 19% higher at 85 C.

## Wake-up, power-on and power-down

After `en` rises, `out` does not approach its final value from below. It
first passes it by 0.25 V at tt (0.23 V at ss_cold, 0.34 V at ff_hot),
2.7 to 6.7 us after `en` rises, while the TIA and out_amp come up, and then
settles within the wake-up time above (Records, Wake-up and power-on
waveforms). An ADC that samples during the
wake-up must ignore the first 20 us. The model's wake-up is a first-order
lag with no overshoot, fitted to the same settling time.

With `en` low, `out` stays at 30 to 38 mV while the supply ramps, until
the supply passes 0.7 to 1.0 V. It then reaches `vref` as the output hold
closes, and stays within 10 mV of it once the supply is above 1.14 V at
tt, ss_cold and ff_hot (the same records).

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
above 10 kHz, where the op-amp's voltage noise drives current into it. The ADC filter
may be up to 500 pF in parallel with 10 kOhm. `en` is a CMOS input
referred to `vdd`, and it may be tied high.

## Model

`model/humtia.va` is a Verilog-A model of the channel with the same six
pins, compiled by OpenVAF into `build/humtia.osdi` by `make all`. It has no
events. Load it in ngspice with `pre_osdi build/humtia.osdi` (or signoff's
`osdi` key) and write `.model chan humtia` with the parameters below and
`N1 vdd vss en vref pd out chan`.

| Part | Equations | Parameters, tt values |
|---|---|---|
| Feedback network | Rf in parallel with Cf from `pd` to `tia_out`, Rf with `white_noise(4kT/Rf)` | rf 250.07 kOhm, cf 8.51 pF |
| Input | Cin from `pd` to `vss`, the op-amp input and wiring | cin 3.89 pF |
| TIA op-amp | a0 / ((1 + s/2 pi f1)(1 + s/2 pi f2)), first stage limited to slew_rate / (2 pi f1), output limited at the rails | a0 17,699, f1 1.478 kHz, f2 13.93 MHz |
| Amplifier noise | white and 1/f voltage in series with the op-amp input, white current at `pd` | en_white 1.72e-16 V2/Hz, en_flicker 1.12e-12 V2, in_white 1.1e-26 A2/Hz |
| out_amp | loop_error (1 + R2/R1) / (1 + s/(q w0) + s2/w0^2), R1 with `white_noise(4kT/R1)`, R1 and R2 from `out` to `vref`, output limited to the rails less out_floor and out_headroom, then rout | r1 20.01 kOhm, r2 59.91 kOhm, loop_error 1.0013, fo 314.6 kHz, q 0.817, rout 0.39 Ohm |
| Enable | a state that follows a tanh of `en` against half the supply through a first-order lag, gating the TIA and the output, and releasing the pd hold | tau_wake 2.63 us |
| Supply | idd_off + state (idd_on - idd_off) | idd_on 282.6 uA, idd_off 0.21 nA |
| Resistor law | Rf and R1 times 1 + tc1 dT + tc2 dT2 from tnom | tc1 and tc2 zero for the compared instance |

slew_rate (20 V/us, the TIA's tail current over its Miller capacitor),
r_hold (1.5 kOhm, the pd hold), knee, en_threshold and en_width are
design values, not fitted. Every other parameter is fitted at each corner
by `model/characterise.py` from block runs: the TIA with the bias cell and
the photodiode (its loaded gain, input admittance and feedback network),
out_amp with the bias cell at the output level that the TIA gives at
0.5 uA (its gain, output impedance, and its swing from an overdrive both
ways), the supply and wake-up runs of the channel, and the channel's noise,
to which only the amplifier terms are fitted after the same 4kT/R addition
that the `noise` bench makes.

The model is linear between its limits, so it shows neither the THD nor
the class-AB crossover of out_amp, and its wake-up has no overshoot. Those
stay on the transistor records.
