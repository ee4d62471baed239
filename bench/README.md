# Benches

Every channel bench is an ngspice deck in this folder that includes
`fixtures.spice` and the top netlist `spice/humtia.spice`, and places one of
two set-ups from the fixtures. `channel` holds the channel in one range, and
`channel_pins` leaves the range pins to the deck. Both contain the ramped
supply, the 0.3 V reference behind 100 Ohm, `en` behind 1 kOhm, the 50 pF and
1 GOhm photodiode, `humtia_open` with its loops brought out, and the 500 pF
and 10 kOhm ADC load. A closed-loop deck joins `tia_drive` to `tia_out`,
`inn` to `fb` and `cm` to `out` on its instance line, and a loop deck puts
Tian's probe into one of those joints instead.

A deck takes a parameter `range` (0 by default) and scales its photocurrents
to that range's full scale (`full_scale`, 1, 5 or 25 uA). A row reads
another range through `at = {range = [1, 2]}`. signoff then writes its own
`.param range` after the deck, and ngspice keeps the last one. The parameter
`code` sets the range pins directly, for the invalid code 10. The
`range_change` deck drives the pins itself. It powers up at code 01, steps
to 00 and back at 0.8 uA, then at 4 uA to 11 and back, 100 us apart.

A bench gets its figures in one of three ways. A plain deck prints
`name = value` lines from its control block, which signoff reads. A deck
with a `post` script writes a record with `wrdata`, and the script in
`measure/` reads it. The analysis benches (AC, noise and loops) are command
benches of `measure/analysis.py`, which first settles the deck from rest and
then runs its analysis from that point (`measure/operating.py`, see
res_xhigh_po below) before its measure module reads the record.

## Channel benches

These are the benches of `signoff/humtia.toml` that CI runs at every corner.

| Bench | Deck | Measured by | Figures | Rows |
|---|---|---|---|---|
| `function` | `function.spice` | the deck, and `measure/rails.py` as its post | `fullscale_v`, `hold_mv`, `vref_peak_ua` | `function_typical`, `function`, `hold`, `vref_peak`, `range_hold`, `range_vref_peak`, `hold_mismatch`, `vref_peak_mismatch` |
| `ac` | `ac.spice` at half of full scale | `measure/bandwidth.py` | `zt_dbohm`, `zt_error_db`, `bw_khz` | `transimpedance`, `bandwidth`, `range_transimpedance`, `range_bandwidth` |
| `noise` | `noise.spice`, dark | `measure/noise.py` | `in_sim_pa`, `in_added_fa`, `in_rms_pa` | `noise`, `range1_noise`, `range2_noise` |
| `tia_loop` | `tia_loop.spice`, dark and at full scale | `measure/loop.py` | `pm_deg`, `gm_db`, and `pm_`, `fc_`, `gm_` of `loop0` and `loop1` | `tia_phase_margin`, `range_tia_phase_margin` |
| `out_loop` | `out_loop.spice` and `miller_loop.spice`, dark and at full scale | `measure/loop.py` | `pm_deg`, `gm_db`, and each loop's own (`outer0`, `outer1`, `inner0`, `inner1`) | `output_phase_margin` |
| `startup` | `startup.spice` | the deck and `measure/power_on.py` | `out_mv`, `idd_ratio`, `off_hold_mv`, `off_idd_na`, `held_from_v`, `unheld_out_mv` | `startup_output`, `startup_bias`, `lowen_hold` |
| `bias` | `bias.spice` | the deck | `iref_low_ua`, `iref_high_ua`, `line_ratio` | `bias_line` |
| `wakeup` | `wakeup.spice` | `measure/settle.py` | `settle_us`, `overshoot_mv` | `wakeup`, `wakeup_mismatch` |
| `supply` | `supply.spice` | the deck, and `measure/rails.py` as its post | `active_ua`, `powerdown_na`, `relapse_mv` | `supply_active`, `supply_powerdown`, `supply_active_mismatch`, `range_supply_active`, `range_supply_powerdown`, `relapse` |
| `thd` | `thd.spice` | `measure/thd.py` | `thd_dbc` | `thd`, `thd_stretch`, `thd_mismatch`, `range_thd` |
| `step` | `step.spice` | `measure/step.py` | `settle_rise_full_us`, `settle_fall_full_us`, `settle_rise_over_us`, `settle_fall_over_us`, `settle_us`, `clip_over_v`, `release_over_us` | `step` |
| `range_change` | `range_change.spice` | `measure/range_change.py` | `settle_01_00_us` and the other three changes, `settle_us`, `vref_peak_ua` | `range_change_settling`, `range_change_vref_peak` |
| `model` | `model/tia_ac.spice`, `model/out_amp_ac.spice` and `noise` from here in the range asked for; in range 0 also `model/tia_wake.spice`, `model/out_amp_swing.spice` and `wakeup` from here, ended at 160 us | `model/characterise.py` | `bw_error_pct`, `bw_khz`, `noise_error_pct`, in range 0 `wakeup_error_pct` and `wakeup_us`, their `reference_` figures from the transistors, and `silicon_zt_dbohm`, `silicon_bw_khz`, `silicon_noise_pa` | `model_bandwidth`, `model_noise`, `model_own_bandwidth`, `model_wakeup`, `range_model_bandwidth`, `range_model_noise` |

