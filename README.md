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
                                                     vref -- R1/R2 -(-)/             (500 pF || 10 k)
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
output in range 0. A second `pd` hold of about 200 Ohm carries the 5 and
25 uA of full scale in power-down: a wide device driven by `sleep` in
series with two switches in parallel, one on `rng0` and one on `rng1`. The
wide device is driven by `sleep` rather than by the hold gate, so it opens
as soon as `en` rises and the TIA's wake-up charge still reaches `vref`
through the narrow hold alone, as in range 0.

Code 10 is not a valid range. It gives Rf of about 10 kOhm with the range 2
Cf units and Miller capacitance but not the range 1 Cf unit. Its `rng1`
switch closes the second hold, so it holds `pd` at 25 uA within 3.5 mV, and
its TIA loop is stable (see the records of `make ranges`).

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

## Drawn blocks

Every block is drawn by one short `klayout.db` script in `layout/`, named
after it. The scripts take their layers, contact and via cuts and the few
device shapes they share (a transistor with fingers, a tap rail, a poly
resistor unit, a MIM unit, met2 tracks and met3 trunks) from
`layout/shapes.py`, and each script places its devices and wires them
with straight metal. `make all` writes `build/gds/BLOCK.gds`, which is never committed.
The KLayout deck allows no device edge under a MIM plate, so every block
keeps its MIM capacitors in an area of their own beside the device rows.

| Block | Size (um) | Area (um2) | Wiring capacitance (fF) | Transistors, extracted against schematic instances (counting `m`) |
|---|---|---|---|---|
| bias | 111.4 x 84.6 | 9,424 | 790 | 48 against 40 (46) |
| tia_opamp | 149.5 x 216.0 | 32,284 | 2,704 | 134 against 31 (124) |
| tia_feedback | 228.1 x 70.3 | 16,032 | 744 | 23 against 10 (23) |
| out_amp | 258.3 x 178.0 | 45,977 | 2,238 | 160 against 42 (80) |

Area and wiring capacitance are the `pex` figures of each block's own
sign-off run (below). The extracted counts hold the dummies, and every
finger is a device there.

![bias layout](doc/plots/bias_layout.png)
![tia_opamp layout](doc/plots/tia_opamp_layout.png)
![tia_feedback layout](doc/plots/tia_feedback_layout.png)
![out_amp layout](doc/plots/out_amp_layout.png)

The pictures come from `doc/plots/layout.py`, which draws each GDS with
the outlines of the matched groups that its script notes beside it.

| Block | Group | Drawn as |
|---|---|---|
| tia_opamp | Input pair XMinp, XMinn | 20 + 20 fingers of 100/1 um in two rows, each of two blocks of ten with a dummy at each end. Pairs of fingers share a drain, and the rows read ABABABABAB over BABABABABA, a common centroid both ways. One n-well on `common`, with n-tap columns beside every block for latch-up |
| tia_opamp | Replica XMreplica | Two 20/1 fingers on the axis between the blocks of the first row, in the same well |
| tia_opamp | Mirror XMmirror, XMstage1 | Two-finger islands ABBA either side of a dummy, their source resistors XRsource_a and XRsource_b in the row beside them, XMdrive next |
| tia_opamp | Range additions | XMload2 and XSload2 beside the tail and stage-2 load, the Miller plate switches and holds at the end of the switch row next to the MIM column, the second pd hold beside the first, a few um from the pair's `inn` riser |
| tia_feedback | Rf | One row of 27 `res_xhigh_po` units, 25 in series with a dummy on `vss` at each end, `pd` at the end next to Cf, the taps one and five units from `pd` brought down to the switches |
| tia_feedback | Cf | Ten units of 32.45 um in a 2 x 5 array, top plates on `pd`: the four that every range uses and the range 1 unit in the lower row, the five of range 2 above |
| tia_feedback | Range switches | Under the `tia_out` end of the string, with the plate holds and pin inverters beside them; no switch and no range gate line touches `pd` |
| bias | Ratio pair XMn_diode, XMn_ratio | Single 10/1 islands ordered dummy, R, R, D, R, R, dummy |
| bias | Source resistor XRs | Three equal `res_high_po` units with a dummy at each end |
| bias | PMOS mirror XMp_diode, XMp_mirror | Side by side in the same orientation, the cascode beside them; the delay MIM XCr and the start-up device beside the cell |
| out_amp | Input pair XM1pa, XM1na, XM1nb, XM1pb | 40 fingers of 15/2 um on one diffusion, common centroid ABBA with a dummy at each end, in an n-well of its own on `tail` |
| out_amp | Sinks XMsink_p, XMsink_n and diode XMsb_n | One finger an island, interleaved as PNPNPNP BB NPNPNPN with a dummy at each end |
| out_amp | Load mirror XMld_d, XMld_o | Side by side, same orientation |
| out_amp | R1, R2 | Rows of equal units with a dummy unit at each end |
| out_amp | Cm, Ca | Four MIM strips of 32.5 x 130 um (top plate on `n1`) and two units of 25 x 50 um (top plate on `boost`) |

