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

Every figure below comes from `make crossings` on 2026-12-21, from 01:25 to
01:55 UTC, on the tree of commit 67631e9. That commit simulates the
extracted out_amp in every channel bench, so out_amp is its drawn core here
and the other blocks are schematics. The block benches `tia_block` and
`bias` do not contain out_amp. Commit f895c31 landed during the run. It
gives the settling transient of the command benches a 100 ns largest step,
which changes their run time and not their figures (ac at tt gave 81.0019
kHz with and without it), and makes the step bench take 50 ns steps. The
step runs, which came last, used both.

The target runs, side by side for the three corners,

```
signoff sim bench/crossings.toml BENCH --corner CORNER --samples 0 -j 1 --out build/crossings/CORNER/BENCH
```

for BENCH in bias, tia_block, out_block, function, ac, noise, tia_loop,
out_loop, startup, wakeup, supply, thd and step, and leaves each printout in
`build/crossings/CORNER-BENCH.txt`. All 39 runs ended with exit 0.
`--samples 0` leaves out the mismatch rows, which belong at tt. The thd
rows set the supply to 1.62 V themselves, so THD at ff_passives_high's own
1.98 V was not run.

A first crossing run on the schematic of out_amp (tree of 9ecca0f, with
Rcb then split into 41.37 um units) met every row as well. Against it, the
drawn core raised the active supply current by about 2% (out_amp alone went
from 149 to 155 uA in out_block at ff_hot_low), lowered the bandwidth at
ss_passives_low from 107.4 to 105.0 kHz, moved the vref peak by up to 3%
(49.2, 44.8 and 55.5 uA before), the power-down current by up to 12% and
THD by up to 1 dB. The other figures moved by 1% or less.

## Channel rows

Every row was met at all three corners. No run crashed, and no figure was
left unmeasured.

| Row | Figure | Limit | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|
| function | function.fullscale_v (V) | 0.708 to 1.4125 | 0.8712 | 0.8305 | 1.1686 |
| transimpedance | ac.zt_dbohm (dBOhm) | 117 to 123 | 118.87 | 118.43 | 121.40 |
| bandwidth | ac.bw_khz (kHz) | at least 40 | 101.1 | 105.0 | 60.7 |
| noise | noise.in_rms_pa (pA) | at most 120 | 75.5 | 65.0 | 67.4 |
| tia_phase_margin | tia_loop.pm_deg (deg) | at least 50 | 72.9 | 72.0 | 76.5 |
| output_phase_margin | out_loop.pm_deg (deg) | at least 50 | 57.1 | 59.7 | 68.9 |
| startup_output | startup.out_mv (mV) | 212.4 to 423.7 | 257.2 | 247.3 | 346.6 |
| startup_bias | startup.idd_ratio | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 |
| lowen_hold | startup.off_hold_mv (mV) | at most 10 | 2.77 | 2.02 | 2.00 |
| bias_line | bias.line_ratio | 0.95 to 1.05 | 1.0125 | 1.0139 | 1.0126 |
| wakeup | wakeup.settle_us (us) | at most 50 | 8.97 | 10.97 | 17.17 |
| supply_active | supply.active_ua (uA) | at most 450, at tt | 378.0 | 295.3 | 281.3 |
| supply_powerdown | supply.powerdown_na (nA) | at most 500 | 0.740 | 0.162 | 0.840 |
| relapse | supply.relapse_mv (mV) | at most 100 | 0.0018 | 0.0018 | 0.0038 |
| thd, at 1.62 V | thd.thd_dbc (dBc) | at most -55 | -80.6 | -80.4 | -77.3 |
| thd_stretch, at 1.62 V | thd.thd_dbc (dBc) | at most -70 | -80.6 | -80.4 | -77.3 |
| vref_peak | function.vref_peak_ua (uA) | at most 100 | 50.1 | 44.6 | 57.3 |
| hold | function.hold_mv (mV) | at most 10 | 2.77 | 2.02 | 2.00 |
| step | step.settle_us (us) | at most 50 | 9.57 | 9.64 | 21.85 |

