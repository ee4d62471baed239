# Crossing corners

The five locked corners tie the passives to the transistors (fast with low
resistance and capacitance, slow with high) and put the low supply only on
the slow corners. On silicon these spreads are independent, and a fast die
can still run at 1.62 V. So we ran each block's shortest bench and the
benches of the channel's rows once, outside CI, at three more corners where
the ranges cross. Slow and cold at 1.62 V needs no new corner, because it is
the locked ss_cold.

The three corners are `[[corner]]` entries of `bench/crossings.toml`, which
includes the sign-off configuration. It lies outside `signoff/`, so CI's
whole run never takes it. signoff sets res and cap together on this kit, so
both passive kinds are low or both are high.

| Corner | Process | vdd (V) | Temp (C) | res and cap | Why |
|---|---|---|---|---|---|
| ff_hot_low | ff | 1.62 | 85 | low | Fast and hot at low supply. It is ff_hot at 1.62 V, where the lowest thresholds and the most leakage meet the least headroom. |
| ss_passives_low | ss | 1.62 | -20 | low | Slow transistors against fast passives. Every feedback and compensation network is at its smallest while the amplifiers and the bias are at their slowest. |
| ff_passives_high | ff | 1.98 | 85 | high | Fast transistors against slow passives. The transimpedance and every feedback network are at their largest while the amplifiers are at their fastest. |

## The run

Every figure below comes from `make crossings JOBS=5` on the tree of
commit 47b522a, on 2026-12-21 from 19:28 to 19:36 UTC, with all four
blocks as their extracted netlists and the wire loads of the assembled
macro. The target runs

```
signoff sim bench/crossings.toml BENCH --corner CORNER [--at range=R] --samples 0 -j 1 --out build/crossings/CORNER/rangeR/BENCH
```