Every dummy has all of its terminals on one net, every pin and every
internal net that a bench probes is labelled on metal in the top cell, and
`vss` is the one net on the substrate. The schematics use the drawn sizes:
the TIA pair is written as 20 units of 100/1 um (the kit has that bin), the
MIM capacitors over 40 um and the long resistors as the units that are
drawn, and every MOSFET's junction areas are those of its drawn diffusion.

A MIM top plate is reached by a met4 frame and a few strips over its via
columns, not by a whole met4 plate. Magic counts met4 over met3 as overlap
capacitance even where the MIM's own plate lies between them, which with a
whole plate added about 4% to every MIM of the extracted netlists and took
5% off range 0's bandwidth (design failures, Drawn blocks). `pd` couples
143 fF to `tia_out`, 179 fF to `cf2`, 35 fF to `cf1` and 29 fF to `vss` in
the extracted tia_feedback (`signoff extract signoff/tia_feedback.toml
tia_feedback` on the drawing of e7f465a), and under 0.5 fF to anything
else.

Each block has its own configuration of kind analog, `signoff/BLOCK.toml`,
which includes its locked limits file. `signoff run` on it runs the kit's
KLayout deck and Magic's full rules, matches the layout to
`spice/BLOCK.spice` with netgen, extracts it with capacitance only, and
holds one row on the block alone at the five corners. Each bench includes
the other blocks' schematics. These are the runs of 2026-12-21 on the tree
of commit e7f465a, each `signoff run signoff/BLOCK.toml -j 2`, every one
ending SIGNOFF PASS with no DRC error and an LVS match:

