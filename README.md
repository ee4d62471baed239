# humtia

humtia is a photodiode transimpedance channel for SKY130, built as a hard
macro for a wearable pulse-oximetry chip. It holds a photodiode at a 0.3 V
reference, turns its photocurrent into a voltage with 120 dBOhm of gain over
more than 40 kHz, and drives the pin and filter of an off-chip ADC. It can
power down, holding the photodiode node and the output at the reference, and
it returns from enable to a settled output in a defined time.

```
                         +---------------------------+
                         | tia_feedback (pd, tia_out)|
                         | Rf 250k xhigh_po || Cf    |
                         +---------------------------+
                           |                       |
  pd   o-------------------+----(-)\               |
 (50 pF || 1 G, Iph)            tia_opamp >--------+-- tia_out --(+)\
  vref o------------------------(+)/ (with pd hold)                 out_amp x4 >--o out
                                                     vref -- R1/R2 -(-)/ (drawn core) (500 pF || 10 k)
  en   o--> bias (constant-gm, start-up, power-down sequence) --> vbp, vbn, sleep, wake, sleep_late, wake_late
```

A two-stage Miller op-amp with a 2000 um2 PMOS input pair and a 250 kOhm
`res_xhigh_po` feedback resistor forms the transimpedance stage. A
three-stage output amplifier with AC-boosting compensation and a class-AB
output adds a gain of 4, so 1 uA of photocurrent lifts the output 1.0 V above
the reference. Its R1 uses the same resistor unit as Rf, so the two sheets'
spreads partly cancel in the product. A constant-gm bias feeds both
amplifiers and sequences power-down: when `en` falls, `sleep` holds `pd` (a
switch in tia_opamp from its inverting to its non-inverting input) and stops
the TIA at once, and `sleep_late`, about 20 us later, stops the output
amplifier and the bias and closes the output hold. At wake-up the pd hold
opens only once the TIA input pair conducts, and a latch in out_amp brings
its output stage up in order, so that neither the output nor the vref
source sees a large step.

## Ranges

A pulse-oximetry receiver reads a dim finger and bright ambient light with
the same ADC, so the channel has three transimpedance ranges. The range is
chosen inside the TIA, where Rf sets the noise, and every range gives the
same 1.0 V above `vref` at its own full scale, so out_amp, the output swing
and the ADC load stay as they are.

| rng1 | rng0 | Range | Rf | Transimpedance | Full scale | Overload |
|---|---|---|---|---|---|---|
| 0 | 0 | 0 | 250 kOhm | 120.0 dBOhm | 1 uA | 2 uA |
| 0 | 1 | 1 | 50 kOhm | 106.02 dBOhm | 5 uA | 10 uA |
| 1 | 1 | 2 | 10 kOhm | 92.04 dBOhm | 25 uA | 50 uA |

The code is a thermometer, so each pin drives its own switches and no logic
is needed. Rf stays one string of 25 units. In range 1 an NMOS switch
(5 x 20 / 0.15 um) shorts the 20 units between the tap five units from `pd`
and `tia_out`, and in range 2 a second one (10 x 20 / 0.15 um) shorts the
24 units from the tap one unit from `pd`. A switch thus sits at the output
end of the units that it shorts and never on `pd`, and carries the
photocurrent of its own range. Its resistance (about 27 and 14 Ohm at ss_hot,
scaled from a hand-run deck of one 50 um device at 0.55 V) adds to Rf, and
because it moves with the level of `tia_out` it was sized for THD rather
than for the gain. Range 1 adds one 2.125 pF Cf unit and range 2 five more
(21.25 pF in all), which keeps the feedback zero of 10 kOhm below the TIA
loop crossover. Each group is switched at its `tia_out` end, and while it is
out its free plate is held at `vref`, so switching it in puts no step of
charge onto `pd`.

tia_opamp takes both pins. `rng1` adds 60 uA of stage-2 load, so that the
drive device keeps its gm while the output sources 25 uA, and 8.2 pF of
Miller capacitance, which holds the loop crossover near 3 MHz against the
larger Cf. Both plates of that capacitor are switched and held at `vref`
while it is out, because one plate held alone would load stage 1 or the
output in range 0. `rng0` adds a second `pd` hold of about 200 Ohm for the
5 and 25 uA of full scale in power-down. It is driven by `sleep` rather
than by the hold gate, so it opens as soon as `en` rises and the TIA's
wake-up charge still reaches `vref` through the narrow hold alone, as in
range 0.