for BENCH in bias, tia_block, out_block, function, ac, noise, tia_loop,
out_loop, startup, wakeup, supply, thd, step and range_change in range 0,
and function, ac, noise, tia_loop, out_loop, supply, thd, wakeup and step
in ranges 1 and 2, at each of the three corners, 96 runs in all. A run
without `--at` also prints the ranges that its bench's range rows ask
for. `--samples 0` leaves out the mismatch rows, which belong at tt, and
the THD rows set the supply to 1.62 V themselves, so THD at
ff_passives_high's own 1.98 V was not run. `python3 doc/crossing_tables.py
build/crossings` prints the tables below from the printouts and judges
each figure against its row. In ranges 1 and 2 a range-0 row stands in
where no range row holds the figure (the wake-up, the steps, the output
loop, the supply), and range 0's absolute transimpedance and noise rows
do not apply there.

Of the 96 runs, 83 ended with exit 0. The 12 runs of `ac` and `noise` in
ranges 1 and 2 ended with exit 1 because signoff also judged the locked
range-0 rows `transimpedance` and `noise` on those figures, and every
figure that they printed is in the tables. The 13th was `out_block` at
ff_passives_high, whose first operating point put out_amp's R1 on the
false branch of `res_xhigh_po` (`fb` at 382 V, `r1_mid` at 191 V, read
from the run's deck with signoff's `.spiceinit`), so its closed-loop gain
read 1.7e-10 and its bandwidth was not measured. The same run's later
transient started from that point too, and printed an offset of 593 mV
and 5.3 mA in the output NMOS replica. We mended the bench (design
failures, Macro): its operating point is tried again with a finer step
before the gain and before the transient, as its loop points already
were, and a point that stays false ends the run with exit 1. `out_block`
ran again with the deck of commit 6d22508 at all three corners from 19:38 to 19:40
UTC, each with exit 0, and its table below is that run. The channel's
own rows at ff_passives_high were met in the first run, because every
channel bench starts from rest and checks its points.

## Channel rows

Every row was met at all three corners in all three ranges. The limit of
the active supply current holds at tt only, so its figures here are for
information. The worst active current over the crossings is 445.5 uA, in
range 2 at ff_hot_low, where the lowest thresholds meet the least supply.

### Range 0

| Row | Figure | Limit | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|
| function | function.fullscale_v | 0.708 to 1.4125 | 0.8712 | 0.8305 | 1.169 |
| transimpedance | ac.zt_dbohm | 117 to 123 | 118.9 | 118.4 | 121.4 |
| bandwidth | ac.bw_khz | at least 40 | 99.65 | 103.3 | 60.02 |
| noise | noise.in_rms_pa | at most 120 | 77.59 | 66.84 | 70.36 |
| tia_phase_margin | tia_loop.pm_deg | at least 50 | 76.34 | 75.59 | 80.39 |
| output_phase_margin | out_loop.pm_deg | at least 50 | 56.43 | 59.16 | 68.53 |
| startup_output | startup.out_mv | 212.4 to 423.7 | 257.3 | 247.3 | 346.7 |
| startup_bias | startup.idd_ratio | 0.95 to 1.05 | 1 | 1 | 1 |
| wakeup | wakeup.settle_us | at most 50 | 10.69 | 12.04 | 18.25 |
| supply_active | supply.active_ua | at most 450 | 378.2 (for information) | 294.6 (for information) | 281.9 (for information) |
| supply_powerdown | supply.powerdown_na | at most 500 | 0.6016 | 0.1828 | 0.7099 |
| thd | thd.thd_dbc | at most -55 | -80.71 | -80.62 | -77.5 |
| thd_stretch | thd.thd_dbc | at most -70 | -80.71 | -80.62 | -77.5 |
| vref_peak | function.vref_peak_ua | at most 100 | 39.95 | 37.29 | 51.23 |
| hold | function.hold_mv | at most 10 | 2.77 | 2.023 | 1.998 |
| bias_line | bias.line_ratio | 0.95 to 1.05 | 1.012 | 1.014 | 1.013 |
| relapse | supply.relapse_mv | at most 100 | 2.628e-05 | 3.287e-06 | 2.051e-05 |
| lowen_hold | startup.off_hold_mv | at most 10 | 2.77 | 2.023 | 1.998 |
| step | step.settle_us | at most 50 | 9.403 | 9.451 | 21.31 |
| range_change_settling | range_change.settle_us | at most 50 | 8.246 | 8.146 | 15.24 |
| range_change_vref_peak | range_change.vref_peak_ua | at most 100 | 25.16 | 28.53 | 26.55 |

### Range 1

| Row | Figure | Limit | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|
| function | function.fullscale_v | 0.708 to 1.4125 | 0.8713 | 0.8307 | 1.169 |
| output_phase_margin | out_loop.pm_deg | at least 50 | 57.05 | 59.77 | 69.02 |
| wakeup | wakeup.settle_us | at most 50 | 6.173 | 7.168 | 9.277 |
| supply_active | supply.active_ua | at most 450 | 378.2 (for information) | 294.6 (for information) | 281.9 (for information) |
| relapse | supply.relapse_mv | at most 100 | 2.628e-05 | 3.287e-06 | 2.051e-05 |
| step | step.settle_us | at most 50 | 9.072 | 9.281 | 21.01 |
| range_transimpedance | ac.zt_error_db | -3 to 3 | -1.124 | -1.569 | 1.406 |
| range_bandwidth | ac.bw_khz | at least 40 | 403 | 476.9 | 207.3 |
| range_tia_phase_margin | tia_loop.pm_deg | at least 50 | 65.86 | 64.55 | 70.19 |
| range1_noise | noise.in_rms_pa | at most 300 | 200.8 | 173.2 | 170.2 |
| range_thd | thd.thd_dbc | at most -55 | -78.28 | -78.74 | -75.74 |
| range_hold | function.hold_mv | at most 10 | 2.77 | 2.023 | 1.998 |
| range_vref_peak | function.vref_peak_ua | at most 100 | 44.38 | 42.34 | 49.54 |
| range_supply_powerdown | supply.powerdown_na | at most 500 | 0.5967 | 0.1831 | 0.7067 |

### Range 2

| Row | Figure | Limit | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|
| function | function.fullscale_v | 0.708 to 1.4125 | 0.8725 | 0.8315 | 1.169 |
| output_phase_margin | out_loop.pm_deg | at least 50 | 58 | 60.75 | 69.6 |
| wakeup | wakeup.settle_us | at most 50 | 6.421 | 7.744 | 6.697 |
| relapse | supply.relapse_mv | at most 100 | 2.628e-05 | 3.287e-06 | 2.051e-05 |
| step | step.settle_us | at most 50 | 9.016 | 9.262 | 20.86 |
| range_transimpedance | ac.zt_error_db | -3 to 3 | -1.122 | -1.566 | 1.405 |
| range_bandwidth | ac.bw_khz | at least 40 | 643.6 | 605.4 | 283.7 |
| range_tia_phase_margin | tia_loop.pm_deg | at least 50 | 96.31 | 94.71 | 101.6 |
| range2_noise | noise.in_rms_pa | at most 1200 | 765.2 | 669.4 | 627.8 |
| range_thd | thd.thd_dbc | at most -55 | -77.33 | -76.21 | -75.32 |
| range_hold | function.hold_mv | at most 10 | 2.77 | 2.023 | 1.998 |
| range_vref_peak | function.vref_peak_ua | at most 100 | 55.84 | 56.35 | 54.31 |
| range_supply_active | supply.active_ua | at most 450 | 445.5 (for information) | 345.1 (for information) | 334.7 (for information) |
| range_supply_powerdown | supply.powerdown_na | at most 500 | 0.5867 | 0.1832 | 0.7003 |

The thinnest margins are the output amplifier loop at ff_hot_low (56.4
deg in range 0), the transimpedance at ss_passives_low (1.4 dB above its
minimum) and the start-up output at ss_passives_low (35 mV above its
minimum), as in the earlier crossing run on commit 67631e9, which had
out_amp drawn and the other blocks as schematics. ff_passives_high is the
slowest corner in time, because its Rf Cf pole is the lowest, and gives
the longest wake-up and step settling in range 0. Against that run, with
the other three blocks drawn since and the wire loads of the macro, the
range 0 figures moved by a few percent: the bandwidth at
ss_passives_low from 105.0 to 103.3 kHz, the noise at ff_hot_low from
75.5 to 77.6 pA, the TIA margin up by 3.4 to 3.9 degrees and the wake-up
by 1.1 to 1.7 us. The vref peak at a mode change fell by 6 to 10 uA, as
it did at the locked corners when the blocks were drawn (records
document, Channel sign-off run). We have not traced these moves to one
change.

## Block benches

The block benches have no rows of their own, and their figures are kept
here so that later runs can be compared. The bias bench runs two copies
of the bias block, at 1.62 V and at 1.98 V. The tia_block bench runs the
transimpedance stage and its feedback network without out_amp, fed from
ideal 5 uA bias references, so its transimpedance is Rf alone. The
out_block bench runs the extracted out_amp alone, fed from ideal 5 uA
references, and its THD is at 1.62 V with the output from 0.3 to 1.3 V.
A figure printed twice in one run is given as its two values.

| Bench | Figure | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|
| bias | i_high | 6.808e-06 | 5.332e-06 | 4.96e-06 |
| bias | i_low | 6.724e-06 | 5.259e-06 | 4.898e-06 |
| bias | iref_high_ua | 6.808 | 5.332 | 4.96 |
| bias | iref_low_ua | 6.724 | 5.259 | 4.899 |
| bias | line_ratio | 1.012 | 1.014 | 1.013 |
| tia_block | bw_hz | 1.004e+05 | 9.981e+04 | 5.813e+04 |
| tia_block | bw_khz | 100.4 | 99.81 | 58.13 |
| tia_block | fc | 2.766e+06..2.769e+06 | 3.357e+06..3.357e+06 | 2.706e+06..2.707e+06 |
| tia_block | fc_mhz | 2.766 | 3.357 | 2.706 |
| tia_block | gain_kohm | 212.4 | 212.6 | 287.2 |
| tia_block | gm_db | 23.39 | 21.15 | 21.91 |
| tia_block | hold_pd_mv | -1.995 | -1.536 | -1.426 |
| tia_block | idd_active | -0.0001191 | -0.0001172 | -0.0001206 |
| tia_block | idd_off | -2.283e-10 | -1.64e-10 | -2.453e-10 |
| tia_block | idd_sleep_na | 0.2283 | 0.164 | 0.2453 |
| tia_block | idd_ua | 119.1 | 117.2 | 120.6 |
| tia_block | in_rms_pa | 68.55 | 57.47 | 58.99 |
| tia_block | in_sim_pa | 32.01 | 26.64 | 27.58 |
| tia_block | offset_mv | -1.042 | -0.6759 | -1.451 |
| tia_block | pd_hold | 0.2979 | 0.2984 | 0.2985 |
| tia_block | phase_fc | -106.4..-105.8 | -105.1..-104.5 | -99.5..-98.79 |
| tia_block | pm0_deg | 74.2 | 75.53 | 81.21 |
| tia_block | pm1_deg | 73.56 | 74.93 | 80.5 |
| tia_block | pm_deg | 73.56 | 74.93 | 80.5 |
| tia_block | ref_hold | 0.2999 | 0.2999 | 0.2999 |
| tia_block | ref_zero | 0.3 | 0.3 | 0.3 |
| tia_block | rf_kohm | 212.4 | 212.7 | 287.2 |
| tia_block | rf_kt_fa | 305.1 | 256.4 | 262.4 |
| tia_block | rf_noise_fa | 34.92 | 30.24 | 29.39 |
| tia_block | tia_full | 0.5114 | 0.5119 | 0.5857 |
| tia_block | tia_zero | 0.299 | 0.2993 | 0.2985 |
| tia_block | zt_dbohm | 106.5..106.5 | 106.5..106.5 | 109.2..109.2 |
| out_block | bw_khz | 520.9 | 711 | 298.7 |
| out_block | fc_inner0_khz | 1056 | 1359 | 1053 |
| out_block | fc_inner1_khz | 609.7 | 761.5 | 601.6 |
| out_block | fc_outer0_khz | 301.2 | 403.4 | 219.3 |
| out_block | fc_outer1_khz | 236.5 | 307.9 | 198.5 |
| out_block | gain | 4.129 | 3.919 | 4.087 |
| out_block | gm_db | 18.99 | 18.38 | 21.58 |
| out_block | gm_inner0_db | 63.69 | 62.3 | 63.66 |
| out_block | gm_inner1_db | 61.42 | 60.06 | 61.61 |
| out_block | gm_outer0_db | 18.99 | 18.38 | 21.58 |
| out_block | gm_outer1_db | 21.75 | 21.59 | 22.6 |
| out_block | hold_mv | 2.77 | 2.023 | 1.998 |
| out_block | idd_pd_na | 0.2804 | 0.1097 | 0.3513 |
| out_block | idd_ua | 155 | 152.2 | 156.5 |
| out_block | iout_q_ua | 55.17 | 53.78 | 55.51 |
| out_block | ipmos_q_ua | 79.77 | 78.15 | 80.09 |
| out_block | offset_mv | 0.147 | 0.09361 | 0.1983 |
| out_block | pm_deg | 65.25 | 63.99 | 68.39 |
| out_block | pm_inner0_deg | 73.23 | 73.72 | 76.41 |
| out_block | pm_inner1_deg | 94.36 | 93.4 | 93.9 |
| out_block | pm_outer0_deg | 74.68 | 73.06 | 79.5 |
| out_block | pm_outer1_deg | 65.25 | 63.99 | 68.39 |
| out_block | thd_dbc | -77.24 | -80.07 | -76.83 |
| out_block | wake_high_mv | 19.91 | 34.87 | 23.43 |
| out_block | wake_low_mv | -22.29 | -28.05 | -16.43 |
| out_block | wake_settle_us | 2.521 | 2.913 | 2.738 |

The out_amp gain moves from 3.92 to 4.13 because only R2 (`res_high_po`)
has a temperature coefficient in the simulator, while R1 (`res_xhigh_po`)
has none.

## Headroom

In the first crossing run, on the schematic of out_amp (commit 9ecca0f), we also ran the headroom
benches with `--schematic`: `headroom_full_scale` (1 uA) at all three
corners and `headroom` (no photocurrent) at ff_hot_low. Of the transistors
that carry more than 0.5 uA and are not switches, the lowest Vds minus
Vdsat belong to the same devices as at the locked corners.

| Device | Condition | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|
| out_amp XMl2a, upper half of the series stage-2 load | 1 uA | -75 mV | -55 mV | -66 mV |
| out_amp XM2, stage 2 | 1 uA | -18 mV | -24 mV | -59 mV |
| bias XMn_ratio | 1 uA | 70 mV | 62 mV | 77 mV |
| out_amp XMsink_p and XMsink_n | 1 uA | 101 mV | 79 mV | 110 mV |

XMl2a is out of saturation by design. XM2 leaves saturation only at full
scale, once the output NMOS has turned off above about 0.73 V at out. It is
lowest at ff_passives_high, where full scale takes out to 1.47 V. At
ff_hot_low with no photocurrent XM2 has 565 mV to spare.

## Simulator caveat

`res_xhigh_po` has no temperature coefficient in ngspice, while the kit's
card gives about -2.5e-3 per K. R1 uses the same unit as Rf, so on silicon
the coefficient moves only Rf's own quarter of the transimpedance. By hand,
that takes about 0.3 dB off at 85 C and adds about 0.3 dB at -20 C, so the
three corners would read about 118.6, 118.7 and 121.1 dBOhm, all inside
117 to 123. At 85 C the lower Rf also raises its thermal noise by about 8%,
to about 80 pA at ff_hot_low. These are estimates, not simulations.

## Rows kept

No row missed at a crossing, so the crossings add no project row and no
pending entry. The one failure was a block bench's own operating point,
which no row reads, and it is mended in the bench. A case found later at
ff_hot_low can become a project row with `at = {vdd = 1.62}` and
`corners = ["ff_hot"]`, because ff_hot_low is exactly ff_hot at 1.62 V.
The two passive crossings cannot be rows, because `at` sets neither res
nor cap, so a case found there would go on the pending list.