| Configuration | Row | Bench | tt | Worst |
|---|---|---|---|---|
| `signoff/bias.toml` | `bias_startup`, 0.95 to 1.05 | `bias_start`: two bias blocks with the amplifiers' mirror loads, on a 1 ms and a 1 us supply ramp, supply current of one over the other | 1.000 | 1.000 (all) |
| `signoff/bias.toml` | `bias_start_current` (project's own), at least 50 uA | the same bench, the current after the 1 us ramp, because a cell that never starts gives a ratio of two leakage currents | 215.0 uA | 163.7 uA (ss_cold) |
| `signoff/tia_opamp.toml` | `tia_opamp_phase_margin`, at least 50 deg | `tia_opamp_loop`: the TIA loop by Tian's probe, dark and at full scale in every range, the lowest | 68.21 | 65.26 (ff_cold, range 1 at full scale) |
| `signoff/tia_feedback.toml` | `feedback_bandwidth`, at least 40 kHz | `feedback_ac`: the channel's -3 dB bandwidth at half of full scale in every range, the lowest | 79.59 | 59.11 (ss_cold, range 0) |
| `signoff/out_amp.toml` | `out_amp_phase_margin`, at least 50 deg | `out_amp_loop`: out_amp alone at a gain of 4 into 500 pF and 10 kOhm, at 0 and 0.25 V of input | 66.29 | 60.09 (ff_hot) |

In the channel configuration every block has its layout key, so every
channel row simulates the four extracted blocks, joined by the top
`humtia_open` with its estimated wire loads between them. Those loads stay
until the macro is assembled and extracted (pending).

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
startup bias wakeup supply thd step range_change --schematic -j 4`, every
block a schematic, and the extracted ones from `signoff run
signoff/humtia.toml -j 4`, every block its extracted netlist, which ended
SIGNOFF PASS with 39 of 39 rows met and the three faults caught. Both ran
on the tree of commit e7f465a on 2026-12-21 (the extracted run from 12:06
to 12:35 UTC, the schematic one from 12:39 to 12:47 UTC), beside other
runs on 8 cores. signoff marks a row "on the schematic" whenever any block
of the run is a schematic, so only the extracted run is a sign-off. Worst
figures are over the five corners tt, ss_cold, ss_hot, ff_cold and ff_hot
at each corner's supply, and the mismatch rows are over 8 fixed-seed
samples at tt. Every row here is in range 0. The rows from `vref_peak` on
are the project's own. The three model rows come from the `model` bench
(see Model) in the extracted run, so they have no schematic column.

| Row | Limit | Unit | Schematic tt | Schematic worst | Extracted tt | Extracted worst | Status |
|---|---|---|---|---|---|---|---|
| Output above the reference for 1 uA full scale, at typical (`function_typical`) | 0.708 to 1.4125 | V | 0.9951 | 0.9951 (tt only) | 0.9951 | 0.9951 (tt only) | met |
| Output above the reference for 1 uA full scale (`function`) | 0.708 to 1.4125 | V | 0.9951 | 0.8400 (ff_cold) | 0.9951 | 0.8400 (ff_cold) | met |
| Transimpedance at 1 kHz, untrimmed (`transimpedance`) | 117 to 123 | dBOhm | 120.00 | 118.53 (ff_cold) | 120.00 | 118.53 (ff_cold) | met |
| -3 dB bandwidth into 500 pF and 10 kOhm (`bandwidth`) | at least 40 | kHz | 81.47 | 60.27 (ss_cold) | 79.86 | 59.34 (ss_cold) | met |
| Input-referred noise from 10 Hz to 40 kHz (`noise`) | at most 120 | pA | 66.95 | 76.86 (ff_hot) | 67.85 | 77.81 (ff_hot) | met |
| Phase margin of the transimpedance loop (`tia_phase_margin`) | at least 50 | deg | 81.60 | 78.82 (ff_cold) | 78.07 | 75.10 (ff_cold) | met |
| Phase margin of the output amplifier loop (`output_phase_margin`) | at least 50 | deg | 65.28 | 56.81 (ff_hot) | 64.59 | 56.16 (ff_hot) | met |
| Output above the reference for 0.3 uA after a slow supply ramp (`startup_output`) | 212.4 to 423.7 | mV | 295.9 | 249.9 (ff_cold) | 295.9 | 250.0 (ff_cold) | met |
| Supply current after a slow supply ramp over that after a fast one (`startup_bias`) | 0.95 to 1.05 | | 1.000 | 1.000 (all) | 1.000 | 1.000 (all) | met |
| Enable to within 3 mV of final output, 0.3 uA input (`wakeup`) | at most 50 | us | 13.56 | 17.84 (ss_cold) | 14.96 | 19.73 (ss_cold) | met |
| Supply current, active, no photocurrent (`supply_active`) | at most 450 | uA | 276.6 | 276.6 (tt only) | 282.6 | 282.6 (tt only) | met |
| Supply current in power-down (`supply_powerdown`) | at most 500 | nA | 0.1741 | 0.7961 (ff_hot) | 0.2310 | 0.7099 (ff_hot) | met |
| THD, 0.5 uA DC plus 0.5 uA 1 kHz sine, 1.62 V supply (`thd`) | at most -55 | dBc | -77.24 | -75.33 (ss_hot) | -77.49 | -75.40 (ss_hot) | met |
| THD stretch goal, same conditions (`thd_stretch`) | at most -70 | dBc | -77.24 | -75.33 (ss_hot) | -77.49 | -75.40 (ss_hot) | met (stretch) |
| Supply current, active, over mismatch (`supply_active_mismatch`) | at most 450 | uA | 8 samples | 290.8 (sample 6) | 8 samples | 313.8 (sample 2) | met |
| THD at 1.62 V over mismatch (`thd_mismatch`) | at most -55 | dBc | 8 samples | -76.69 (sample 5) | 8 samples | -76.91 (sample 3) | met |
| Model -3 dB bandwidth against the transistors (`model_bandwidth`) | at most 10 | % | | | 0.4403 | 3.586 (ff_cold) | met |
| Peak current into or out of vref at a mode change (`vref_peak`) | at most 100 | uA | 53.95 | 75.77 (ff_cold) | 42.20 | 60.49 (ff_cold) | met |
| Larger settled deviation of pd or out from vref in power-down (`hold`) | at most 10 | mV | 1.925 | 3.065 (ss_hot) | 1.925 | 3.065 (ss_hot) | met |
| Bias current at 1.98 V over that at 1.62 V (`bias_line`) | 0.95 to 1.05 | | 1.013 | 1.014 (ss_cold) | 1.013 | 1.014 (ss_cold) | met |
| Largest sag of sleep_late below vdd over 2 ms of power-down (`relapse`) | at most 100 | mV | 3.2e-06 | 2.1e-05 (ff_hot) | 3.2e-06 | 2.1e-05 (ff_hot) | met |
| Output deviation from vref after a 1 ms supply ramp with en low (`lowen_hold`) | at most 10 | mV | 1.924 | 3.064 (ss_hot) | 1.924 | 3.064 (ss_hot) | met |
| Longest settling to 3 mV over steps of 1 uA and of a 2 uA overload, each way (`step`) | at most 50 | us | 15.18 | 18.26 (ss_cold) | 14.79 | 17.87 (ss_cold) | met |
| Wake-up settling over mismatch (`wakeup_mismatch`) | at most 50 | us | 8 samples | 13.88 (sample 7) | 8 samples | 15.27 (sample 3) | met |
| Hold deviation over mismatch (`hold_mismatch`) | at most 10 | mV | 8 samples | 1.930 (sample 6) | 8 samples | 1.929 (sample 8) | met |
| vref peak over mismatch (`vref_peak_mismatch`) | at most 100 | uA | 8 samples | 54.42 (sample 2) | 8 samples | 42.75 (sample 2) | met |
| Model input noise, 10 Hz to 40 kHz, against the transistors' with Rf and R1 added (`model_noise`) | at most 10 | % | | | 1.580 | 2.034 (ss_cold) | met |
| The model's own -3 dB bandwidth (`model_own_bandwidth`) | at least 40 | kHz | | | 80.21 | 59.32 (ss_cold) | met |

The extracted blocks move most rows a little from their schematics: at
tt the bandwidth falls 2.0% (79.86 against 81.47 kHz, 1.5 to 5.0% over
the corners), the TIA margin 3.5 degrees and noise rises 1.3%. Four
figures move more, all well inside their limits. The wake-up takes 6 to
30% longer (14.96 against 13.56 us at tt, the most at ss_hot), the vref
peak at a mode change falls by up to 22% (42.2 against 54.0 uA at tt,
where the peak comes 0.33 us after `en` rises instead of 0.21 us), the
vref peak at a range change moves by -17 to +27%, and the power-down
current by -19 to +36% with the leakage of the drawn junctions. We have not traced the
wake-up and vref peak changes to one net. The extracted netlist draws
mismatch for each finger on its own, where the schematic's `mult` scales
one draw a device, so its mismatch samples are other draws than the
schematic's. Since e9e225e the schematics also changed: the TIA pair is
written as the drawn wide units with drawn junction areas, which raised
the schematic's TIA margin from 78.57 to 81.60 degrees at tt, and `rng1`
closes the second pd hold too, which lowered range 2's hold from 2.19 to
1.93 mV at tt.

### Range rows

Ranges 1 and 2 have rows of the project's own, read through `at = {range
= [1, 2]}` at every corner, from the same two runs. A tt column gives
range 1 and range 2 side by side, and the worst names its corner and
range. `range_change` steps the code itself, so its two rows take no
range.

| Row | Limit | Unit | Schematic tt (1 / 2) | Schematic worst | Extracted tt (1 / 2) | Extracted worst | Status |
|---|---|---|---|---|---|---|---|
| Transimpedance at 1 kHz against 106.02 and 92.04 dBOhm (`range_transimpedance`) | -3 to +3 | dB | 0.0021 / 0.0024 | -1.47 (ff_cold, 2) | 0.0024 / 0.0026 | -1.47 (ff_cold, 2) | met |
| -3 dB bandwidth (`range_bandwidth`) | at least 40 | kHz | 281.6 / 360.8 | 196.5 (ss_cold, 1) | 285.6 / 368.7 | 200.2 (ss_cold, 1) | met |
| TIA loop phase margin at 0 and full scale (`range_tia_phase_margin`) | at least 50 | deg | 71.71 / 99.95 | 68.84 (ff_cold, 1) | 67.54 / 97.02 | 64.52 (ff_cold, 1) | met |
| Input noise, 10 Hz to 40 kHz, range 1 (`range1_noise`) | at most 300 | pA | 169.6 | 200.8 (ff_hot, 1) | 169.6 | 201.2 (ff_hot, 1) | met |
| Input noise, 10 Hz to 40 kHz, range 2 (`range2_noise`) | at most 1200 | pA | 642.4 | 767.9 (ff_hot, 2) | 639.2 | 767.5 (ff_hot, 2) | met |
| THD at 1.62 V, half of full scale DC plus half of full scale at 1 kHz (`range_thd`) | at most -55 | dBc | -76.54 / -75.65 | -71.78 (ss_cold, 2) | -76.52 / -75.63 | -71.59 (ss_cold, 2) | met |
| Hold of pd and out in power-down at full scale (`range_hold`) | at most 10 | mV | 1.925 / 1.925 | 3.065 (ss_hot, 1) | 1.925 / 1.925 | 3.065 (ss_hot, 1) | met |
| vref peak at a mode change at full scale (`range_vref_peak`) | at most 100 | uA | 50.74 / 54.30 | 71.15 (ff_cold, 1) | 42.48 / 54.31 | 57.23 (ff_cold, 1) | met |
| Supply current, active, no photocurrent, range 2 (`range_supply_active`) | at most 450 | uA | 327.8 | 327.8 (tt only) | 333.8 | 333.8 (tt only) | met |
| Supply current in power-down (`range_supply_powerdown`) | at most 500 | nA | 0.1747 / 0.1759 | 0.7929 (ff_hot, 1) | 0.2317 / 0.2321 | 0.7067 (ff_hot, 1) | met |
| Range change to 3 mV, 00 to 01 and back at 0.8 uA, 01 to 11 and back at 4 uA (`range_change_settling`) | at most 50 | us | 11.13 | 14.90 (ss_hot) | 11.37 | 15.19 (ss_hot) | met |
| vref peak at a range change (`range_change_vref_peak`) | at most 100 | uA | 25.05 | 28.43 (ff_hot) | 27.66 | 30.89 (ff_cold) | met |

The wake-up and steps of ranges 1 and 2, and the loop and the power-down
hold at code 10, are `make ranges`, recorded in `doc/records.md` from a run
on e7f465a with every block extracted: every run met the limits of range
0's rows, with wake-up in at most 8.6 us, settling after a step or an
overload in at most 17.6 us, at least 90 degrees at code 10, and a hold at
code 10 and 25 uA of at most 3.47 mV (ss_hot).

### Planted faults

The circuit faults are slips in a drawn block, made alike in its netlist
and its drawing, and the fault's build step writes the GDS again, so that
the extracted netlist that the channel simulates carries them.

| Fault | Slip | Caught by |
|---|---|---|
| `fault_startup_left_on` | The bias cell's start-up sense device takes its gate from `degen`, the track beside `vbn`, so the start-up pull-down on vbp never turns off | `spec:bias_line` (1.84 to 2.24 over the five corners against at most 1.05, in the extracted run) |
| `fault_range_pins` | The two range switches take each other's pin, so rng1 drives the switch at the tap five units from pd and rng0 the one at the tap one unit from pd | `spec:range_transimpedance` (range 1 reads about 92 instead of 106 dBOhm: -15.45 dB at ff_cold, 5 of the 10 corner and range pairs outside, in the extracted run) |
| `fault_model_circuit` | Every Cf unit written and drawn at twice its area (45.89 um square), so Cf in range 0 is 17 pF | `spec:bandwidth` (29.19 kHz at ss_cold, and 3 of the 5 corners under 40 kHz, in the extracted run). The model is fitted to the faulted circuit and moves with it: the `model` bench on a patched copy of 16cae08, before the blocks were drawn, gave 38.55 kHz at tt and 29.57 kHz at ss_cold against the transistors' 38.52 and 29.56 kHz, so `model_bandwidth` stays met (0.09 and 0.02%) while `model_own_bandwidth` fails too |
| `rf_tap_off` | The range 1 tap is drawn six units from pd instead of five | `lvs` of tia_feedback (the series units merge as 1, 5 and 19 against 1, 4 and 20) |
| `r1_dummy_tie` | The tie of R1's left dummy is drawn on the wrong side, so its vss riser crosses both pads of XR1a | `lvs` of out_amp (fb shorted to vss) |

### CI time

`.ci/run` runs `make test`: pytest, then `signoff run` on the five
configurations one after another. Its processor time is nearly all
ngspice, one single-threaded run a worker. Each bench's processor time
below is the user and system time of every ngspice that a sign-off run
started, read by running ngspice under `/usr/bin/time` through a wrapper
on `PATH` and summed over the bench's run folders by `doc/bench_cost.py`.
The columns are three whole `signoff run signoff/humtia.toml -j 4` runs on
one 8-core machine on 2026-12-21, each ending SIGNOFF PASS:

- e9e225e, a clean clone: 176.8 min of processor time for the command;
- e9e225e's circuits with the benches of e7f465a, whose transients take
  their largest step and length from what they measure: 62.1 min, 35% of
  e9e225e's, with every figure within 0.77% of it except `relapse`, a few
  microvolts against a 100 mV limit (the records document, Bench cost);
- e7f465a, every block drawn and extracted: 103.8 min.

| Bench | Runs | e9e225e (min) | Benches set from what they measure (min) | Every block drawn (min) |
|---|---|---|---|---|
| `function` | 23 | 27.5 | 10.9 | 17.2 |
| `startup` | 5 | 21.0 | 6.6 | 10.5 |
| `wakeup` | 13 | 20.1 | 4.5 | 7.2 |
| `thd` | 23 | 19.3 | 6.9 | 12.8 |
| `model` | 5 | 18.2 | 6.2 | 10.0 |
| `supply` | 23 | 14.4 | 4.7 | 8.9 |
| `tia_loop` | 15 | 12.8 | 5.5 | 9.1 |
| `noise` | 15 | 10.4 | 4.1 | 5.2 |
| `ac` | 15 | 7.0 | 2.8 | 4.8 |
| `range_change` | 5 | 6.8 | 2.1 | 3.7 |
| `step` | 5 | 6.4 | 1.9 | 3.6 |
| `out_loop` | 5 | 4.5 | 2.4 | 4.2 |
| `bias` | 5 | 0.1 | 0.1 | 0.1 |
| the three faults | | 7.0 | 2.4 | 4.6 |
| all ngspice runs (362 in each) | | 175.4 | 60.9 | 101.7 |

The goal was a third of e9e225e's. The function bench keeps 200 ns steps,
about 3 min more than 500 ns, because its vref peaks moved 2% at 500 ns,
and the supply bench and the settling transients use Gear integration,
because the trapezoidal rule rang onto the false branch of `res_xhigh_po`
at larger steps (design failures, Bench cost). Most transients are now
limited by their own step control rather than by the largest step: the
`wakeup` deck at tt on e9e225e's circuits took 26 s at 200 ns, 21 s at
500 ns and 22 s at 1 us, against 119 s at its old 20 ns.
The drawn blocks then cost 1.67 times as much, because every finger and
dummy is a device in every run: the channel has 365 extracted transistors
against 123 instances in its schematics (273 counting `m`). The blocks' own configurations
took 7.8 min more (`tia_opamp_loop` 5.5, `feedback_ac` 1.4, `out_amp_loop`
0.8, `bias_start` 0.1), from the block runs of the table above.

`.ci/run` on a clean clone of commit ace397d with an empty HOME ran from
13:09:01 to 13:27:55 UTC on 2026-12-21, 18 min 54 s on 8 cores with
119.5 min of processor time, against 30 min 34 s and 217 min for 8b26edd
before the benches changed. It passed 270 pytest cases, and `signoff run`
ended SIGNOFF PASS on all five configurations (the channel with 39 of 39
rows and its three faults caught). Its channel figures equal those of the
extracted run above. On a 2-core machine the same processor time would
take about an hour. Later commits changed documents only.

### Runs outside CI

`make ranges` (the wake-up and steps of ranges 1 and 2 at every corner,
and the TIA loop and the power-down hold at code 10) is recorded in
`doc/records.md` from a run with every block drawn. The long
records of `make sweeps` (the model's spectra, response and
wake-up at every corner, THD against level, the overload step, and the
wake-up and power-on waveforms) are in `doc/records.md`, each with its
command, commit and date. The crossing corners (fast and hot at 1.62 V,
and the passives against the transistors both ways) are in
`doc/crossings.md`, with every figure of `make crossings` on the extracted
out_amp. `make sweeps` and `make crossings` ran before the other blocks
were drawn and were not run again since. Every row was met there. The runs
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
matplotlib, which CI does not install because it draws no plot. The layout scripts and their pictures need the `klayout`
Python module, and `signoff` runs Magic, netgen and KLayout on the drawn
blocks.

| Command | What it does |
|---|---|
| `make all` | Checks the tools, writes each block's GDS from its script in `layout/` and compiles the model into `build/humtia.osdi` |
| `make run` | Simulates the channel at the typical corner, every row that its benches read (range rows too) without the mismatch samples, as many benches at a time as there are cores, and prints its figures (`CORNER=ss_cold` for another) |
| `make test` | Builds, runs pytest, prints `signoff/pending`, then `signoff run` on each configuration in `signoff/` |
| `make sim BENCH=ac CORNER=tt` | One bench at one corner, while designing (`signoff sim signoff/humtia.toml ac --corner tt --at range=2` for another range) |
| `make crossings` | Block benches and channel rows at the crossing corners of `bench/crossings.toml`, outside CI |
| `make sweeps` | The long records outside CI: the model bench at every corner with its spectra, response and wake-up, THD against level, the overload step, and the wake-up and power-on waveforms, three runs at a time into `build/records/` |
| `make ranges` | The wake-up and steps of ranges 1 and 2 at every corner, and the TIA loop and the power-down hold at code 10, outside CI, three runs at a time into `build/ranges/` |
| `make plots` | Redraws the plots in `doc/plots/` from the GDS files and the runs of `make sweeps` (needs matplotlib) |
| `signoff extract signoff/BLOCK.toml BLOCK` | The LVS match of a drawn block in seconds, while drawing |

`.ci/run` installs the Python packages into a virtual environment under
`build/venv` (a system Python may refuse installs of its own), puts it
first on `PATH` and runs `make test`.

## Layout of the project

| Folder | Contents |
|---|---|
| `spice/` | One subcircuit a block (`bias`, `tia_opamp`, `tia_feedback`, `out_amp`) and the top, `humtia` |
| `layout/` | One script a drawn block and `shapes.py`, the layers, cuts and device shapes that they share |
| `bench/` | One ngspice deck a bench, `fixtures.spice` with the photodiode, ADC load, reference and the channel set-up that every channel bench shares (`channel` in one range, `channel_pins` with the range pins driven by the bench), and the crossing configuration |
| `model/` | The Verilog-A model, its characterisation bench with the block decks it runs, and the table of its long records |
| `measure/` | THD, settling, steps, range changes, loop margins, noise and bandwidth, the fits of the model's parameters, and the bench scripts that settle operating points |
| `signoff/` | `humtia.toml` (the channel), one configuration a drawn block, the locked limits (the macro's is not included by any configuration until the macro is assembled) and the pending list |
| `tests/` | pytest cases of the measurement code, their records in `cases/` with the script that writes them, and the planted faults in `faults/` |
| `doc/` | The datasheet, the long records, the design review, the design failures met, the crossing run, the plots with their scripts, and two scripts that read sign-off runs (`compare_values.py`, two runs' figures side by side, and `bench_cost.py`, each bench's processor time) |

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