The limit of supply_active holds at tt only, so its figures here are for
information. The thinnest margins are the output amplifier loop at
ff_hot_low (57.1 deg), the transimpedance at ss_passives_low (1.4 dB above
its minimum) and the start-up output at ss_passives_low (35 mV above its
minimum). The loop margin is close to that of the locked ff_hot corner
(56.8 deg), so the low supply costs it almost nothing. ff_passives_high is
the slowest corner in time, because its Rf Cf pole is the lowest, and it
gives the longest wake-up and step settling.

## Block benches

The block benches have no rows of their own, and their figures are kept
here so that later runs can be compared. The bias bench runs two copies of
the bias block, at 1.62 V and at 1.98 V.

| Figure | Unit | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|
| iref_low_ua, at 1.62 V | uA | 6.721 | 5.272 | 4.888 |
| iref_high_ua, at 1.98 V | uA | 6.805 | 5.346 | 4.949 |
| line_ratio | | 1.0125 | 1.0139 | 1.0126 |

The tia_block bench runs the transimpedance stage and its feedback network
without out_amp, fed from ideal 5 uA bias references, so its transimpedance
is Rf alone.

| Figure | Unit | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|
| offset_mv | mV | -1.06 | -0.68 | -1.47 |
| rf_kohm | kOhm | 212.5 | 212.7 | 287.2 |
| zt_dbohm | dBOhm | 106.54 | 106.55 | 109.16 |
| bw_khz | kHz | 102.1 | 101.6 | 58.9 |
| fc_mhz, loop crossover | MHz | 3.19 | 3.88 | 3.27 |
| pm_deg | deg | 70.3 | 71.6 | 76.7 |
| gm_db | dB | 22.3 | 20.8 | 21.0 |
| in_rms_pa | pA | 67.1 | 56.3 | 57.2 |
| idd_ua | uA | 119.1 | 117.2 | 120.6 |
| idd_sleep_na | nA | 0.328 | 0.153 | 0.329 |
| hold_pd_mv | mV | -1.99 | -1.54 | -1.43 |

The out_block bench runs the extracted out_amp alone, fed from ideal 5 uA
references. Its THD is at 1.62 V with the output from 0.3 to 1.3 V.

| Figure | Unit | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|
| gain | | 4.129 | 3.919 | 4.087 |
| bw_khz | kHz | 490 | 670 | 286 |
| offset_mv | mV | 0.147 | 0.094 | 0.198 |
| pm_deg, lowest of four loops | deg | 65.9 | 64.6 | 68.8 |
| gm_db, lowest of four loops | dB | 19.3 | 18.7 | 21.8 |
| idd_ua | uA | 155.0 | 152.2 | 156.5 |
| iout_q_ua, output NMOS | uA | 55.2 | 53.8 | 55.5 |
| ipmos_q_ua, output PMOS | uA | 79.8 | 78.2 | 80.1 |
| hold_mv | mV | 2.77 | 2.02 | 2.00 |
| idd_pd_na | nA | 0.280 | 0.117 | 0.351 |
| wake_low_mv | mV | -22.7 | -27.3 | -16.5 |
| wake_high_mv | mV | 17.6 | 33.5 | 23.3 |
| wake_settle_us | us | 2.57 | 2.99 | 2.83 |
| thd_dbc | dBc | -77.0 | -79.8 | -76.7 |

The out_amp gain moves from 3.92 to 4.13 because only R2 (`res_high_po`)
has a temperature coefficient in the simulator, while R1 (`res_xhigh_po`)
has none.

## Headroom

In the first run, on the schematic of out_amp, we also ran the headroom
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
pending entry. A case found later at ff_hot_low can become a project row
with `at = {vdd = 1.62}` and `corners = ["ff_hot"]`, because ff_hot_low is
exactly ff_hot at 1.62 V. The two passive crossings cannot be rows, because
`at` sets neither res nor cap, so a case found there would go on the
pending list.