Code 10 is not a valid range. It gives Rf of about 10 kOhm with the range 2
Cf units and Miller capacitance but not the range 1 Cf unit or the second
hold, and its TIA loop is stable (see the records of `make ranges`).

Every channel bench takes a deck parameter `range` (0 by default, so the
specification's rows stay in range 0), which sets the pins through the
shared set-up in `bench/fixtures.spice` and scales the bench's
photocurrents to the range's full scale. A row reads other ranges through
`at = {range = [1, 2]}`. The `noise` bench adds 4kT/R for the silent
`res_xhigh_po` with the range's own Rf (25, 5 or 1 spare units) and
out_amp's own R1 (two spare units, 20 kOhm in every range), and refers R1
through R2 from six spare `res_high_po` units. The `range_change` bench
powers up at code 01 and steps it to 00 and back at 0.8 uA, then, at 4 uA,
to 11 and back, 100 us apart.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd | supply | 1.62 to 1.98 V | Analog supply |
| vss | ground | 0 V | Ground and substrate |
| en | input | CMOS, vdd | High for active, low for power-down |
| rng0, rng1 | input | CMOS, vdd | Range code (see Ranges) |
| vref | input | 0.3 V | Reference; sinks or sources up to 80 uA steady (range 2 in power-down at overload) and 100 uA peak |
| pd | analog input | 0.3 V | Photodiode cathode; photocurrent flows out of this pin |
| out | analog output | 0.3 to 1.3 V | To the ADC pin and filter |

## Drawn core

out_amp is the drawn core. `layout/out_amp.py` draws it with `klayout.db`
into `build/gds/out_amp.gds` (`make all` writes it, and it is never
committed), as 258.3 x 178.0 um of device rows with the MIM capacitors in a
column beside them. The KLayout deck allows no device edge under a MIM
plate, so the capacitors cannot sit over the transistors.

![out_amp layout](doc/plots/out_amp_layout.png)

| Group | Drawn as |
|---|---|
| Input pair XM1pa, XM1na, XM1nb, XM1pb | 40 fingers of 15/2 um on one diffusion, common centroid ABBA with a dummy at each end, in an n-well of its own on `tail` |
| Sinks XMsink_p, XMsink_n and diode XMsb_n | One finger an island, interleaved as PNPNPNP BB NPNPNPN with a dummy at each end |
| Load mirror XMld_d, XMld_o | Side by side, same orientation |
| R1, R2 and the other resistors | Rows of equal units, with a dummy unit at each end of R1 and of R2 |
| Cm, Ca | Four MIM strips of 32.5 x 130 um (top plate on `n1`) and two units of 25 x 50 um (top plate on `boost`) |
| Output devices XMp, XMn and the hold XShold | Next to the 3 um `out` trunk on met3 |

Every dummy has all of its terminals on one net. Every pin and every
internal net that a bench probes is labelled on metal in the top cell, and
`vss` is the one net on the substrate. `signoff run signoff/out_amp.toml`
runs the kit's KLayout deck and Magic's full rules, matches the layout to
`spice/out_amp.spice` with netgen, extracts it with capacitance only, and
holds its loop on the block alone (`out_amp_loop`: the amplifier at a gain
of 4 fed by the bias block and from 100 Ohm like `tia_out`, into 500 pF and
10 kOhm, with Tian's probe between `fb` and `inn` at 0 and at 0.25 V of
input above `vref`). In the channel configuration out_amp has its layout
key, so every channel row simulates the extracted core while the other
blocks stay schematics with estimated wire loads between them. Each finger
is a device in the extracted netlist, so out_amp has 160 transistors there,
dummies included, against 42 transistor instances (80 counting `m`) in its
schematic.

## Model

`model/humtia.va` is a Verilog-A model of the whole channel in range 0,
with the six pins of the channel before the ranges (no `rng0` or `rng1`)
and no events, compiled by OpenVAF. It holds Rf and Cf with Rf's
thermal noise, the input capacitance, the TIA op-amp as a gain and two
poles, out_amp as a gain with its closed-loop pole pair and R1's thermal
noise, the output limits and resistance, the supply currents, and an enable
state that follows `en` through a first-order lag. The `model` bench
(`model/characterise.py`) fits it at each corner from block runs of the
TIA, of out_amp at the TIA's output level, of the supply and wake-up, and
of the channel's noise, then runs the whole channel's AC itself and the
model beside it. It prints `bw_error_pct`, the model's noise against the
transistors', and the model's own bandwidth, wake-up and its figures with
the kit's `res_xhigh_po` temperature law restored. The datasheet
(`doc/datasheet.md`) has its parameters, and `doc/records.md` the long
records that it carries. The model bench drives `rng0` and `rng1` low in
its block and channel runs and refuses to run in another range; the
model's ranges are on the pending list.

## Results

Each channel row has two figures. The schematic ones come from
`signoff sim signoff/humtia.toml function ac noise tia_loop out_loop
startup bias wakeup supply thd step range_change --schematic` on the tree
of commit 3d59da6 (2026-12-21, 11 min on 8 cores), every block a
schematic. The extracted ones come from `.ci/run` on a clean clone of
commit 8b26edd with an empty HOME (2026-12-21, 30 min 34 s on 8 cores,
see CI time), whose `signoff run signoff/humtia.toml`
simulates out_amp as its extracted netlist and ended SIGNOFF PASS, as did
`signoff run signoff/out_amp.toml`. signoff marks a row "on the schematic"
whenever any block of the run is a schematic, so its own status column
says so for both runs. Worst figures are over the five corners tt,
ss_cold, ss_hot, ff_cold and ff_hot at each corner's supply, and the
mismatch rows are over 8 fixed-seed samples at tt. Every row here is in
range 0. The rows from `vref_peak` on are the project's own. The three
model rows come from the `model` bench (see Model) in the same CI run,
which simulates the same netlists, so they have no schematic column.

| Row | Limit | Unit | Schematic tt | Schematic worst | Extracted tt | Extracted worst | Status |
|---|---|---|---|---|---|---|---|
| Output above the reference for 1 uA full scale, at typical (`function_typical`) | 0.708 to 1.4125 | V | 0.9951 | 0.9951 (tt) | 0.9951 | 0.9951 (tt) | met |
| Output above the reference for 1 uA full scale (`function`) | 0.708 to 1.4125 | V | 0.9951 | 0.8400 (ff_cold) | 0.9951 | 0.8400 (ff_cold) | met |
| Transimpedance at 1 kHz, untrimmed (`transimpedance`) | 117 to 123 | dBOhm | 120.0 | 118.53 (ff_cold) | 120.0 | 118.53 (ff_cold) | met |
| -3 dB bandwidth into 500 pF and 10 kOhm (`bandwidth`) | at least 40 | kHz | 81.53 | 60.30 (ss_cold) | 81.61 | 60.38 (ss_cold) | met |
| Input-referred noise from 10 Hz to 40 kHz (`noise`) | at most 120 | pA | 66.98 | 76.91 (ff_hot) | 66.94 | 76.94 (ff_hot) | met |
| Phase margin of the transimpedance loop (`tia_phase_margin`) | at least 50 | deg | 78.57 | 76.11 (ff_cold) | 78.38 | 75.89 (ff_cold) | met |
| Phase margin of the output amplifier loop (`output_phase_margin`) | at least 50 | deg | 65.27 | 56.81 (ff_hot) | 65.07 | 56.80 (ff_hot) | met |
| Output above the reference for 0.3 uA after a slow supply ramp (`startup_output`) | 212.4 to 423.7 | mV | 295.9 | 249.9 (ff_cold) | 295.9 | 249.9 (ff_cold) | met |
| Supply current after a slow supply ramp over that after a fast one (`startup_bias`) | 0.95 to 1.05 | | 1.000 | 1.000 (all) | 1.000 | 1.000 (all) | met |
| Enable to within 3 mV of final output, 0.3 uA input (`wakeup`) | at most 50 | us | 13.97 | 18.35 (ss_cold) | 13.96 | 18.29 (ss_cold) | met |
| Supply current, active, no photocurrent (`supply_active`) | at most 450 | uA | 276.6 | 276.6 (tt only) | 282.6 | 282.6 (tt only) | met |
| Supply current in power-down (`supply_powerdown`) | at most 500 | nA | 0.174 | 1.040 (ff_hot) | 0.230 | 0.953 (ff_hot) | met |
| THD, 0.5 uA DC plus 0.5 uA 1 kHz sine, 1.62 V supply (`thd`) | at most -55 | dBc | -77.25 | -75.32 (ss_hot) | -77.25 | -75.17 (ss_hot) | met |
| THD stretch goal, same conditions (`thd_stretch`) | at most -70 | dBc | -77.25 | -75.32 (ss_hot) | -77.25 | -75.17 (ss_hot) | met (stretch) |
| Supply current, active, over mismatch (`supply_active_mismatch`) | at most 450 | uA | 8 samples | 288.9 (sample 4) | 8 samples | 301.2 (sample 4) | met |
| THD at 1.62 V over mismatch (`thd_mismatch`) | at most -55 | dBc | 8 samples | -76.42 (sample 2) | 8 samples | -76.18 (sample 2) | met |
| Model -3 dB bandwidth against the transistors (`model_bandwidth`) | at most 10 | % | | | 0.78 | 3.98 (ff_cold) | met |
| Peak current into or out of vref at a mode change (`vref_peak`) | at most 100 | uA | 54.00 | 75.64 (ff_cold) | 55.68 | 78.76 (ff_cold) | met |
| Larger settled deviation of pd or out from vref in power-down (`hold`) | at most 10 | mV | 1.925 | 3.065 (ss_hot) | 1.925 | 3.065 (ss_hot) | met |
| Bias current at 1.98 V over that at 1.62 V (`bias_line`) | 0.95 to 1.05 | | 1.013 | 1.014 (ss_cold) | 1.013 | 1.014 (ss_cold) | met |
| Largest sag of sleep_late below vdd over 2 ms of power-down (`relapse`) | at most 100 | mV | 0.005 | 0.005 (ff_hot) | 0.001 | 0.010 (ff_cold) | met |
| Output deviation from vref after a 1 ms supply ramp with en low (`lowen_hold`) | at most 10 | mV | 1.924 | 3.064 (ss_hot) | 1.924 | 3.064 (ss_hot) | met |
| Longest settling to 3 mV over steps of 1 uA and of a 2 uA overload, each way (`step`) | at most 50 | us | 15.19 | 18.25 (ss_cold) | 15.17 | 18.09 (ss_cold) | met |
| Wake-up settling over mismatch (`wakeup_mismatch`) | at most 50 | us | 8 samples | 14.36 (sample 6) | 8 samples | 14.27 (sample 6) | met |
| Hold deviation over mismatch (`hold_mismatch`) | at most 10 | mV | 8 samples | 1.933 (sample 3) | 8 samples | 1.925 (sample 4) | met |
| vref peak over mismatch (`vref_peak_mismatch`) | at most 100 | uA | 8 samples | 54.46 (sample 4) | 8 samples | 56.14 (sample 4) | met |
| Model input noise, 10 Hz to 40 kHz, against the transistors' with Rf and R1 added (`model_noise`) | at most 10 | % | | | 1.31 | 1.73 (ss_cold) | met |
| The model's own -3 dB bandwidth (`model_own_bandwidth`) | at least 40 | kHz | | | 82.25 | 60.51 (ss_cold) | met |

The ranges added devices to the TIA and its feedback network, so several
range 0 figures moved from those of the circuit before them (the CI run
on 01c93b7): the TIA margin rose from 74.62 to 78.38 degrees and the
vref peak from 52.45 to 55.68 uA at tt, noise at ff_hot from 75.70 to
76.94 pA. The design failures (Ranges) give the cause, the idle range Cf
on `pd`.

### Range rows

Ranges 1 and 2 have rows of the project's own, read through `at = {range
= [1, 2]}` at every corner, from the same two runs. A tt column gives
range 1 and range 2 side by side, and the worst names its corner and
range. `range_change` steps the code itself, so its two rows take no
range.

| Row | Limit | Unit | Schematic tt (1 / 2) | Schematic worst | Extracted tt (1 / 2) | Extracted worst | Status |
|---|---|---|---|---|---|---|---|
| Transimpedance at 1 kHz against 106.02 and 92.04 dBOhm (`range_transimpedance`) | -3 to +3 | dB | 0.002 / 0.002 | -1.47 (ff_cold, 2) | 0.002 / 0.003 | -1.47 (ff_cold, 2) | met |
| -3 dB bandwidth (`range_bandwidth`) | at least 40 | kHz | 281.8 / 360.9 | 196.7 (ss_cold, 1) | 282.1 / 360.6 | 198.5 (ss_cold, 1) | met |
| TIA loop phase margin at 0 and full scale (`range_tia_phase_margin`) | at least 50 | deg | 67.94 / 96.91 | 65.47 (ff_cold, 1) | 67.78 / 96.84 | 65.28 (ff_cold, 1) | met |
| Input noise, 10 Hz to 40 kHz, range 1 (`range1_noise`) | at most 300 | pA | 169.6 | 200.9 (ff_hot) | 169.2 | 200.9 (ff_hot) | met |
| Input noise, 10 Hz to 40 kHz, range 2 (`range2_noise`) | at most 1200 | pA | 642.5 | 768.3 (ff_hot) | 639.3 | 767.8 (ff_hot) | met |
| THD at 1.62 V, half of full scale DC plus half of full scale at 1 kHz (`range_thd`) | at most -55 | dBc | -76.54 / -75.65 | -71.78 (ss_cold, 2) | -76.39 / -75.47 | -71.55 (ss_cold, 2) | met |
| Hold of pd and out in power-down at full scale (`range_hold`) | at most 10 | mV | 1.925 / 2.190 | 3.467 (ss_hot, 2) | 1.925 / 2.190 | 3.467 (ss_hot, 2) | met |
| vref peak at a mode change at full scale (`range_vref_peak`) | at most 100 | uA | 50.80 / 58.53 | 73.14 (ss_hot, 2) | 52.42 / 54.71 | 74.10 (ff_cold, 1) | met |
| Supply current, active, no photocurrent, range 2 (`range_supply_active`) | at most 450 | uA | 327.8 | 327.8 (tt only) | 333.8 | 333.8 (tt only) | met |
| Supply current in power-down (`range_supply_powerdown`) | at most 500 | nA | 0.174 / 0.176 | 1.038 (ff_hot, 1) | 0.231 / 0.232 | 0.950 (ff_hot, 1) | met |
| Range change to 3 mV, 00 to 01 and back at 0.8 uA, 01 to 11 and back at 4 uA (`range_change_settling`) | at most 50 | us | 11.13 | 14.90 (ss_hot) | 11.13 | 14.91 (ss_hot) | met |
| vref peak at a range change (`range_change_vref_peak`) | at most 100 | uA | 24.05 | 27.47 (ff_hot) | 24.08 | 27.45 (ff_hot) | met |

The wake-up and steps of ranges 1 and 2 and the loop at code 10 are
`make ranges`, recorded in `doc/records.md`: every run met the limits of
range 0's rows, with wake-up in at most 8.5 us, settling after a step or an
overload in at most 18.1 us, and at least 90 degrees at code 10.

The drawn core on its own, from the same `.ci/run` (`signoff run signoff/out_amp.toml`, SIGNOFF PASS):

| Check of `signoff/out_amp.toml` | Result |
|---|---|
| KLayout deck and Magic's full rules (`drc`) | no error in either |
| LVS against `spice/out_amp.spice` (`lvs`) | match |
| Extraction, capacitance only (`pex`) | 3,343 fF of wiring capacitance, 45,977 um2 |
| Phase margin of out_amp alone at a gain of 4 (`out_amp_phase_margin`, at least 50 deg) | 66.82 deg at tt, worst 60.78 deg at ff_hot, best 71.86 deg at ss_cold |

### Planted faults

| Fault | Slip | Caught by |
|---|---|---|
| `fault_startup_left_on` | The bias cell's start-up sense device has its gate on vss instead of vbn, so the start-up pull-down on vbp never turns off | `spec:bias_line` (2.03 at tt against at most 1.05, `signoff sim` of the patched copy, and 1.86 to 2.24 over the corners in the CI run) |
| `fault_range_pins` | The two range switches take each other's pin, so rng1 drives the switch at the tap five units from pd and rng0 the one at the tap one unit from pd | `spec:range_transimpedance` (range 1 reads about 92 instead of 106 dBOhm: -15.45 dB at ff_cold, 5 of the 10 corner and range pairs outside, in the CI run) |
| `r1_dummy_tie` | The tie of R1's left dummy is drawn on the wrong side, so its vss riser crosses both pads of XR1a | `lvs` of out_amp (fb shorted to vss) |
| `fault_model_circuit` | The four Cf units that every range uses are drawn at twice their area, so Cf in range 0 is 17 pF | `spec:bandwidth` (29.63 kHz at ss_cold, and 3 of the 5 corners under 40 kHz, in the CI run). The model is fitted to the faulted circuit and moves with it: the `model` bench on a patched copy of 16cae08 gives 38.55 kHz at tt and 29.57 kHz at ss_cold against the transistors' 38.52 and 29.56 kHz, so `model_bandwidth` stays met (0.09 and 0.02%) while `model_own_bandwidth` fails too |

### CI time

`.ci/run` on a clean clone of commit 8b26edd with an empty HOME ran from
07:26:03 to 07:56:37 UTC on 2026-12-21, 30 min 34 s on 8 cores, with
217 min of processor time, and ended SIGNOFF PASS for both
configurations. Later commits changed documents only. `report.json` gives
one time a check (spec 1,589 s and faults 137 s of wall time for the
channel), not a bench, so each bench's processor time below is the sum
over its runs of the time from the first to the last file that the run
wrote in its folder. Each run is one single-threaded ngspice, so that
is its processor time. The benches add up to 207 min, and the faults,
out_amp's own configuration, pytest and the builds make up the rest.

| Bench | Runs | Processor time (min) | Each run (s) | Of which ranges 1 and 2 (min) |
|---|---|---|---|---|
| `function` | 23 | 32.0 | 83 | 15.1 |
| `wakeup` | 13 | 27.2 | 125 | |
| `thd` | 23 | 24.5 | 64 | 10.7 |
| `model` | 5 | 23.8 | 286 | |
| `startup` | 5 | 23.0 | 276 | |
| `supply` | 23 | 17.7 | 46 | 8.0 |
| `tia_loop` | 15 | 16.3 | 65 | 11.3 |
| `noise` | 15 | 11.3 | 45 | 7.8 |
| `range_change` | 5 | 9.6 | 115 | 9.6 |
| `step` | 5 | 8.3 | 99 | |
| `ac` | 15 | 8.0 | 32 | 5.3 |
| `out_loop` | 5 | 5.7 | 68 | |
| `bias` | 5 | 0.1 | 1 | |

The range rows cost 68 of the 207 min. The runs of 23 include 8
mismatch samples at tt. The channel is now at the 30 minute aim, so the
drawn blocks must come with little extra run time: every extracted finger
is a device in each of these runs, which is why the plan draws the TIA
input pair as a few wide units.

### Runs outside CI

`make ranges` (the wake-up and steps of ranges 1 and 2 at every corner,
and the TIA loop at code 10) is recorded in `doc/records.md`. The long
records of `make sweeps` (the model's spectra, response and
wake-up at every corner, THD against level, the overload step, and the
wake-up and power-on waveforms) are in `doc/records.md`, each with its
command, commit and date. The crossing corners (fast and hot at 1.62 V,
and the passives against the transistors both ways) are in
`doc/crossings.md`, with every figure of `make crossings` on the extracted
core. Every row is met there. The runs
below were made one at a time with `signoff sim` on the tree of commit
e2c3a93, whose circuits differ from today's only in the drawn form of
out_amp's Rcb, Cm and Ca and in tia_feedback's ports; their benches are in
`signoff/humtia.toml` under the runs outside CI.

- `xhigh_noise --corner tt`: 250 kOhm of `res_xhigh_po` gives
  1.50 nV/rtHz in `.noise`, against 64.4 nV/rtHz for 250 kOhm of
  `res_high_po` and for an ideal 250 kOhm resistor. The kit's
  `res_xhigh_po` makes no thermal noise in ngspice, so the `noise` bench
  adds 4kT/R for Rf and R1.
- `headroom` (no photocurrent) and `headroom_full_scale` (1 uA), both with
  `--schematic`, at ss_cold and ff_hot: Vds minus Vdsat of every
  transistor. Of the devices that carry more than 0.5 uA and are not
  switches, the lowest margins are the upper device of out_amp's series
  stage-2 load (XMl2a, -48 to -76 mV, by design: it is the top half of a
  long device made of two in series), the bias cell's ratio NMOS XMn_ratio
  (64 mV at ss_cold, 74 mV at ff_hot), the out_amp sinks (85 mV at
  ss_cold) and, at 1 uA only, out_amp's stage-2 NMOS XM2 (-48 mV at
  ss_cold, -15 mV at ff_hot), which leaves saturation when the output
  NMOS turns off above about 0.73 V at out, as described in `out_amp`.

## Tools and set-up

The channel is simulated with ngspice on the SKY130 models under `PDK_ROOT`,
and judged by `signoff`, the sign-off command that this project needs and
does not contain. Only a run that ends in `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that every failure is on the list in `signoff/pending`.
The measurement code in `measure/` needs Python 3 with numpy and scipy, and
its tests need pytest. OpenVAF compiles the model, and the plots need
matplotlib, which CI does not install because it draws no plot. The layout script and its picture need the `klayout`
Python module, and `signoff` runs Magic, netgen and KLayout on the drawn
core.

