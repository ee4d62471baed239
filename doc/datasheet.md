# humtia datasheet

humtia is a photodiode transimpedance channel for SKY130, made as a hard
macro for a wearable pulse-oximetry chip. It holds the photodiode cathode at
a 0.3 V reference, turns the photocurrent into a voltage with 120 dBOhm of
gain (1 uA lifts the output 1.0 V above the reference), and drives the pin
and filter of an off-chip ADC. With `en` low it draws under a nanoampere
and holds the photodiode node and the output at the reference.

The channel also has two lower ranges, 50 kOhm and 10 kOhm of Rf (106 and
92 dBOhm, 5 and 25 uA full scale), chosen by the pins `rng0` and `rng1`.
This datasheet covers range 0 (`rng0` and `rng1` low) only, because its
curves and the model that carries them are still range 0 alone. The
README has the figures of ranges 1 and 2.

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

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd | supply | 1.62 to 1.98 V | Analog supply |
| vss | ground | 0 V | Ground and substrate |
| en | input | CMOS, vdd | High for active, low for power-down |
| rng0, rng1 | input | CMOS, vdd | Range code, both low for range 0 |
| vref | input | 0.3 V | Reference, sinks or sources up to 50 uA steady and 100 uA peak in range 0 |
| pd | analog input | 0.3 V | Photodiode cathode, photocurrent flows out of this pin |
| out | analog output | 0.3 to 1.3 V | To the ADC pin and filter |

## Operating conditions

Every figure below was simulated under these conditions.

| Condition | Value |
|---|---|
| Supply | 1.62 to 1.98 V (1.8 V typical) |
| Temperature | -20 to 85 C (27 C typical) |
| Process corners | tt at 1.8 V and 27 C, ss at 1.62 V, ff at 1.98 V, each at -20 and 85 C, with the resistor and capacitor corners following the transistors' |
| Photodiode | 50 pF in parallel with 1 GOhm, photocurrent 0 to 1 uA (2 uA overload) |
| Reference | 0.3 V behind 100 Ohm |
| Enable | driven to vdd or vss behind 1 kOhm |
| Load | 500 pF in parallel with 10 kOhm, the ADC pin and filter |

## Electrical characteristics

The transistor figures come from `.ci/run` on a clean clone of commit
01c93b7 (2026-12-21), in which every channel row simulates out_amp as its
extracted netlist (capacitance only) and the other three blocks as
schematics with estimated wire loads. The model figures come from the
`model` bench in the same run, which fits the model at each corner on the
same netlists and runs the whole channel's AC itself as its reference.
Worst is over the five corners, each at its own supply.

| Figure | Condition | Typical | Worst | Limit | Source |
|---|---|---|---|---|---|
| Output above vref at 1 uA | | 0.9951 V | 0.8400 V (ff_cold) | 0.708 to 1.4125 V | transistors, extracted out_amp |
| Transimpedance | 1 kHz | 120.0 dBOhm | 118.53 dBOhm (ff_cold), 121.30 dBOhm (ss_hot) | 117 to 123 dBOhm | transistors, extracted out_amp |
| -3 dB bandwidth | 0.5 uA | 81.00 kHz | 59.97 kHz (ss_cold) | at least 40 kHz | transistors, extracted out_amp |
| Input noise | 10 Hz to 40 kHz, dark | 65.53 pA | 75.70 pA (ff_hot) | at most 120 pA | transistors, extracted out_amp, with 4kT/R of Rf and R1 added |
| Phase margin, TIA loop | 0 and 1 uA | 74.62 deg | 73.00 deg (ff_hot) | at least 50 deg | transistors, extracted out_amp |
| Phase margin, output loop | 0 and 1 uA | 65.08 deg | 56.81 deg (ff_hot) | at least 50 deg | transistors, extracted out_amp |
| Wake-up | en to 3 mV of final, 0.3 uA | 14.42 us | 18.29 us (ss_cold) | at most 50 us | transistors, extracted out_amp |
| Settling after a step | 1 uA and 2 uA overload, both ways, to 3 mV | 15.18 us | 18.12 us (ss_cold) | at most 50 us | transistors, extracted out_amp |
| Supply current, active | dark | 282.6 uA | 291.3 uA (8 mismatch samples) | at most 450 uA | transistors, extracted out_amp |
| Supply current, power-down | | 0.207 nA | 0.839 nA (ff_hot) | at most 500 nA | transistors, extracted out_amp |
| THD | 0.5 uA DC and 0.5 uA at 1 kHz, 1.62 V | -77.25 dBc | -75.17 dBc (ss_hot) | at most -55 dBc | transistors, extracted out_amp |
| Hold deviation in power-down | pd and out from vref | 1.925 mV | 3.065 mV (ss_hot) | at most 10 mV | transistors, extracted out_amp |
| vref peak current | at a mode change | 52.45 uA | 74.31 uA (ff_cold) | at most 100 uA | transistors, extracted out_amp |
| Bandwidth, model against transistors | | +0.72% | +3.62% (ff_cold) | within 10% | model |
| Input noise, model against transistors | 10 Hz to 40 kHz | -1.22% | -1.66% (ss_cold) | within 10% | model |
| Bandwidth of the model | | 81.59 kHz | 60.22 kHz (ss_cold) | at least 40 kHz | model |

The figures of the schematic (every block a schematic, `signoff sim ...
--schematic` on 22b918a) differ from the extracted ones by at most 0.3% in
bandwidth and noise. They are listed row by row in the README's results.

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
figures (the `silicon_` figures of the model bench in the same runs). They
are estimates and are not held to any limit.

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
settles within the wake-up time above (the wake-up records,
`doc/records.md`). An ADC that samples during the
wake-up must ignore the first 20 us. The model's wake-up is a first-order
lag with no overshoot, fitted to the same settling time.

With `en` low, `out` stays at 30 to 38 mV while the supply ramps, until
the supply passes 0.7 to 1.0 V. It then reaches `vref` as the output hold
closes, and stays within 10 mV of it once the supply is above 1.14 V at
tt, ss_cold and ff_hot (the power-on records, `doc/records.md`).

![Power-on](plots/power_on.png)

In power-down the photodiode node and the output are held at `vref`
through switches, within 3.1 mV at every corner, and the ADC load draws
its 30 uA through the output hold from `vref`.

## Using humtia

The reference must source and sink 50 uA steadily and 100 uA for about a
microsecond at a mode change. In power-down it carries the ADC load's
0.3 V over 10 kOhm through the output hold, and when active the current of
R1 and R2 (up to 12.5 uA at full scale). The peak comes at the mode
changes, mostly from out_amp's output hold and its stages waking, and is
74.3 uA at ff_cold.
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
