# Records

These are the records of the project's runs. The channel's sign-off run,
its planted faults and the drawn blocks' own runs come first, then the
records too long for CI, the runs made by hand outside CI, the cost of
each bench in a sign-off run, and the time step that reads the vref peak.

## Channel sign-off run

The channel's figures come from two runs on the tree of commit e7f465a on
2026-12-21, beside other runs on 8 cores. The extracted run, `signoff run
signoff/humtia.toml -j 4` from 12:06 to 12:35 UTC, simulated every block as
its extracted netlist and ended SIGNOFF PASS with 39 of 39 rows met and the
three faults caught. The schematic run, `signoff sim signoff/humtia.toml
function ac noise tia_loop out_loop startup bias wakeup supply thd step
range_change --schematic -j 4` from 12:39 to 12:47 UTC, simulated every
block as its schematic. signoff marks a row "on the schematic" whenever any
block of the run is a schematic, so only the extracted run is a sign-off.
Worst figures are over the five corners tt, ss_cold, ss_hot, ff_cold and
ff_hot at each corner's supply, and the mismatch rows are over 8 fixed-seed
samples at tt. The rows from `vref_peak` on are the project's own. The three
model rows come from the `model` bench of the extracted run, so they have no
schematic column.

### Range 0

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

The range rows are the project's own, read through `at = {range = [1,
2]}` at every corner in the same two runs. A tt column gives range 1 and
range 2 side by side, and the worst names its corner and range.
`range_change` steps the code itself, so its two rows take no range.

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

## Planted faults

The circuit faults are slips in a drawn block, made alike in its netlist
and its drawing, and the fault's build step writes the GDS again, so that
the extracted netlist that the channel simulates carries them. The figures
are those of the extracted run above.

| Fault | Slip | Caught by |
|---|---|---|
| `fault_startup_left_on` | The bias cell's start-up sense device takes its gate from `degen`, the track beside `vbn`, so the start-up pull-down on vbp never turns off | `spec:bias_line` (1.84 to 2.24 over the five corners against at most 1.05, in the extracted run) |
| `fault_range_pins` | The two range switches take each other's pin, so rng1 drives the switch at the tap five units from pd and rng0 the one at the tap one unit from pd | `spec:range_transimpedance` (range 1 reads about 92 instead of 106 dBOhm: -15.45 dB at ff_cold, 5 of the 10 corner and range pairs outside, in the extracted run) |
| `fault_model_circuit` | Every Cf unit written and drawn at twice its area (45.89 um square), so Cf in range 0 is 17 pF | `spec:bandwidth` (29.19 kHz at ss_cold, and 3 of the 5 corners under 40 kHz, in the extracted run). The model is fitted to the faulted circuit and moves with it: the `model` bench on a patched copy of 16cae08, before the blocks were drawn, gave 38.55 kHz at tt and 29.57 kHz at ss_cold against the transistors' 38.52 and 29.56 kHz, so `model_bandwidth` stays met (0.09 and 0.02%) while `model_own_bandwidth` fails too |
| `rf_tap_off` | The range 1 tap is drawn six units from pd instead of five | `lvs` of tia_feedback (the series units merge as 1, 5 and 19 against 1, 4 and 20) |
| `r1_dummy_tie` | The tie of R1's left dummy is drawn on the wrong side, so its vss riser crosses both pads of XR1a | `lvs` of out_amp (fb shorted to vss) |

## Drawn blocks

Every block is drawn by one short `klayout.db` script in `layout/`, named
after it. The scripts take their layers, contact and via cuts and the few
device shapes they share (a transistor with fingers, a tap rail, a poly
resistor unit, a MIM unit, met2 tracks and met3 trunks) from
`layout/shapes.py`, and each script places its devices and wires them with
straight metal. `make all` writes `build/gds/BLOCK.gds`, which is never
committed.

Each block has its own configuration of kind analog, `signoff/BLOCK.toml`,
which includes its locked limits file. `signoff run` on it runs the kit's
KLayout deck and Magic's full rules, matches the layout to
`spice/BLOCK.spice` with netgen, extracts it with capacitance only, and
holds one row on the block alone at the five corners. These are the runs of 2026-12-21 on the tree
of commit e7f465a, each `signoff run signoff/BLOCK.toml -j 2`, every one
ending SIGNOFF PASS with no DRC error and an LVS match.

| Configuration | Row | Bench | tt | Worst |
|---|---|---|---|---|
| `signoff/bias.toml` | `bias_startup`, 0.95 to 1.05 | `bias_start`: two bias blocks with the amplifiers' mirror loads, on a 1 ms and a 1 us supply ramp, supply current of one over the other | 1.000 | 1.000 (all) |
| `signoff/bias.toml` | `bias_start_current` (project's own), at least 50 uA | the same bench, the current after the 1 us ramp, because a cell that never starts gives a ratio of two leakage currents | 215.0 uA | 163.7 uA (ss_cold) |
| `signoff/tia_opamp.toml` | `tia_opamp_phase_margin`, at least 50 deg | `tia_opamp_loop`: the TIA loop by Tian's probe, dark and at full scale in every range, the lowest | 68.21 | 65.26 (ff_cold, range 1 at full scale) |
| `signoff/tia_feedback.toml` | `feedback_bandwidth`, at least 40 kHz | `feedback_ac`: the channel's -3 dB bandwidth at half of full scale in every range, the lowest | 79.59 | 59.11 (ss_cold, range 0) |
| `signoff/out_amp.toml` | `out_amp_phase_margin`, at least 50 deg | `out_amp_loop`: out_amp alone at a gain of 4 into 500 pF and 10 kOhm, at 0 and 0.25 V of input | 66.29 | 60.09 (ff_hot) |

Area and wiring capacitance are the `pex` figures of the same runs. The
extracted counts hold the dummies, and every finger is a device there.

| Block | Size (um) | Area (um2) | Wiring capacitance (fF) | Transistors, extracted against schematic instances (counting `m`) |
|---|---|---|---|---|
| bias | 111.4 x 84.6 | 9,424 | 790 | 48 against 40 (46) |
| tia_opamp | 149.5 x 216.0 | 32,284 | 2,704 | 134 against 31 (124) |
| tia_feedback | 228.1 x 70.3 | 16,032 | 744 | 23 against 10 (23) |
| out_amp | 258.3 x 178.0 | 45,977 | 2,238 | 160 against 42 (80) |

![bias layout](plots/bias_layout.png)
![tia_opamp layout](plots/tia_opamp_layout.png)
![tia_feedback layout](plots/tia_feedback_layout.png)
![out_amp layout](plots/out_amp_layout.png)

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
columns, not by a whole met4 plate (design failures, Drawn blocks).

## Macro

`layout/humtia.py` places the four block GDS files as instances and draws
only straps, vias and the pins in the top cell. `signoff run
signoff/macro.toml` on the working tree then committed as 1a4c211
(2026-12-21, 18:46 UTC, 26 s)
ended SIGNOFF PASS: no error in KLayout's deck or Magic's full rules, an
LVS match of 152 devices and 74 nets against `humtia` with its four
blocks, a LEF whose pins lie on their own nets' metal with every other
shape under an obstruction, and `macro_bandwidth` met at every corner.

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| `macro_ac.bw_khz` (kHz) | 79.83 | 59.32 | 60.26 | 102.58 | 99.60 |

The macro's bandwidth is that of the channel's `ac` bench to within 0.05%
at tt (79.83 kHz both), because `humtia_open` carries the straps'
capacitance that the macro's extraction holds. The CI run on a clean
clone of 6529742 (2026-12-21, 20:10 to 20:23 UTC) ran the same
configuration after the tia_feedback labels and the bench repairs, and
gave the same five figures to the printed digit with SIGNOFF PASS.

### Straps

`make straps` extracts each block and the macro, and `measure/straps.py`
sets the macro's capacitance on each net between the blocks against the
sum of the blocks' own: what is left is the straps', to ground and to
every other net. It ran on 1a4c211 (2026-12-21, 18:48 UTC). `humtia_open`
carries each net's whole share as a capacitor to `vss`, in place of the
estimates that it held while the blocks were apart. The estimates had
counted about 2 mm of route for `pd`, `out` and `vref`, with the pad route
that is the chip's and not the macro's.

| Net | Estimate (fF) | Extracted (fF) | Largest share to another net of the top |
|---|---|---|---|
| vref | 300 | 54.1 | vss, 32.1 fF |
| vbn | 200 | 54.5 | vss, 22.0 fF |
| rng0 | 150 | 48.6 | vss, 21.6 fF |
| vbp | 200 | 48.3 | vss, 17.6 fF |
| rng1 | 150 | 47.9 | rng0, 15.0 fF |
| tia_out | 200 | 42.5 | vss, 19.3 fF |
| sleep | 100 | 41.1 | vss, 14.2 fF |
| wake | 100 | 39.0 | vss, 16.8 fF |
| sleep_late | 150 | 20.1 | vss, 8.0 fF |
| wake_late | 150 | 16.7 | vss, 8.8 fF |
| out | 300 | 15.3 | vdd, 7.7 fF |
| fb | none | 13.7 | vss, 4.2 fF |
| pd | 300 | 4.4 | vss, 3.2 fF |
| en | none | 3.1 | vss, 2.5 fF |

`pd` couples 0.45 fF to `vref`, 0.13 fF to `rng0` and 0.09 fF to
`tia_out`, so the straps add nothing that matters to Cf. The largest
shares between two signals are `tia_out` to `vref` (11.6 fF) and to `rng0`
(6.3 fF), neighbours in the channel, and `fb` to `sleep_late` (2.3 fF),
whose risers run 3 um apart over out_amp. `vdd` and `vss` share 138 fF.
By the kit's sheet resistance of met3 and met4 (about 47 mOhm a square)
the supply path from the pins to out_amp is about 5 Ohm, 1.5 mV at
0.3 mA, a hand estimate that was not simulated.

## Long records

The channel's model carries the long noise spectra, the frequency response
to 10 MHz and the wake-up at every corner. It is linear between its limits,
so THD against input level and the 2 uA overload step stay on the
transistors, as do the wake-up and power-on waveforms that the datasheet
describes.

`make model-records` runs the model (next section), and `make sweeps` runs
the others, three runs at a time with one ngspice thread each, into
`build/records/BENCH/CORNER` with the printout beside it in
`build/records/BENCH/CORNER.txt`. A failed run fails the target. It last
ran on commit a8966e9 on 2026-12-21 from 15:50:19 to 16:00:23 UTC, every
block extracted, and all 16 runs ended with exit 0.
`python3 doc/sweep_tables.py` prints the tables of the next three sections
from those printouts, and `make plots` draws the plots from the run
folders.

## Model records

`make model-records` ran the `model` bench at the five corners in each
range on commit 588ce2d on 2026-12-21 from 15:35:00 to 15:48:42 UTC, one
run at a time (`JOBS=1`), with the range-0 bench of 8fd2648 running beside
it one corner at a time for the cost below. Each run fits the model at its
corner from block runs in its range, runs the dark channel's noise deck on
transistors as its reference (and in range 0 the wake-up deck), and
simulates the model. The tables were printed by `python3 -m model.tables
build/records/model tt ss_cold ss_hot ff_cold ff_hot` from those run
folders. The runs of ranges 1 and 2 exit 1, because `signoff sim --at
range=R` judges `model_wakeup` in that range too and the bench prints its
figure in range 0 alone; every other figure was printed, and the table
script checks each one it reads.

```
signoff sim signoff/humtia.toml model --corner CORNER --at range=RANGE --samples 0 -j 1 --out build/records/model/rangeRANGE/CORNER
```

Bandwidth and noise errors are the model's against the dark channel's
noise run in the same bench, whose transimpedance is the output noise over
the input noise. The silicon figures restore the kit's `res_xhigh_po`
temperature law on Rf and R1 and are not held to any limit. The card
takes each range's parameters from its own run and those that no range
moves from range 0's (they come out the same in every range's run).

### Model in range 0

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Transimpedance at 1 kHz (dBOhm) | 120.01 | 120.97 | 121.31 | 118.54 | 118.88 |
| Bandwidth, model (kHz) | 73.55 | 56.68 | 56.63 | 99.22 | 97.74 |
| Bandwidth, transistors (kHz) | 73.64 | 56.96 | 56.91 | 99.02 | 97.47 |
| Bandwidth error (%) | -0.13 | -0.50 | -0.49 | +0.20 | +0.27 |
| Peaking (dB) | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| Response at 1 MHz (dB) | -32.8 | -38.8 | -38.5 | -26.3 | -27.7 |
| Input noise 10 Hz to 40 kHz, model (pA) | 65.89 | 59.03 | 68.10 | 64.96 | 75.93 |
| Input noise 10 Hz to 40 kHz, transistors (pA) | 67.85 | 61.28 | 70.14 | 66.84 | 77.81 |
| Noise error (%) | 2.89 | 3.67 | 2.91 | 2.82 | 2.41 |
| Input noise density at 10 Hz, model (fA/rtHz) | 1370 | 1190 | 1220 | 1529 | 1667 |
| Input noise density at 1 kHz, model (fA/rtHz) | 317 | 274 | 314 | 325 | 377 |
| Input noise density at 100 kHz, model (fA/rtHz) | 676 | 666 | 756 | 619 | 716 |
| Silicon transimpedance, kit's tc (dBOhm) | 120.00 | 121.24 | 120.99 | 118.78 | 118.60 |
| Silicon bandwidth, kit's tc (kHz) | 73.91 | 50.59 | 66.02 | 89.43 | 111.71 |
| Silicon noise, kit's tc (pA) | 66.03 | 56.48 | 72.77 | 62.02 | 81.07 |
| Wake-up to 3 mV, model (us) | 15.46 | 20.20 | 18.11 | 12.28 | 11.49 |
| Wake-up to 3 mV, transistors (us) | 14.96 | 19.73 | 17.56 | 11.96 | 10.70 |
| Wake-up error (%) | 3.35 | 2.43 | 3.15 | 2.66 | 7.39 |
| Wake-up overshoot, model (mV) | 287 | 249 | 73 | 420 | 321 |
| Wake-up overshoot, transistors (mV) | 288 | 230 | 136 | 374 | 288 |

### Model in range 1

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Transimpedance at 1 kHz (dBOhm) | 106.04 | 107.00 | 107.34 | 104.56 | 104.90 |
| Bandwidth, model (kHz) | 229.04 | 178.48 | 176.12 | 312.99 | 285.47 |
| Bandwidth, transistors (kHz) | 227.50 | 177.33 | 174.88 | 310.56 | 282.93 |
| Bandwidth error (%) | +0.68 | +0.65 | +0.71 | +0.78 | +0.90 |
| Peaking (dB) | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| Response at 1 MHz (dB) | -20.4 | -26.3 | -26.0 | -14.2 | -15.6 |
| Input noise 10 Hz to 40 kHz, model (pA) | 168.22 | 145.77 | 167.64 | 171.12 | 199.86 |
| Input noise 10 Hz to 40 kHz, transistors (pA) | 169.56 | 147.31 | 168.79 | 172.88 | 201.24 |
| Noise error (%) | 0.80 | 1.05 | 0.68 | 1.02 | 0.68 |
| Input noise density at 10 Hz, model (fA/rtHz) | 6862 | 5969 | 6080 | 7686 | 8349 |
| Input noise density at 1 kHz, model (fA/rtHz) | 1029 | 891 | 984 | 1088 | 1236 |
| Input noise density at 100 kHz, model (fA/rtHz) | 928 | 848 | 988 | 891 | 1055 |
| Silicon transimpedance, kit's tc (dBOhm) | 106.03 | 107.27 | 107.02 | 104.80 | 104.63 |
| Silicon bandwidth, kit's tc (kHz) | 229.89 | 163.37 | 197.35 | 287.79 | 313.78 |
| Silicon noise, kit's tc (pA) | 168.78 | 135.02 | 186.73 | 159.24 | 220.51 |

### Model in range 2

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Transimpedance at 1 kHz (dBOhm) | 92.06 | 93.02 | 93.36 | 90.58 | 90.93 |
| Bandwidth, model (kHz) | 400.19 | 308.49 | 297.42 | 575.38 | 464.66 |
| Bandwidth, transistors (kHz) | 400.87 | 308.09 | 295.68 | 577.65 | 462.17 |
| Bandwidth error (%) | -0.17 | +0.13 | +0.59 | -0.39 | +0.54 |
| Peaking (dB) | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| Response at 1 MHz (dB) | -14.2 | -20.2 | -19.8 | -8.4 | -9.9 |
| Input noise 10 Hz to 40 kHz, model (pA) | 629.96 | 542.59 | 615.63 | 651.50 | 757.00 |
| Input noise 10 Hz to 40 kHz, transistors (pA) | 639.22 | 550.94 | 619.61 | 666.87 | 767.55 |
| Noise error (%) | 1.45 | 1.51 | 0.64 | 2.30 | 1.38 |
| Input noise density at 10 Hz, model (fA/rtHz) | 34582 | 30104 | 30584 | 38777 | 41992 |
| Input noise density at 1 kHz, model (fA/rtHz) | 4397 | 3807 | 4101 | 4740 | 5311 |
| Input noise density at 100 kHz, model (fA/rtHz) | 2765 | 2380 | 2785 | 2774 | 3305 |
| Silicon transimpedance, kit's tc (dBOhm) | 92.05 | 93.29 | 93.04 | 90.82 | 90.65 |
| Silicon bandwidth, kit's tc (kHz) | 401.06 | 291.86 | 316.63 | 544.13 | 488.71 |
| Silicon noise, kit's tc (pA) | 632.40 | 496.02 | 697.12 | 600.18 | 845.63 |

### Model card

| Parameter | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| `a0` | 1.572e+04 | 1.799e+04 | 1.33e+04 | 1.79e+04 | 1.244e+04 |
| `a0_1` | 6688 | 7525 | 5852 | 7473 | 5492 |
| `a0_2` | 2995 | 3420 | 2635 | 3320 | 2407 |
| `cf` | 8.762e-12 | 9.817e-12 | 9.818e-12 | 7.76e-12 | 7.76e-12 |
| `cf_1` | 1.085e-11 | 1.216e-11 | 1.216e-11 | 9.62e-12 | 9.619e-12 |
| `cf_2` | 2.165e-11 | 2.424e-11 | 2.423e-11 | 1.92e-11 | 1.92e-11 |
| `cin` | 1.561e-11 | 1.759e-11 | 1.725e-11 | 1.402e-11 | 1.368e-11 |
| `cin_1` | 1.349e-11 | 1.523e-11 | 1.49e-11 | 1.213e-11 | 1.179e-11 |
| `cin_2` | 4.127e-12 | 4.261e-12 | 4.163e-12 | 4.23e-12 | 4.03e-12 |
| `f1` | 1599 | 1068 | 1541 | 1902 | 2813 |
| `f1_1` | 3659 | 2491 | 3411 | 4430 | 6189 |
| `f1_2` | 2635 | 1765 | 2435 | 3223 | 4543 |
| `f2` | 1.257e+07 | 1.1e+07 | 1.132e+07 | 1.412e+07 | 1.41e+07 |
| `f2_1` | 9.917e+06 | 8.618e+06 | 8.781e+06 | 1.136e+07 | 1.13e+07 |
| `f2_2` | 3.236e+06 | 2.773e+06 | 2.798e+06 | 3.824e+06 | 3.924e+06 |
| `fz` | 6.297e+16 | 1.5e+17 | 3.856e+19 | 6.191e+18 | 6.132e+18 |
| `fz_1` | 1.122e+18 | 3.113e+19 | 5.502e+16 | 9.84e+18 | 1.034e+19 |
| `fz_2` | 1.814e+06 | 1.305e+06 | 1.356e+06 | 2.416e+06 | 2.374e+06 |
| `idd_on` | 0.0002826 | 0.0002154 | 0.0002776 | 0.0003006 | 0.0003833 |
| `idd_on_1` | 0.0002826 | 0.0002154 | 0.0002776 | 0.0003006 | 0.0003833 |
| `idd_on_2` | 0.0003338 | 0.0002537 | 0.0003274 | 0.0003553 | 0.0004532 |
| `inoise_white` | 5.87e-27 | 5.312e-27 | 5.354e-27 | 6.205e-27 | 6.582e-27 |
| `inoise_white_1` | 2.529e-26 | 2.45e-26 | 2.117e-26 | 2.679e-26 | 2.23e-26 |
| `inoise_white_2` | 8.632e-25 | 6.719e-25 | 8.399e-25 | 8.905e-25 | 1.169e-24 |
| `loop_error` | 1.002 | 1.002 | 1.001 | 1.002 | 1.001 |
| `out_amp_flicker` | 4.399e-13 | 4.421e-13 | 4.6e-13 | 4.006e-13 | 5.124e-13 |
| `out_amp_white` | 3.075e-16 | 2.991e-16 | 4.011e-16 | 2.268e-16 | 3.265e-16 |
| `out_f1` | 7.123e+05 | 5.657e+05 | 5.786e+05 | 9.072e+05 | 8.642e+05 |
| `out_f2` | 7.187e+05 | 5.902e+05 | 5.859e+05 | 9.141e+05 | 8.837e+05 |
| `out_floor` | 0.0002339 | 0.0002991 | 0.0003081 | 0.0001662 | 0.0002343 |
| `out_headroom` | 0.006722 | 0.007298 | 0.008237 | 0.005554 | 0.006443 |
| `out_q1` | 0.7602 | 0.7238 | 0.2627 | 0.8324 | 0.2767 |
| `out_q2` | 0.2698 | 0.2566 | 0.689 | 0.2797 | 0.7559 |
| `out_zero` | 2.945e+05 | 2.191e+05 | 2.193e+05 | 4.012e+05 | 3.888e+05 |
| `q_wake` | 2.649e-12 | 2.746e-12 | 1.314e-12 | 3.441e-12 | 2.063e-12 |
| `r1` | 2.001e+04 | 2.3e+04 | 2.298e+04 | 1.701e+04 | 1.699e+04 |
| `r2` | 5.991e+04 | 6.626e+04 | 6.988e+04 | 5.043e+04 | 5.318e+04 |
| `rf` | 2.501e+05 | 2.875e+05 | 2.871e+05 | 2.126e+05 | 2.124e+05 |
| `rf_1` | 5.002e+04 | 5.751e+04 | 5.745e+04 | 4.253e+04 | 4.249e+04 |
| `rf_2` | 1.001e+04 | 1.15e+04 | 1.15e+04 | 8507 | 8502 |
| `rout` | 0.004966 | 0.006857 | 0.007443 | 0.00349 | 0.008026 |
| `slew_fall` | 1.44e+05 | 1.008e+05 | 1.272e+05 | 1.746e+05 | 2.117e+05 |
| `slew_rise` | 1.635e+05 | 2.288e+05 | 1.458e+05 | 1.969e+05 | 2.275e+05 |
| `tau_kick` | 4.854e-07 | 7.096e-07 | 5.938e-07 | 6.314e-07 | 6.137e-07 |
| `tau_wake` | 1.299e-06 | 1.841e-06 | 1.97e-06 | 8.395e-07 | 8.223e-07 |
| `vnoise_flicker` | 6.81e-13 | 6.772e-13 | 6.959e-13 | 6.186e-13 | 6.89e-13 |
| `vnoise_flicker_1` | 7.232e-13 | 7.212e-13 | 7.4e-13 | 6.57e-13 | 7.306e-13 |
| `vnoise_flicker_2` | 7.499e-13 | 7.499e-13 | 7.659e-13 | 6.819e-13 | 7.539e-13 |
| `vnoise_white` | 1.566e-16 | 1.461e-16 | 1.887e-16 | 1.358e-16 | 1.827e-16 |
| `vnoise_white_1` | 1.02e-16 | 9.747e-17 | 1.328e-16 | 8.015e-17 | 1.154e-16 |
| `vnoise_white_2` | 0 | 0 | 0 | 0 | 0 |

### Cost

ngspice's processor time, read through a timing wrapper on `PATH`, summed
over the runs of each bench, with the two benches run side by side one
run at a time on one 8-core machine (15:35 to 15:49 UTC):

| Corner | Range-0 bench of 8fd2648 (s) | This bench, range 0 (s) | Range 1 (s) | Range 2 (s) | Three ranges (s) |
|---|---|---|---|---|---|
| tt | 114.0 | 52.8 | 17.7 | 16.5 | 87.0 |
| ss_cold | 131.2 | 67.1 | 19.8 | 20.2 | 107.1 |
| ss_hot | 109.1 | 59.8 | 17.4 | 14.3 | 91.5 |
| ff_cold | 128.6 | 61.1 | 29.3 | 36.8 | 127.2 |
| ff_hot | 98.6 | 60.2 | 14.7 | 13.3 | 88.2 |
| all | 581.5 | 301.0 | 98.9 | 101.1 | 500.8 |

The three ranges take 86% of the range-0 bench's ngspice time. Each run
also spends about 4 s in Python (3 s of it importing numpy and scipy, read
with `/usr/bin/time` on one run of range 1 at tt), 15 runs against 5, so
the whole command's time is about 93% of the old bench's. The same pair
run earlier in the afternoon under other load gave the old bench 481 s
and, before its rest transient took the looser step, this bench 537 s,
so the figures move by a fifth from one load to another.

## THD against input level

The `thd_level` bench runs the `thd` bench's deck once a level, with a
1 kHz sine of the given peak-to-peak photocurrent on a DC level of half of
it, and every other line unchanged, so the tolerances of the locked `thd`
row hold. The widest, 0.5 uA of DC and of amplitude, is the condition of
that row and reaches the 1 uA full scale. The supply is 1.62 V at every
corner. THD is taken over the last two periods, up to the ninth harmonic.

From `make sweeps` on commit a8966e9:

```
signoff sim signoff/humtia.toml thd_level --corner CORNER --at vdd=1.62 --samples 0 -j 1 --out build/records/thd_level/CORNER
```

| Corner | 0.1 uA | 0.2 uA | 0.3 uA | 0.5 uA | 0.7 uA | 1.0 uA |
|---|---|---|---|---|---|---|
| tt | -126.75 | -118.01 | -111.72 | -86.51 | -77.64 | -77.49 |
| ss_cold | -113.04 | -104.57 | -84.18 | -74.78 | -75.60 | -77.39 |
| ss_hot | -118.28 | -113.14 | -108.80 | -77.35 | -74.69 | -75.40 |
| ff_cold | -126.86 | -119.59 | -114.83 | -106.57 | -83.88 | -80.58 |
| ff_hot | -89.49 | -85.29 | -83.51 | -82.21 | -82.03 | -80.71 |

THD is in dBc, and the 1.0 uA column agrees with the `thd` figures of the
sign-off run on cfebc5d (datasheet, Electrical characteristics), whose
circuits these are, to 0.01 dB. The worst at any level below full scale is
-74.7 dBc (ss_hot at 0.7 uA), against the specification's -55 dBc.
Note that the deck's tolerances hold the simulator's own error near
-80 dBc, so lower figures say only that THD is at least that low.

At tt, ss_cold, ss_hot and ff_cold THD steps up by 20 to 32 dB once the
peak of `out` passes 0.55 to 0.75 V, depending on the corner's gain. There
out_amp's class-AB output hands over from one device to the other (its
output NMOS turns off near 0.73 V of `out` by the headroom runs in
section Runs outside CI), which we take to be the cause. These records do not show
it directly. At ff_hot THD stays
between -89 and -81 dBc at every level, and we have no explanation for its
flat floor.

A first run of this bench, on the working tree of commit 84b4c56 on
2026-12-21 from 02:49 to 03:00 UTC, took each level as both the DC level
and the amplitude, so its upper levels reached 1.4 and 2 uA. There `out`
clipped at 1.612 V and THD rose to between -28 and -9 dBc. Its figures at
0.5 uA of DC and amplitude agree with the 1.0 uA column above.

![THD against level](plots/thd_level.png)

The spectrum of `out` at the condition of the `thd` row (tt, 1.62 V) has
the second harmonic highest, at -78.7 dBc, and every other harmonic up to
the ninth below -86 dBc.

![THD spectrum](plots/thd_spectrum.png)

## Overload step

The `step` bench steps the photocurrent by 1 uA and by a 2 uA overload,
each way, 100 us apart, at each corner's own supply. Settling is to within
3 mV of the final output. Its figures name the full-scale step `full` and
the overload `over`: `clip_over_v` is the highest `out` during the 2 uA
step, and `release_over_us` the time from the falling 2 uA edge until `out`
has come 10% of the way back to its final value, which is when it leaves
the rail.

From the same `make sweeps` on a8966e9:

```
signoff sim signoff/humtia.toml step --corner CORNER --samples 0 -j 1 --out build/records/step/CORNER
```

| Corner | vdd (V) | Rise 1 uA (us) | Fall 1 uA (us) | Rise 2 uA (us) | Fall 2 uA (us) | Longest (us) | Clip (V) | Release (us) |
|---|---|---|---|---|---|---|---|---|
| tt | 1.80 | 12.19 | 12.25 | 12.45 | 14.79 | 14.79 | 1.7932 | 4.80 |
| ss_cold | 1.62 | 15.87 | 15.87 | 13.23 | 17.87 | 17.87 | 1.6121 | 5.00 |
| ss_hot | 1.62 | 16.33 | 16.33 | 12.41 | 17.10 | 17.10 | 1.6117 | 5.47 |
| ff_cold | 1.98 | 8.79 | 8.86 | 17.21 | 15.15 | 17.21 | 1.9738 | 4.07 |
| ff_hot | 1.98 | 8.96 | 9.10 | 10.59 | 13.75 | 13.75 | 1.9734 | 4.06 |

At 2 uA `out` clips 6 to 9 mV below vdd and recovers within 17.9 us of the
edge at every corner. ff_cold has the least gain (0.84 V for 1 uA), so 2 uA
asks for about 1.98 V there, right at the rail, and its rising 2 uA edge is
the slowest of its four.

![Steps](plots/step.png)

## Wake-up and power-on waveforms

The `wakeup` bench raises `en` 100 us after the supply with 0.3 uA of
photocurrent. The `startup` bench ramps the supply over 1 ms, and its
instance with `en` low gives the power-on record. Both ran in the same
`make sweeps` on a8966e9 at tt, ss_cold and ff_hot:

```
signoff sim signoff/humtia.toml wakeup --corner CORNER --samples 0 -j 1 --out build/records/wakeup/CORNER
signoff sim signoff/humtia.toml startup --corner CORNER --samples 0 -j 1 --out build/records/startup/CORNER
```

| Corner | Wake-up to 3 mV (us) | Overshoot above final (mV) | Supply from which out stays within 10 mV of vref (V) | out below 0.5 V of supply (mV) |
|---|---|---|---|---|
| tt | 14.96 | 287.9 | 1.151 | 33.3 |
| ss_cold | 19.73 | 230.1 | 1.138 | 30.2 |
| ff_hot | 10.70 | 287.9 | 1.107 | 37.7 |

`out` passes its final value by 0.23 to 0.29 V, 3.7 to 7.9 us after `en`
rises (the model bench's copy of the same deck, section Model records),
before it settles. During power-on with `en` low, it stays at 30 to
38 mV until the supply passes 0.68 V (ff_hot) to 0.98 V (ss_cold), rises to
the reference as the output hold closes, and stays within 10 mV of it from
1.11 to 1.15 V of supply on. At ff_hot the reference itself dips by 38 mV
near 0.97 V of supply.

![Wake-up](plots/wakeup.png)

![Power-on](plots/power_on.png)

## Ranges 1 and 2

`make ranges` runs the wake-up and the steps in ranges 1 and 2 at every
corner, and the TIA loop and the power-down hold at the invalid code 10,
three runs at a time into `build/ranges/`. It ran on the circuits of commit
e7f465a, every block extracted (the work tree differed in documents only),
on 2026-12-21 from 12:41:22 to 12:51:25 UTC, beside other sign-off runs.
Every one of its 30 runs exited 0. It ran again on a8966e9, whose circuits
and these benches are the same, from 15:54:35 to 16:04:04 UTC, and its 30
runs printed the same figures to the last digit; the datasheet's wake-up
curves of ranges 1 and 2 come from that run. Each was

```
signoff sim signoff/humtia.toml BENCH --corner CORNER --at range=RANGE --samples 0 -j 1 --out build/ranges/BENCH-rangeRANGE/CORNER
```

and the code 10 runs took `--at range=2 --at code=2` in place of the
range. Since commit 6280add `make ranges` first runs `make range-ratio`,
which has its own run (Transimpedance ratio, below).

### Wake-up

The `wakeup` bench with 0.3 of full scale (1.5 uA in range 1, 7.5 uA in
range 2), to within 3 mV of the final output, against the specification's
50 us for range 0.

| Corner | Range 1 (us) | Overshoot (mV) | Range 2 (us) | Overshoot (mV) |
|---|---|---|---|---|
| tt | 8.01 | 35.3 | 8.53 | 10.4 |
| ss_cold | 7.78 | 10.7 | 7.87 | 5.3 |
| ss_hot | 8.10 | 10.5 | 8.46 | 9.8 |
| ff_cold | 5.48 | 83.8 | 5.81 | 4.5 |
| ff_hot | 4.68 | 54.6 | 4.64 | 0.0 |

Both lower ranges wake in under 9 us, about half of range 0's time,
because the TIA output settles through a Cf of 10.6 or 21.25 pF on 50 or
10 kOhm instead of 8.5 pF on 250 kOhm.

### Steps

The `step` bench with steps of full scale and of twice full scale (an
overload), each way. Its figures name the steps `full` and `over` (the
runs of this section printed them under the older names `1u` and `2u`), so
in range 1 they stand for 5 and 10 uA and in range 2 for 25 and 50 uA.

| Range | Corner | Rise FS (us) | Fall FS (us) | Rise 2 FS (us) | Fall 2 FS (us) | Longest (us) | Clip (V) | Release (us) |
|---|---|---|---|---|---|---|---|---|
| 1 | tt | 8.28 | 8.33 | 12.19 | 14.65 | 14.65 | 1.7932 | 4.00 |
| 1 | ss_cold | 11.14 | 12.44 | 9.48 | 16.73 | 16.73 | 1.6132 | 3.66 |
| 1 | ss_hot | 9.72 | 11.09 | 11.92 | 14.98 | 14.98 | 1.6117 | 3.85 |
| 1 | ff_cold | 6.11 | 5.81 | 17.52 | 13.47 | 17.52 | 1.9738 | 3.89 |
| 1 | ff_hot | 5.65 | 5.42 | 10.44 | 12.04 | 12.04 | 1.9734 | 3.76 |
| 2 | tt | 8.05 | 8.40 | 12.13 | 14.57 | 14.57 | 1.7932 | 3.83 |
| 2 | ss_cold | 11.15 | 12.52 | 5.63 | 16.47 | 16.47 | 1.6133 | 3.30 |
| 2 | ss_hot | 9.73 | 11.17 | 11.74 | 14.75 | 14.75 | 1.6117 | 3.51 |
| 2 | ff_cold | 6.00 | 5.90 | 17.56 | 13.52 | 17.56 | 1.9738 | 3.84 |
| 2 | ff_hot | 5.55 | 5.49 | 10.39 | 12.04 | 12.04 | 1.9734 | 3.68 |

The overload clips `out` at the same level as in range 0 and the channel
is back within 3 mV in at most 17.6 us, against 17.9 us in range 0 (the
`step` row of the same tree's sign-off run). In range 2 the TIA sources
50 uA at overload, which its 100 uA of stage-2 load carries without
opening the loop.

### Code 10

Code 10 (`rng1` high, `rng0` low) gives Rf of about 10 kOhm with 19.1 pF
of Cf and the range 2 Miller capacitance. `tia_loop_code10` reads the TIA
loop by Tian's probe there, dark and at 25 uA, range 2's full scale.

| Corner | Margin dark (deg) | Crossover dark (MHz) | Margin at 25 uA (deg) | Crossover at 25 uA (MHz) | Gain margin (dB) |
|---|---|---|---|---|---|
| tt | 101.13 | 3.10 | 95.27 | 2.88 | 15.1 |
| ss_cold | 107.97 | 3.36 | 98.18 | 2.60 | 13.9 |
| ss_hot | 107.65 | 3.64 | 101.47 | 3.09 | 14.9 |
| ff_cold | 95.20 | 3.54 | 90.14 | 3.36 | 14.7 |
| ff_hot | 97.62 | 3.85 | 93.99 | 3.70 | 15.4 |

Its loop is stable with at least 90 degrees at every corner. The
`function` bench at code 10 powers down at 25 uA, and `rng1` now closes the
second pd hold as `rng0` does, so code 10 holds `pd` and `out` as range 2
did before the second hold's `rng1` switch was added.

| Corner | Hold (mV) | pd at the second power-down (mV) | out at the second power-down (mV) | vref peak (uA) | Output at 25 uA (V) |
|---|---|---|---|---|---|
| tt | 2.19 | -2.19 | -1.90 | 57.0 | 0.996 |
| ss_cold | 2.65 | -2.65 | -2.00 | 64.9 | 1.114 |
| ss_hot | 3.47 | -3.47 | -3.03 | 62.3 | 1.157 |
| ff_cold | 1.29 | -1.17 | -1.28 | 54.4 | 0.840 |
| ff_hot | 2.22 | -2.22 | -1.98 | 54.3 | 0.872 |

The hold is at most 3.47 mV (ss_hot) against the 10 mV of the range rows,
where the 1.5 kOhm hold alone would have given 25 to 37 mV. A change back
to a valid code was not simulated at code 10.

### Transimpedance ratio

The ranges are 5 apart by design, set only by how well the Rf units
match: range 0 is all 25 units, range 1 the 5 nearest `pd` and range 2
the one nearest `pd`. A system that stitches ranges together needs that
ratio at every corner and over mismatch. `make range-ratio`, which
`make ranges` runs first, runs the `ac` bench in ranges 0, 1 and 2 at
every corner and over 8 mismatch samples at tt, three runs at a time into
`build/ranges/ac-rangeRANGE/`, and then
`python3 -m measure.ratio build/ranges` prints the tables below from the
`zt_dbohm` that each run printed (its `command.log`). It ran on commit
a0d5267 (circuits as CI signed them off on ace397d, every block
extracted) on 2026-12-21 from 14:51:36 to 14:58:24 UTC, beside a few other
runs on the machine. The runs were

```
signoff sim signoff/humtia.toml ac --corner CORNER --at range=RANGE --samples 0 -j 1 --out build/ranges/ac-rangeRANGE/CORNER
signoff sim signoff/humtia.toml ac --corner tt --at range=RANGE --samples 8 -j 1 --out build/ranges/ac-rangeRANGE/mismatch
```

Every run printed its figures. signoff sim exits 1 in ranges 1 and 2,
because the locked `transimpedance` row (117 to 123 dBOhm) reads the same
`ac.zt_dbohm` at whatever range `--at` sets, so the target lists the exit
status and lets `measure.ratio` fail on a run that printed no
transimpedance. No row of the `ac` bench has samples, but `--samples 8`
runs 8 samples of the bench all the same. An earlier run of the same 18
runs on commit bea12c9 (14:01:37 to 14:07:07 UTC) gave the same
figures to the last printed digit.

| Corner | Zt range 0 (dBOhm) | Zt range 1 (dBOhm) | Zt range 2 (dBOhm) | Range 0 / 1 | Error (%) | Range 1 / 2 | Error (%) |
|---|---|---|---|---|---|---|---|
| tt | 120.000 | 106.023 | 92.044 | 4.9986 | -0.03 | 4.9999 | -0.00 |
| ss_cold | 120.959 | 106.984 | 93.006 | 4.9975 | -0.05 | 4.9991 | -0.02 |
| ss_hot | 121.302 | 107.327 | 93.350 | 4.9975 | -0.05 | 4.9987 | -0.03 |
| ff_cold | 118.529 | 104.550 | 90.570 | 4.9998 | -0.00 | 5.0005 | +0.01 |
| ff_hot | 118.873 | 104.895 | 90.916 | 4.9992 | -0.02 | 4.9997 | -0.01 |
| least | | | | 4.9975 | -0.05 | 4.9987 | -0.03 |
| greatest | | | | 4.9998 | -0.00 | 5.0005 | +0.01 |

Over the corners the ratios stay within 0.05% of 5. Both ranges share
out_amp and the unit next to `pd`, so only the range switches (tens of
ohms in series with 50 or 10 kOhm) and the units themselves are left to
move them, and a corner moves every unit alike.

| Sample | Seed | vbn (V) | Zt range 0 (dBOhm) | Zt range 1 (dBOhm) | Zt range 2 (dBOhm) | Range 0 / 1 | Error (%) | Range 1 / 2 | Error (%) |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 1 | 0.615282 | 120.013 | 105.987 | 92.075 | 5.0269 | +0.54 | 4.9615 | -0.77 |
| 2 | 2 | 0.620142 | 120.078 | 106.097 | 91.998 | 5.0009 | +0.02 | 5.0694 | +1.39 |
| 3 | 3 | 0.608573 | 119.995 | 106.043 | 92.106 | 4.9843 | -0.31 | 4.9755 | -0.49 |
| 4 | 4 | 0.614250 | 119.990 | 105.915 | 91.834 | 5.0553 | +1.11 | 5.0589 | +1.18 |
| 5 | 5 | 0.616721 | 119.926 | 105.904 | 92.012 | 5.0246 | +0.49 | 4.9499 | -1.00 |
| 6 | 6 | 0.615931 | 119.972 | 106.052 | 91.721 | 4.9659 | -0.68 | 5.2064 | +4.13 |
| 7 | 7 | 0.615461 | 120.045 | 106.077 | 92.243 | 4.9934 | -0.13 | 4.9168 | -1.66 |
| 8 | 8 | 0.613438 | 119.997 | 106.001 | 92.014 | 5.0096 | +0.19 | 5.0044 | +0.09 |
| least | | | | | | 4.9659 | -0.68 | 4.9168 | -1.66 |
| greatest | | | | | | 5.0553 | +1.11 | 5.2064 | +4.13 |

A ratio per sample means something only if sample k is the same draw in
all three ranges. signoff writes `.option seed=k` into the header of
sample k, and ngspice draws every AGAUSS of the kit in netlist order from
it, so the same seed and the same netlist give the same draw.
`measure.ratio` checks both for every sample: the header, `cells.spice`
and the two decks of the three ranges must be the same once the range
lines, the title and the run's own folder are left out (only the AC
deck's nodesets, each range's own operating point, may differ). It then
compares the bias cell's `vbn` at the operating point, which no range
switch touches. In every sample the three ranges gave the same `vbn` to
1e-11 V, the resolution of the record, while it moved by 11.6 mV from
sample to sample (0.6086 to 0.6201 V), so each row above is one draw.

Over mismatch the ratios spread much more than over the corners, range 0
to 1 from -0.68 to +1.11% (standard deviation 0.56%) and range 1 to 2
from -1.66 to +4.13% (1.85%, sample 6 alone above 1.7%). The kit gives
the body of each `res_xhigh_po` unit a mismatch of 4.64% over the square
root of its area in um2, 1.5% for the 1.41 x 6.74 um unit. Unit matching
alone then gives about 0.6% for range 0 to 1 (25 units over the 5 that
both use) and 1.35% for range 1 to 2 (5 units over the one that both
use), so the spread is what the units give. Stitching ranges to better
than about 1% therefore needs the ratio measured on each part. The
transimpedance is printed to 0.001 dB, so every ratio is good to about
0.02%.

## Runs outside CI

These runs were made one at a time with `signoff sim` on the tree of commit
e2c3a93, before the ranges were added and before any block was drawn, and
were not run again since. Their benches are in `signoff/humtia.toml` under
the runs outside CI.

- `xhigh_noise --corner tt`: 250 kOhm of `res_xhigh_po` gives
  1.50 nV/rtHz in `.noise`, against 64.4 nV/rtHz for 250 kOhm of
  `res_high_po` and for an ideal 250 kOhm resistor.
- `headroom` (no photocurrent) and `headroom_full_scale` (1 uA), both with
  `--schematic`, at ss_cold and ff_hot: Vds minus Vdsat of every
  transistor. Of the devices that carry more than 0.5 uA and are not
  switches, the lowest margins are the upper device of out_amp's series
  stage-2 load (XMl2a, -48 to -76 mV, by design: it is the top half of a
  long device made of two in series), the bias cell's ratio NMOS XMn_ratio
  (64 mV at ss_cold, 74 mV at ff_hot), the out_amp sinks (85 mV at
  ss_cold) and, at 1 uA only, out_amp's stage-2 NMOS XM2 (-48 mV at
  ss_cold, -15 mV at ff_hot), which leaves saturation when the output
  NMOS turns off above about 0.73 V at out (design failures, Output
  amplifier).

## Bench cost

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
  microvolts against a 100 mV limit (below);
- e7f465a, every block drawn and extracted: 103.8 min.

The whole of CI, `.ci/run` on a clean clone with an empty `HOME`, ran on
another 8-core machine on the same day: on 8fd2648, before the model had
its ranges, in 20 min 22 s and 132.2 processor-minutes (16:31 to
16:52 UTC), and on 4c4c906, with the model in every range, in 22 min 27 s
and 143.8 processor-minutes (16:06 to 16:28 UTC), both SIGNOFF PASS on all
five configurations. The configurations that this change left alone also
took 16 to 34% longer in the run on 4c4c906 (the `spec` check of `out_amp`
21.0 against 15.7 s and of `tia_opamp` 101.3 against 87.2 s of wall time),
so the difference is within this machine's spread from run to run. A
third run, on 9a98c37 (the same benches and circuits as 4c4c906), took
18 min 38 s and 119.7 processor-minutes (16:53:57 to 17:12:35 UTC) and
ended SIGNOFF PASS on all five configurations with the same figures. The
model bench's own cost, measured side by side, is in section Model
records.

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
0.8, `bias_start` 0.1), from the block runs of section Drawn blocks.

`.ci/run` on a clean clone of commit ace397d with an empty HOME ran from
13:09:01 to 13:27:55 UTC on 2026-12-21, 18 min 54 s on 8 cores with
119.5 min of processor time, against 30 min 34 s and 217 min for 8b26edd
before the benches changed. It passed 270 pytest cases, and `signoff run`
ended SIGNOFF PASS on all five configurations (the channel with 39 of 39
rows and its three faults caught). Its channel figures equal those of the
extracted run in section Channel sign-off run. On a 2-core machine the
same processor time would take about an hour. Later commits changed
documents only.

With the macro's configuration added, `.ci/run` on a clean clone of
commit 6529742 with an empty HOME ran from 20:10:21 to 20:22:52 UTC on
2026-12-21, 12 min 31 s on 8 cores with 78.1 min of processor time (75.6
user and 2.5 system, read from `time`), beside no other work. It passed
343 pytest cases and ended SIGNOFF PASS on all six configurations. The
macro's own run took 30 s. The run on ace397d had shared its machine, so
the two times are not set side by side here. On a 2-core machine 78 min
of processor time would take about 40 minutes.

### Figures before and after

Every figure of `signoff run signoff/humtia.toml`, before and after the
benches' largest steps and lengths were set from what each measures, on
the same circuits (out_amp extracted, the other blocks schematics). Before
is a clean clone of commit e9e225e, run on 2026-12-21 from 11:00 to
11:48 UTC. After is the benches and settling transients of commit e7f465a
(their comments and the function bench's code parameter aside) on the
circuits of e9e225e, run from 12:04 to 12:21 UTC beside it on the same
8-core machine. Both ended SIGNOFF PASS. The table is written by
`python3 doc/compare_values.py BEFORE AFTER` from the two runs'
`spec/values.csv`, and marks a figure that moved more than 1%, 0.2 dB for
a figure in dB or 0.5 deg for a margin.

Only `relapse` moved beyond that. It is the largest sag of sleep_late
below vdd over 2 ms of power-down, a few microvolts before and a few
nanovolts after against its 100 mV limit, and it scattered as much between
two step sizes of e9e225e's own deck (Design failures, Bench cost). Every
other figure is within 0.77%, 0.015 dB and 0.001 deg.

| Row | Where | Before | After | Change | Unit | |
|---|---|---|---|---|---|---|
| function_typical | tt | 0.995104 | 0.995104 | +0.00% | V |  |
| function | tt | 0.995104 | 0.995104 | +0.00% | V |  |
| function | ss_cold | 1.11311 | 1.11311 | +0.00% | V |  |
| function | ss_hot | 1.15545 | 1.15545 | +0.00% | V |  |
| function | ff_cold | 0.840006 | 0.840006 | +0.00% | V |  |
| function | ff_hot | 0.871093 | 0.871093 | +0.00% | V |  |
| transimpedance | tt | 120 | 120 | +0 | dBOhm |  |
| transimpedance | ss_cold | 120.959 | 120.959 | +0 | dBOhm |  |
| transimpedance | ss_hot | 121.302 | 121.302 | +0 | dBOhm |  |
| transimpedance | ff_cold | 118.529 | 118.529 | +0 | dBOhm |  |
| transimpedance | ff_hot | 118.873 | 118.873 | +0 | dBOhm |  |
| bandwidth | tt | 81.6073 | 81.6073 | +0.00% | kHz |  |
| bandwidth | ss_cold | 60.3787 | 60.3787 | +0.00% | kHz |  |
| bandwidth | ss_hot | 61.3856 | 61.3856 | +0.00% | kHz |  |
| bandwidth | ff_cold | 105.087 | 105.087 | +0.00% | kHz |  |
| bandwidth | ff_hot | 101.745 | 101.745 | +0.00% | kHz |  |
| noise | tt | 66.9388 | 66.9388 | +0.00% | pA |  |
| noise | ss_cold | 60.3195 | 60.3195 | +0.00% | pA |  |
| noise | ss_hot | 69.1647 | 69.1647 | +0.00% | pA |  |
| noise | ff_cold | 65.9616 | 65.9616 | +0.00% | pA |  |
| noise | ff_hot | 76.9366 | 76.9366 | +0.00% | pA |  |
| tia_phase_margin | tt | 78.3758 | 78.3758 | +0 | deg |  |
| tia_phase_margin | ss_cold | 79.6985 | 79.6986 | +0.0001 | deg |  |
| tia_phase_margin | ss_hot | 79.8944 | 79.8944 | +0 | deg |  |
| tia_phase_margin | ff_cold | 75.8858 | 75.8858 | +0 | deg |  |
| tia_phase_margin | ff_hot | 76.3808 | 76.3808 | +0 | deg |  |
| output_phase_margin | tt | 65.071 | 65.071 | +0 | deg |  |
| output_phase_margin | ss_cold | 71.6281 | 71.6281 | +0 | deg |  |
| output_phase_margin | ss_hot | 69.1004 | 69.1004 | +0 | deg |  |
| output_phase_margin | ff_cold | 60.2094 | 60.2094 | +0 | deg |  |
| output_phase_margin | ff_hot | 56.8045 | 56.8045 | +0 | deg |  |
| startup_output | tt | 295.875 | 295.875 | +0.00% | mV |  |
| startup_output | ss_cold | 332.136 | 332.136 | +0.00% | mV |  |
| startup_output | ss_hot | 342.998 | 342.998 | +0.00% | mV |  |
| startup_output | ff_cold | 249.94 | 249.94 | +0.00% | mV |  |
| startup_output | ff_hot | 257.108 | 257.108 | +0.00% | mV |  |
| startup_bias | tt | 1 | 1 | +0.00% |  |  |
| startup_bias | ss_cold | 1 | 1 | +0.00% |  |  |
| startup_bias | ss_hot | 1 | 1 | +0.00% |  |  |
| startup_bias | ff_cold | 1 | 1 | +0.00% |  |  |
| startup_bias | ff_hot | 1 | 1 | +0.00% |  |  |
| wakeup | tt | 13.9585 | 13.9562 | -0.02% | us |  |
| wakeup | ss_cold | 18.2921 | 18.2866 | -0.03% | us |  |
| wakeup | ss_hot | 15.7738 | 15.8022 | +0.18% | us |  |
| wakeup | ff_cold | 11.4043 | 11.3979 | -0.06% | us |  |
| wakeup | ff_hot | 10.1742 | 10.1607 | -0.13% | us |  |
| supply_active | tt | 282.551 | 282.551 | +0.00% | uA |  |
| supply_powerdown | tt | 0.22994 | 0.231643 | +0.74% | nA |  |
| supply_powerdown | ss_cold | 0.183898 | 0.183949 | +0.03% | nA |  |
| supply_powerdown | ss_hot | 0.674948 | 0.67531 | +0.05% | nA |  |
| supply_powerdown | ff_cold | 0.278613 | 0.278556 | -0.02% | nA |  |
| supply_powerdown | ff_hot | 0.952702 | 0.95404 | +0.14% | nA |  |
| thd | tt vdd=1.62 | -77.2452 | -77.2486 | -0.0034 | dBc |  |
| thd | ss_cold vdd=1.62 | -77.1691 | -77.1657 | +0.0034 | dBc |  |
| thd | ss_hot vdd=1.62 | -75.1703 | -75.1694 | +0.0009 | dBc |  |
| thd | ff_cold vdd=1.62 | -80.3263 | -80.3295 | -0.0032 | dBc |  |
| thd | ff_hot vdd=1.62 | -80.5774 | -80.5786 | -0.0012 | dBc |  |
| thd_stretch | tt vdd=1.62 | -77.2452 | -77.2486 | -0.0034 | dBc |  |
| thd_stretch | ss_cold vdd=1.62 | -77.1691 | -77.1657 | +0.0034 | dBc |  |
| thd_stretch | ss_hot vdd=1.62 | -75.1703 | -75.1694 | +0.0009 | dBc |  |
| thd_stretch | ff_cold vdd=1.62 | -80.3263 | -80.3295 | -0.0032 | dBc |  |
| thd_stretch | ff_hot vdd=1.62 | -80.5774 | -80.5786 | -0.0012 | dBc |  |
| supply_active_mismatch | tt sample 1 | 271.113 | 271.113 | +0.00% | uA |  |
| supply_active_mismatch | tt sample 2 | 250.126 | 250.126 | +0.00% | uA |  |
| supply_active_mismatch | tt sample 3 | 263.766 | 263.766 | +0.00% | uA |  |
| supply_active_mismatch | tt sample 4 | 301.151 | 301.151 | +0.00% | uA |  |
| supply_active_mismatch | tt sample 5 | 283.585 | 283.585 | +0.00% | uA |  |
| supply_active_mismatch | tt sample 6 | 274.252 | 274.252 | +0.00% | uA |  |
| supply_active_mismatch | tt sample 7 | 267.15 | 267.15 | +0.00% | uA |  |
| supply_active_mismatch | tt sample 8 | 271.655 | 271.655 | +0.00% | uA |  |
| thd_mismatch | tt vdd=1.62 sample 1 | -76.8647 | -76.8597 | +0.005 | dBc |  |
| thd_mismatch | tt vdd=1.62 sample 2 | -76.182 | -76.1786 | +0.0034 | dBc |  |
| thd_mismatch | tt vdd=1.62 sample 3 | -76.5504 | -76.5494 | +0.001 | dBc |  |
| thd_mismatch | tt vdd=1.62 sample 4 | -77.7614 | -77.7618 | -0.0004 | dBc |  |
| thd_mismatch | tt vdd=1.62 sample 5 | -77.384 | -77.3845 | -0.0005 | dBc |  |
| thd_mismatch | tt vdd=1.62 sample 6 | -77.1499 | -77.149 | +0.0009 | dBc |  |
| thd_mismatch | tt vdd=1.62 sample 7 | -76.6821 | -76.682 | +0.0001 | dBc |  |
| thd_mismatch | tt vdd=1.62 sample 8 | -76.6958 | -76.6952 | +0.0006 | dBc |  |
| model_bandwidth | tt | 0.784088 | 0.784088 | +0.00% | % |  |
| model_bandwidth | ss_cold | 0.224947 | 0.224947 | +0.00% | % |  |
| model_bandwidth | ss_hot | 0.549107 | 0.549107 | +0.00% | % |  |
| model_bandwidth | ff_cold | 3.97979 | 3.97979 | +0.00% | % |  |
| model_bandwidth | ff_hot | 2.97665 | 2.97665 | +0.00% | % |  |
| vref_peak | tt | 55.6807 | 55.7433 | +0.11% | uA |  |
| vref_peak | ss_cold | 39.2116 | 39.2533 | +0.11% | uA |  |
| vref_peak | ss_hot | 39.4603 | 39.479 | +0.05% | uA |  |
| vref_peak | ff_cold | 78.7566 | 78.6968 | -0.08% | uA |  |
| vref_peak | ff_hot | 71.7682 | 71.7643 | -0.01% | uA |  |
| hold | tt | 1.92474 | 1.92474 | +0.00% | mV |  |
| hold | ss_cold | 2.0235 | 2.0235 | +0.00% | mV |  |
| hold | ss_hot | 3.06487 | 3.06487 | +0.00% | mV |  |
| hold | ff_cold | 1.29372 | 1.29372 | +0.00% | mV |  |
| hold | ff_hot | 1.99805 | 1.99805 | +0.00% | mV |  |
| bias_line | tt | 1.01314 | 1.01314 | +0.00% |  |  |
| bias_line | ss_cold | 1.01413 | 1.01413 | +0.00% |  |  |
| bias_line | ss_hot | 1.01284 | 1.01284 | +0.00% |  |  |
| bias_line | ff_cold | 1.01368 | 1.01368 | +0.00% |  |  |
| bias_line | ff_hot | 1.0125 | 1.0125 | +0.00% |  |  |
| relapse | tt | 0.00110085 | 3.22891e-06 | -99.71% | mV | moved |
| relapse | ss_cold | 0.000616733 | 3.28731e-06 | -99.47% | mV | moved |
| relapse | ss_hot | 0.00133763 | 1.56582e-05 | -98.83% | mV | moved |
| relapse | ff_cold | 0.00964753 | 2.40267e-06 | -99.98% | mV | moved |
| relapse | ff_hot | 0.00357279 | 2.05128e-05 | -99.43% | mV | moved |
| lowen_hold | tt | 1.92447 | 1.92447 | +0.00% | mV |  |
| lowen_hold | ss_cold | 2.02319 | 2.02319 | +0.00% | mV |  |
| lowen_hold | ss_hot | 3.0644 | 3.0644 | +0.00% | mV |  |
| lowen_hold | ff_cold | 1.29355 | 1.29355 | +0.00% | mV |  |
| lowen_hold | ff_hot | 1.99779 | 1.99779 | +0.00% | mV |  |
| step | tt | 15.1655 | 15.158 | -0.05% | us |  |
| step | ss_cold | 18.0869 | 18.0827 | -0.02% | us |  |
| step | ss_hot | 17.0988 | 17.0902 | -0.05% | us |  |
| step | ff_cold | 17.6721 | 17.6685 | -0.02% | us |  |
| step | ff_hot | 14.0491 | 14.0597 | +0.08% | us |  |
| model_noise | tt | 1.30844 | 1.30844 | +0.00% | % |  |
| model_noise | ss_cold | 1.72654 | 1.72653 | -0.00% | % |  |
| model_noise | ss_hot | 1.31142 | 1.31142 | +0.00% | % |  |
| model_noise | ff_cold | 1.25144 | 1.25144 | +0.00% | % |  |
| model_noise | ff_hot | 0.997309 | 0.997309 | +0.00% | % |  |
| model_own_bandwidth | tt | 82.2472 | 82.2472 | +0.00% | kHz |  |
| model_own_bandwidth | ss_cold | 60.5145 | 60.5145 | +0.00% | kHz |  |
| model_own_bandwidth | ss_hot | 61.7226 | 61.7226 | +0.00% | kHz |  |
| model_own_bandwidth | ff_cold | 109.269 | 109.269 | +0.00% | kHz |  |
| model_own_bandwidth | ff_hot | 104.774 | 104.774 | +0.00% | kHz |  |
| range_transimpedance | tt range=1 | 0.00232917 | 0.00232917 | +0 | dB |  |
| range_transimpedance | tt range=2 | 0.00264332 | 0.00264332 | +0 | dB |  |
| range_transimpedance | ss_cold range=1 | 0.962882 | 0.962882 | +0 | dB |  |
| range_transimpedance | ss_cold range=2 | 0.964925 | 0.964925 | +0 | dB |  |
| range_transimpedance | ss_hot range=1 | 1.30612 | 1.30612 | +0 | dB |  |
| range_transimpedance | ss_hot range=2 | 1.30865 | 1.30865 | +0 | dB |  |
| range_transimpedance | ff_cold range=1 | -1.47069 | -1.47069 | +0 | dB |  |
| range_transimpedance | ff_cold range=2 | -1.47152 | -1.47152 | +0 | dB |  |
| range_transimpedance | ff_hot range=1 | -1.12531 | -1.12531 | +0 | dB |  |
| range_transimpedance | ff_hot range=2 | -1.12502 | -1.12502 | +0 | dB |  |
| range_bandwidth | tt range=1 | 282.081 | 282.081 | +0.00% | kHz |  |
| range_bandwidth | tt range=2 | 360.573 | 360.573 | +0.00% | kHz |  |
| range_bandwidth | ss_cold range=1 | 198.542 | 198.542 | +0.00% | kHz |  |
| range_bandwidth | ss_cold range=2 | 280.591 | 280.591 | +0.00% | kHz |  |
| range_bandwidth | ss_hot range=1 | 210.921 | 210.921 | +0.00% | kHz |  |
| range_bandwidth | ss_hot range=2 | 285.212 | 285.212 | +0.00% | kHz |  |
| range_bandwidth | ff_cold range=1 | 464.988 | 464.988 | +0.00% | kHz |  |
| range_bandwidth | ff_cold range=2 | 596.937 | 596.937 | +0.00% | kHz |  |
| range_bandwidth | ff_hot range=1 | 395.949 | 395.949 | +0.00% | kHz |  |
| range_bandwidth | ff_hot range=2 | 631.671 | 631.671 | +0.00% | kHz |  |
| range_tia_phase_margin | tt range=1 | 67.7778 | 67.7778 | +0 | deg |  |
| range_tia_phase_margin | tt range=2 | 96.8402 | 96.8402 | +0 | deg |  |
| range_tia_phase_margin | ss_cold range=1 | 68.3354 | 68.3354 | +0 | deg |  |
| range_tia_phase_margin | ss_cold range=2 | 98.0229 | 98.0229 | +0 | deg |  |
| range_tia_phase_margin | ss_hot range=1 | 68.7389 | 68.7389 | +0 | deg |  |
| range_tia_phase_margin | ss_hot range=2 | 98.6561 | 98.6561 | +0 | deg |  |
| range_tia_phase_margin | ff_cold range=1 | 65.2838 | 65.2838 | +0 | deg |  |
| range_tia_phase_margin | ff_cold range=2 | 92.7537 | 92.7537 | +0 | deg |  |
| range_tia_phase_margin | ff_hot range=1 | 66.124 | 66.124 | +0 | deg |  |
| range_tia_phase_margin | ff_hot range=2 | 95.5449 | 95.5449 | +0 | deg |  |
| range1_noise | tt range=1 | 169.171 | 169.171 | +0.00% | pA |  |
| range1_noise | ss_cold range=1 | 146.86 | 146.86 | +0.00% | pA |  |
| range1_noise | ss_hot range=1 | 168.412 | 168.412 | +0.00% | pA |  |
| range1_noise | ff_cold range=1 | 172.43 | 172.43 | +0.00% | pA |  |
| range1_noise | ff_hot range=1 | 200.91 | 200.91 | +0.00% | pA |  |
| range2_noise | tt range=2 | 639.261 | 639.261 | +0.00% | pA |  |
| range2_noise | ss_cold range=2 | 550.884 | 550.884 | +0.00% | pA |  |
| range2_noise | ss_hot range=2 | 620.085 | 620.085 | +0.00% | pA |  |
| range2_noise | ff_cold range=2 | 666.318 | 666.318 | +0.00% | pA |  |
| range2_noise | ff_hot range=2 | 767.809 | 767.809 | +0.00% | pA |  |
| range_thd | tt range=1 vdd=1.62 | -76.3898 | -76.3948 | -0.005 | dBc |  |
| range_thd | tt range=2 vdd=1.62 | -75.4665 | -75.4703 | -0.0038 | dBc |  |
| range_thd | ss_cold range=1 vdd=1.62 | -74.6576 | -74.643 | +0.0146 | dBc |  |
| range_thd | ss_cold range=2 vdd=1.62 | -71.5456 | -71.5375 | +0.0081 | dBc |  |
| range_thd | ss_hot range=1 vdd=1.62 | -73.8216 | -73.8184 | +0.0032 | dBc |  |
| range_thd | ss_hot range=2 vdd=1.62 | -72.0224 | -72.0174 | +0.005 | dBc |  |
| range_thd | ff_cold range=1 vdd=1.62 | -80.0223 | -80.0167 | +0.0056 | dBc |  |
| range_thd | ff_cold range=2 vdd=1.62 | -80.1133 | -80.1162 | -0.0029 | dBc |  |
| range_thd | ff_hot range=1 vdd=1.62 | -78.3056 | -78.3122 | -0.0066 | dBc |  |
| range_thd | ff_hot range=2 vdd=1.62 | -77.2514 | -77.2516 | -0.0002 | dBc |  |
| range_hold | tt range=1 | 1.92474 | 1.92474 | +0.00% | mV |  |
| range_hold | tt range=2 | 2.18959 | 2.18959 | +0.00% | mV |  |
| range_hold | ss_cold range=1 | 2.0235 | 2.0235 | +0.00% | mV |  |
| range_hold | ss_cold range=2 | 2.64702 | 2.64702 | +0.00% | mV |  |
| range_hold | ss_hot range=1 | 3.06487 | 3.06487 | +0.00% | mV |  |
| range_hold | ss_hot range=2 | 3.46724 | 3.46724 | +0.00% | mV |  |
| range_hold | ff_cold range=1 | 1.29372 | 1.29372 | +0.00% | mV |  |
| range_hold | ff_cold range=2 | 1.29372 | 1.29372 | +0.00% | mV |  |
| range_hold | ff_hot range=1 | 1.99805 | 1.99805 | +0.00% | mV |  |
| range_hold | ff_hot range=2 | 2.22222 | 2.22222 | +0.00% | mV |  |
| range_vref_peak | tt range=1 | 52.42 | 52.362 | -0.11% | uA |  |
| range_vref_peak | tt range=2 | 54.7129 | 54.3018 | -0.75% | uA |  |
| range_vref_peak | ss_cold range=1 | 42.077 | 42.0981 | +0.05% | uA |  |
| range_vref_peak | ss_cold range=2 | 65.2178 | 65.3838 | +0.25% | uA |  |
| range_vref_peak | ss_hot range=1 | 42.1226 | 42.1297 | +0.02% | uA |  |
| range_vref_peak | ss_hot range=2 | 69.0189 | 69.2499 | +0.33% | uA |  |
| range_vref_peak | ff_cold range=1 | 74.0977 | 74.0176 | -0.11% | uA |  |
| range_vref_peak | ff_cold range=2 | 66.8453 | 66.8446 | -0.00% | uA |  |
| range_vref_peak | ff_hot range=1 | 67.5076 | 67.5224 | +0.02% | uA |  |
| range_vref_peak | ff_hot range=2 | 60.8035 | 60.8132 | +0.02% | uA |  |
| range_supply_active | tt range=2 | 333.811 | 333.811 | +0.00% | uA |  |
| range_supply_powerdown | tt range=1 | 0.230482 | 0.23225 | +0.77% | nA |  |
| range_supply_powerdown | tt range=2 | 0.231777 | 0.233481 | +0.74% | nA |  |
| range_supply_powerdown | ss_cold range=1 | 0.183449 | 0.184112 | +0.36% | nA |  |
| range_supply_powerdown | ss_cold range=2 | 0.184118 | 0.184484 | +0.20% | nA |  |
| range_supply_powerdown | ss_hot range=1 | 0.67356 | 0.673893 | +0.05% | nA |  |
| range_supply_powerdown | ss_hot range=2 | 0.670732 | 0.671059 | +0.05% | nA |  |
| range_supply_powerdown | ff_cold range=1 | 0.281087 | 0.282525 | +0.51% | nA |  |
| range_supply_powerdown | ff_cold range=2 | 0.285853 | 0.284573 | -0.45% | nA |  |
| range_supply_powerdown | ff_hot range=1 | 0.95037 | 0.949375 | -0.10% | nA |  |
| range_supply_powerdown | ff_hot range=2 | 0.944022 | 0.944444 | +0.04% | nA |  |
| range_change_settling | tt | 11.1318 | 11.1267 | -0.05% | us |  |
| range_change_settling | ss_cold | 14.7549 | 14.7502 | -0.03% | us |  |
| range_change_settling | ss_hot | 14.9108 | 14.9057 | -0.03% | us |  |
| range_change_settling | ff_cold | 7.97556 | 7.96749 | -0.10% | us |  |
| range_change_settling | ff_hot | 8.05091 | 8.04141 | -0.12% | us |  |
| range_change_vref_peak | tt | 24.0789 | 24.1131 | +0.14% | uA |  |
| range_change_vref_peak | ss_cold | 21.6449 | 21.6391 | -0.03% | uA |  |
| range_change_vref_peak | ss_hot | 22.0567 | 22.0861 | +0.13% | uA |  |
| range_change_vref_peak | ff_cold | 24.9934 | 24.9993 | +0.02% | uA |  |
| range_change_vref_peak | ff_hot | 27.4465 | 27.4513 | +0.02% | uA |  |
| wakeup_mismatch | tt sample 1 | 14.0619 | 14.0601 | -0.01% | us |  |
| wakeup_mismatch | tt sample 2 | 14.0743 | 14.0746 | +0.00% | us |  |
| wakeup_mismatch | tt sample 3 | 14.0603 | 14.0599 | -0.00% | us |  |
| wakeup_mismatch | tt sample 4 | 13.9933 | 13.9924 | -0.01% | us |  |
| wakeup_mismatch | tt sample 5 | 13.7672 | 13.7708 | +0.03% | us |  |
| wakeup_mismatch | tt sample 6 | 14.2674 | 14.2597 | -0.05% | us |  |
| wakeup_mismatch | tt sample 7 | 14.2013 | 14.2076 | +0.04% | us |  |
| wakeup_mismatch | tt sample 8 | 14.0676 | 14.0701 | +0.02% | us |  |
| hold_mismatch | tt sample 1 | 1.92433 | 1.92433 | +0.00% | mV |  |
| hold_mismatch | tt sample 2 | 1.92145 | 1.92145 | +0.00% | mV |  |
| hold_mismatch | tt sample 3 | 1.92424 | 1.92424 | +0.00% | mV |  |
| hold_mismatch | tt sample 4 | 1.92493 | 1.92492 | -0.00% | mV |  |
| hold_mismatch | tt sample 5 | 1.92485 | 1.92485 | +0.00% | mV |  |
| hold_mismatch | tt sample 6 | 1.92279 | 1.92279 | +0.00% | mV |  |
| hold_mismatch | tt sample 7 | 1.92431 | 1.92431 | +0.00% | mV |  |
| hold_mismatch | tt sample 8 | 1.92452 | 1.92452 | +0.00% | mV |  |
| vref_peak_mismatch | tt sample 1 | 55.6403 | 55.7211 | +0.15% | uA |  |
| vref_peak_mismatch | tt sample 2 | 55.886 | 55.9179 | +0.06% | uA |  |
| vref_peak_mismatch | tt sample 3 | 55.636 | 55.6471 | +0.02% | uA |  |
| vref_peak_mismatch | tt sample 4 | 56.1445 | 56.2264 | +0.15% | uA |  |
| vref_peak_mismatch | tt sample 5 | 55.7268 | 55.7315 | +0.01% | uA |  |
| vref_peak_mismatch | tt sample 6 | 55.8604 | 55.8602 | -0.00% | uA |  |
| vref_peak_mismatch | tt sample 7 | 55.4383 | 55.5045 | +0.12% | uA |  |
| vref_peak_mismatch | tt sample 8 | 55.5589 | 55.6173 | +0.11% | uA |  |

238 figures, 5 moved beyond the tolerance.

## Time step of the vref peak

The `vref_peak_ua` figures of `function` and `range_change` are the
largest current through the reference's 100 Ohm at a mode or range change,
and the spike can be narrower than a bench's largest step. Each is set
below beside a run with a 10 ns largest step, at the worst corner of each
row that reads it. The 10 ns runs are the decks of commit 751802e with
their tran line set to `tran 10n 420u 0 10n uic` (`function`) and `tran
10n 650u 0 10n uic` (`range_change`), run on 2026-12-21 from 18:45 to
18:58 UTC. Before is commit 751802e as it stands (19:00 to 19:04 UTC),
after is commit f0a6849 (19:21 to 19:23 UTC, and for `range_change`,
whose deck has not changed since 2365f3d, 27c0c0b at 19:09 UTC). Every
run is

```
signoff sim signoff/humtia.toml BENCH --corner CORNER --at range=RANGE -j 1 --samples 0 --out build/NAME
```

without `--at` for `range_change`, on the extracted blocks. Processor time
is the user and system time of the bench's ngspice run, read through a
wrapper on `PATH` as in section Bench cost. Because the machine ran other
work, before and after were run again two at a time side by side for it
(19:23 to 19:25 UTC), and the 10 ns runs once more (19:11 to 19:15 UTC).
The `range_change` times are from the runs of the table.
Time points are the rows that ngspice reports for the run.

| Row | Corner | 10 ns (uA) | Before (uA) | After (uA) | After against 10 ns | Processor time before / after / 10 ns (s) | Time points before / after / 10 ns |
|---|---|---|---|---|---|---|---|
| `vref_peak` | ff_cold, range 0 | 60.48 | 60.42 | 60.50 | +0.04% | 9.0 / 10.4 / 67.7 | 2941 / 3345 / 42544 |
| `range_vref_peak` | ss_hot, range 2 | 59.39 | 60.57 | 59.44 | +0.09% | 8.7 / 10.0 / 63.5 | 2775 / 3052 / 42411 |
| `range_vref_peak` | ff_cold, range 1 | 57.25 | 57.23 | 57.21 | -0.05% | 8.8 / 10.6 / 67.8 | 2934 / 3256 / 42540 |
| `range_change_vref_peak` | ff_cold | 31.03 | 30.89 | 30.89 | -0.47% | 8.6 / 8.9 / 109.4 | 3949 / 3949 / 65307 |

The `function` spike that the old step missed comes as the out hold closes
with `sleep_late`, which the bias cell delays by 15.4 us (ff_hot) to
27.7 us (ss_cold) after `en` falls. No source edge lies there to cut the
step, and at ngspice's default truncation tolerance (`trtol` of 7) the
200 ns step read ss_hot in range 2 1.99% high. The same deck on commit
87a4204, whose extracted tia_feedback has the same devices and
capacitances and differs only in the names of the Rf nodes, read 54.20 uA
there (18:40 UTC), which is the level that range 2 holds in power-down
without the spike. The function deck now keeps its 200 ns largest step and
sets `trtol` to 3, so the step shrinks wherever the circuit moves. Over
all five corners and three ranges every `vref_peak_ua` of the new deck is
within 0.45% of the 10 ns run (ss_hot in range 1 the most), where the old
step read ss_hot in range 2 1.99% high and the rest within 0.22%. The 15
runs took 47995 time points against 43158 before. A `trtol` of 1 read
every peak within 0.40% for 57138 time points (commit 27c0c0b).

`range_change` keeps its deck. Its spikes come 6 to 10 ns after its own
code edges, where ngspice cuts the step at each breakpoint, and at 200 ns
its figure is within 0.75% of the 10 ns run at every corner.

No other figure of either bench moved by more than 0.34% between the old
step and the 10 ns run at any corner (`fullscale_v`, `hold_mv` and the
four settling times of `range_change`), and with `trtol` at 3 the
`fullscale_v` and `hold_mv` figures are unchanged to five digits. With
the step settled, the worst `range_vref_peak` is ss_hot in range 2
(59.44 uA), no longer ff_cold in range 1.

### With the macro's wire loads

Once `humtia_open` took its wire loads from the macro's extraction, the
first CI run (`.ci/run` on a clean clone of b387abb, 2026-12-21 from 19:39
to 19:52 UTC) read the function bench's peak at ss_hot in range 2 as
54.91 uA, where a 10 ns run of the same circuit gives 59.48 uA, 7.7% low,
so `range_vref_peak` showed its worst at ff_cold in range 1 (57.80 uA)
instead. The deck now sets `trtol` to 1. The 10 ns runs are the function
deck with its tran line set to `tran 10n 420u 0 10n uic`, on 47b522a
(19:27 to 19:30 UTC, ff_cold in ranges 0 and 1 and ss_hot in range 2) and
on 04d3d1c (19:58 to 20:08 UTC, the other twelve and the 8 mismatch
samples at tt), whose function bench and circuit are the same. The
`trtol` 1 runs are 04d3d1c with that one option changed (19:56 to 20:03
UTC). Each is `signoff sim signoff/humtia.toml function --corner CORNER
--at range=RANGE --samples 0` (`--samples 8` at tt).

| Corner | Range 0: 10 ns / trtol 1 (uA) | Range 1 | Range 2 |
|---|---|---|---|
| tt | 42.82 / 42.84 | 46.29 / 46.31 | 54.30 / 54.30 |
| ss_cold | 37.39 / 37.39 | 42.42 / 42.44 | 54.67 / 54.69 |
| ss_hot | 37.26 / 37.30 | 43.27 / 43.26 | 59.48 / 59.45 |
| ff_cold | 61.17 / 61.18 | 57.80 / 57.88 | 54.37 / 54.38 |
| ff_hot | 57.78 / 57.78 | 54.60 / 54.60 | 54.32 / 54.33 |

Every one of the 15 is within 0.15% of its 10 ns run, and the worst of
the 8 mismatch samples (sample 2) reads 43.33 against 43.31 uA. The worst
of `vref_peak` is ff_cold (61.18 uA) and that of `range_vref_peak` is
ss_hot in range 2 (59.45 uA). `trtol` 1 takes 3638, 4040 and 3951 time
points at ss_hot in range 2 and ff_cold in ranges 0 and 1, against 3044,
3227 and 3466 at 3, 15 to 25% more. `range_change` at ff_cold, its worst
corner, reads 31.04 uA in the same CI run against 31.18 uA at 10 ns
(47b522a's deck, 19:27 to 19:30 UTC), 0.45% low, so its deck stays as
it is.