| Command | What it does |
|---|---|
| `make all` | Checks the tools, writes the out_amp GDS from `layout/out_amp.py` and compiles the model into `build/humtia.osdi` |
| `make run` | Simulates the channel at the typical corner, every row that its benches read (range rows too) without the mismatch samples, as many benches at a time as there are cores, and prints its figures (`CORNER=ss_cold` for another). It took 5 min 25 s on 8 cores on 2d8a36a |
| `make test` | Builds, runs pytest, prints `signoff/pending`, then `signoff run` on each configuration in `signoff/` |
| `make sim BENCH=ac CORNER=tt` | One bench at one corner, while designing (`signoff sim signoff/humtia.toml ac --corner tt --at range=2` for another range) |
| `make crossings` | Block benches and channel rows at the crossing corners of `bench/crossings.toml`, outside CI |
| `make sweeps` | The long records outside CI: the model bench at every corner with its spectra, response and wake-up, THD against level, the overload step, and the wake-up and power-on waveforms, three runs at a time into `build/records/` |
| `make ranges` | The wake-up and steps of ranges 1 and 2 at every corner and the TIA loop at code 10, outside CI, three runs at a time into `build/ranges/` |
| `make plots` | Redraws the plots in `doc/plots/` from the GDS and the runs of `make sweeps` (needs matplotlib) |
| `signoff extract signoff/out_amp.toml out_amp` | The LVS match of the drawn core in seconds, while drawing |