The model bench sets the model against the dark channel of the `noise`
deck, whose transimpedance it reads as the output noise over the input
noise, so one run gives both. It fits the model only on block runs. Its
wake-up reference is the `wakeup` deck as it stands, ended once the output
has long settled.

## Block configurations

Each drawn block has its own configuration, with one row on the block
alone. The bench script includes the schematics of the other blocks, and
signoff supplies the drawn one as its extracted netlist.

| Configuration | Bench | Deck | Measured by | Figures | Rows |
|---|---|---|---|---|---|
| `signoff/bias.toml` | `bias_start` | `bias_start.spice`, two bias blocks with the amplifiers' mirror loads on a 1 ms and a 1 us supply ramp | the deck | `idd_slow_ua`, `idd_fast_ua`, `idd_ratio` | `bias_startup`, `bias_start_current` |
| `signoff/tia_opamp.toml` | `tia_opamp_loop` | `tia_loop.spice` in every range, dark and at full scale | `measure/loop.py` | `pm_deg`, `gm_db` and each loop's own | `tia_opamp_phase_margin` |
| `signoff/tia_feedback.toml` | `feedback_ac` | `ac.spice` in every range at half of full scale | `measure/bandwidth.py` | `bw_range0_khz`, `bw_range1_khz`, `bw_range2_khz`, `bw_khz` | `feedback_bandwidth` |
| `signoff/out_amp.toml` | `out_amp_loop` | `out_amp_loop.spice`, out_amp at a gain of 4 at 0 and 0.25 V of input | `measure/loop.py` | `pm_deg`, `gm_db` and each loop's own | `out_amp_phase_margin` |

## Benches without rows

`signoff/humtia.toml` also holds benches that no row reads. The block
benches serve while designing, and the others are run outside CI by `make
ranges`, `make sweeps` or by hand, and are recorded in the records document.

| Bench | Deck | Measured by | Figures | Used by |
|---|---|---|---|---|
| `bias_sequence` | `bias_sequence.spice` | the deck | reference currents, power-down delay, wake-up and supply-ramp figures of the bias block | designing |
| `tia_block` | `tia_block.spice` | the deck | offset, gain, supply, hold, transimpedance, bandwidth, loop margins, Rf noise check, input noise | designing, `make crossings` |
| `out_block` | `out_block.spice` | the deck | gain, bandwidth, offset, margins of both loops, quiescent currents, hold, wake-up, THD | designing, `make crossings` |
| `tia_loop_code10` | `tia_loop.spice` at code 10 and range 2's full scale | `measure/loop.py` | as `tia_loop` | `make ranges` |
| `thd_level` | `thd.spice` at six levels | `measure/thd_level.py` | `thd_0u1_dbc` to `thd_1u0_dbc`, `thd_worst_dbc` | `make sweeps` |
| `headroom`, `headroom_full_scale` | `headroom.spice`, dark and at full scale | `measure/headroom.py` | `conducting_count`, `headroom_min_mv`, and `headroom.txt` with every transistor | by hand, with `--schematic` |
| `xhigh_noise` | `xhigh_noise.spice` | the deck | `xhigh_nv`, `high_nv`, `ideal_nv` | by hand |

`bench/crossings.toml` includes the channel configuration and adds three
crossing corners, for `make crossings`.

## res_xhigh_po

The kit writes `sky130_fd_pr__res_xhigh_po`, which is Rf and out_amp's R1,
as a behavioural resistor, and in ngspice it departs from silicon in three
ways that every bench has to allow for.

Its resistance turns negative above about 47 V across a unit. Newton, gmin
and source stepping, and ngspice's own fallback to a transient operating
point, now and then land on such a false point, with `pd` or `fb` at tens to
hundreds of volts. We therefore start every transient of a channel deck from
rest (`uic`, with the fixture's supply ramped from zero) with `reltol=1e-4`
or tighter. The AC, noise and loop benches take their operating point from
such a transient: its final node voltages become the `.nodeset` of the
analysis, whose `.op` must then stay there. The `supply` deck and that
settling transient use Gear integration, because the trapezoidal rule at
steps of 1 to 5 us rang the string's internal nodes onto the false branch.
Of the block decks, `out_block` takes its operating points from `optran`,
and `tia_block` sets `.nodeset` start values. A Gear transient of the dark
channel held in power-down from the start, at 1 us steps, ended on the
false branch at ss_cold (`vref` at -0.22 V and 400 uA flowing back into the
supply after 150 us), so no bench takes an operating point of the channel
in power-down.

A transient can also end on the false branch with every figure still inside
its row. Three `supply` runs with the trapezoidal rule at 1 to 5 us steps
ended with Rf's inner nodes at -26 V to 5.7 GV and wrong supply currents
that met their limits (design failures, section Bench cost). Every transient
deck that reads a current or a settled level therefore saves the inner nodes
`r1` to `r24` of each Rf string that it holds (they are labelled in
tia_feedback's drawing, so the extracted netlist keeps their names) and
out_amp's `r1_mid`, and writes everything it saved with `wrdata rails.txt
all` right after its `tran`, before any `let`. `measure/rails.py` then fails
the run if a node of that record ends outside -0.5 to 2.5 V, and names the
node and its voltage. This is the band that `rest_point` holds the analysis
benches' start to. It does not follow the corner's supply, because a true
point stays within a junction drop of the rails and a false one lies tens of
volts or more away. A bench's post script runs the check before it prints a
figure, the `function` and `supply` decks (which print their own figures)
have it as their post, and the model bench checks its transistor transients
(`tia_wake`, `out_amp_swing` and the `wakeup` deck) and `thd_level` each of
its levels the same way. The `bias` deck holds no `res_xhigh_po`, and the
block decks (`tia_block`, `out_block`, `bias_sequence`), which feed no row,
are left out.

It makes no thermal noise in `.noise`, which the `xhigh_noise` deck shows
against `res_high_po` and an ideal resistor of the same value (records
document, section Runs outside CI). The `noise`
deck therefore measures the range's own Rf (25, 5 or 1 spare units), R1 (two
spare units, 20 kOhm in every range) and R2 (six spare `res_high_po` units),
and `measure/noise.py` adds 4kT/R of Rf and of R1, referred through R2, at
the corner's temperature. `tia_block` adds the part of 4kT/Rf that its own Rf
noise check lacks.

It has no temperature coefficient, so Rf and R1 keep their nominal value at
every corner. The model's `silicon_` figures restore the kit's law.