`.ci/run` installs the Python packages into a virtual environment under
`build/venv` (a system Python may refuse installs of its own), puts it
first on `PATH` and runs `make test`.

## Layout of the project

| Folder | Contents |
|---|---|
| `spice/` | One subcircuit a block (`bias`, `tia_opamp`, `tia_feedback`, `out_amp`) and the top, `humtia` |
| `layout/` | `out_amp.py`, the drawn core |
| `bench/` | One ngspice deck a bench, `fixtures.spice` with the photodiode, ADC load, reference and the channel set-up that every channel bench shares (`channel` in one range, `channel_pins` with the range pins driven by the bench), and the crossing configuration |
| `model/` | The Verilog-A model, its characterisation bench with the block decks it runs, and the table of its long records |
| `measure/` | THD, settling, steps, range changes, loop margins, noise and bandwidth, the fits of the model's parameters, and the bench scripts that settle operating points |
| `signoff/` | `humtia.toml` (the channel), `out_amp.toml` (the drawn core), the locked limits (those of tia_opamp, tia_feedback, bias and the macro are not included by any configuration until those blocks are drawn) and the pending list |
| `tests/` | pytest cases of the measurement code, their records in `cases/` with the script that writes them, and the planted faults in `faults/` |
| `doc/` | The datasheet, the long records, the design review, the design failures met, the crossing run, and the plots with their scripts |

## Simulator traps

`res_xhigh_po` is a behavioural resistor in ngspice. It has no temperature
coefficient, makes no thermal noise in `.noise` (the `noise` bench adds
4kT/R for Rf and R1 at the corner's temperature and simulated resistance),
and its resistance turns negative above about 47 V a unit. Newton, its
stepping aids and ngspice's transient operating point now and then reach
such false points, with fb or pd at hundreds of volts. So every transient
bench starts from rest with a ramped supply and a tight tolerance, and the
AC, noise and loop benches take their operating point from such a transient
and start Newton from its node voltages.
