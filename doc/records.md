# Records

These are the records too long for CI. The channel's model carries the
long noise spectra, the frequency response to 10 MHz and the wake-up at
every corner. It is linear between its limits, so THD against input level
and the 2 uA overload step stay on the transistors, as do the wake-up and
power-on waveforms that the datasheet describes.

`make sweeps` runs them all, three runs at a time with one ngspice thread
each, into `build/records/BENCH/CORNER` with the printout beside it in
`build/records/BENCH/CORNER.txt`, and writes the model's table with
`python3 -m model.records`. A failed run fails the target. In every run
out_amp is its extracted netlist (capacitance only) and the other blocks
are schematics, which is why signoff says "on the schematic". `make plots`
draws the plots from those folders.

## Model records

The `model` bench at the five corners, run on commit b531233 on 2026-12-21
from 03:28:01 to 03:31:59 UTC, the five corners side by side with one
ngspice thread each, all with exit 0. Each run fits the model at its corner
from block runs, runs the channel's AC, noise and wake-up on transistors as
its reference, and simulates the model. The table was printed by
`model/records.py` from those run folders.

```
signoff sim signoff/humtia.toml model --corner CORNER --samples 0 -j 1 --out build/records/model/CORNER
python3 -m model.records build/records/model tt ss_cold ss_hot ff_cold ff_hot
```

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Transimpedance at 1 kHz (dBOhm) | 120.01 | 120.97 | 121.31 | 118.53 | 118.88 |
| Bandwidth, model (kHz) | 81.59 | 60.22 | 61.37 | 108.10 | 103.69 |
| Bandwidth, transistors (kHz) | 81.00 | 59.97 | 60.97 | 104.32 | 101.10 |
| Bandwidth error (%) | +0.72 | +0.42 | +0.65 | +3.62 | +2.56 |
| Peaking (dB) | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| Response at 1 MHz (dB) | -42.5 | -45.5 | -47.3 | -31.4 | -29.6 |
| Response at 10 MHz (dB) | -112.1 | -116.7 | -118.0 | -98.8 | -94.4 |
| Input noise 10 Hz to 40 kHz, model (pA) | 64.73 | 57.64 | 66.36 | 64.21 | 75.02 |
| Input noise 10 Hz to 40 kHz, transistors (pA) | 65.53 | 58.62 | 67.17 | 64.98 | 75.70 |
| Noise error (%) | 1.22 | 1.66 | 1.22 | 1.19 | 0.90 |
| Input noise density at 10 Hz, model (fA/rtHz) | 1367 | 1187 | 1218 | 1523 | 1658 |
| Input noise density at 1 kHz, model (fA/rtHz) | 318 | 275 | 315 | 326 | 378 |
| Input noise density at 100 kHz, model (fA/rtHz) | 610 | 598 | 672 | 564 | 651 |
| Input noise density at 1 MHz, model (fA/rtHz) | 5225 | 5282 | 5912 | 4708 | 5400 |
| Wake-up to 3 mV, model (us) | 14.54 | 18.56 | 15.42 | 11.11 | 9.94 |
| Wake-up to 3 mV, transistors (us) | 14.42 | 18.29 | 15.24 | 11.13 | 9.84 |
| Wake-up overshoot, model (mV) | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| Silicon transimpedance, kit's tc (dBOhm) | 120.00 | 121.24 | 120.99 | 118.77 | 118.60 |
| Silicon bandwidth, kit's tc (kHz) | 82.04 | 53.41 | 72.88 | 96.37 | 119.47 |
| Silicon noise, kit's tc (pA) | 64.86 | 55.28 | 70.66 | 61.54 | 79.64 |

Bandwidth and noise errors are the model's against the whole channel's AC
and noise runs that the bench makes itself at the same corner. The model's
noise spectra run from 1 Hz to 1 MHz and its response from 1 Hz to 10 MHz
(`model_noise.txt` and `model_ac.txt` in each run folder). Above the
bandwidth the input-referred density rises with the op-amp's voltage noise
across the input capacitance, to about 5 pA/rtHz at 1 MHz, so an integral
to 1 MHz says nothing about the channel in use and is not given. The
silicon figures restore the kit's `res_xhigh_po` temperature law on Rf and
R1 and are not held to any limit. The model's wake-up is a first-order lag
fitted to the transistors' settling time, so it has no overshoot.

![Frequency response](plots/response.png)

![Noise spectrum](plots/noise.png)

## THD against input level

The `thd_level` bench runs the `thd` bench's deck once a level, with a
1 kHz sine of the given peak-to-peak photocurrent on a DC level of half of
it, and every other line unchanged, so the tolerances of the locked `thd`
row hold. The widest, 0.5 uA of DC and of amplitude, is the condition of
that row and reaches the 1 uA full scale. The supply is 1.62 V at every
corner. THD is taken over the last two periods, up to the ninth harmonic.

From `make sweeps` on commit 16cae08, 2026-12-21 from 03:08:44 to
03:26:46 UTC (all 23 runs of the target ended with exit 0):

```
signoff sim signoff/humtia.toml thd_level --corner CORNER --at vdd=1.62 --samples 0 -j 1 --out build/records/thd_level/CORNER
```

| Corner | 0.1 uA | 0.2 uA | 0.3 uA | 0.5 uA | 0.7 uA | 1.0 uA |
|---|---|---|---|---|---|---|
| tt | -127.21 | -118.17 | -111.74 | -86.26 | -77.41 | -77.25 |
| ss_cold | -112.82 | -104.38 | -84.05 | -74.57 | -75.38 | -77.17 |
| ss_hot | -116.44 | -112.94 | -109.17 | -77.06 | -74.44 | -75.17 |
| ff_cold | -126.63 | -119.45 | -114.73 | -106.51 | -83.67 | -80.33 |
| ff_hot | -89.28 | -85.19 | -83.43 | -82.14 | -81.97 | -80.58 |

THD is in dBc, and the 1.0 uA column agrees with the `thd` figures of the
last CI run (README, Results) to 0.01 dB. The worst at any level below full
scale is -74.4 dBc (ss_hot at 0.7 uA), against the specification's -55 dBc.
Note that the deck's tolerances hold the simulator's own error near
-80 dBc, so lower figures say only that THD is at least that low.

At tt, ss_cold, ss_hot and ff_cold THD steps up by 20 to 32 dB once the
peak of `out` passes 0.55 to 0.75 V, depending on the corner's gain. There
out_amp's class-AB output hands over from one device to the other (its
output NMOS turns off near 0.73 V of `out` by the headroom runs, README,
Runs outside CI), which we take to be the cause. These records do not show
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
3 mV of the final output. `clip_2u_v` is the highest `out` during the 2 uA
step, and `release_2u_us` the time from the falling 2 uA edge until `out`
has come 10% of the way back to its final value, which is when it leaves
the rail.

From the same `make sweeps` on 16cae08:

```
signoff sim signoff/humtia.toml step --corner CORNER --samples 0 -j 1 --out build/records/step/CORNER
```

| Corner | vdd (V) | Rise 1 uA (us) | Fall 1 uA (us) | Rise 2 uA (us) | Fall 2 uA (us) | Longest (us) | Clip (V) | Release (us) |
|---|---|---|---|---|---|---|---|---|
| tt | 1.80 | 11.96 | 12.02 | 12.77 | 15.18 | 15.18 | 1.7932 | 4.90 |
| ss_cold | 1.62 | 15.55 | 15.59 | 13.49 | 18.12 | 18.12 | 1.6121 | 5.06 |
| ss_hot | 1.62 | 16.07 | 16.07 | 12.71 | 17.17 | 17.17 | 1.6117 | 5.54 |
| ff_cold | 1.98 | 8.58 | 8.67 | 17.68 | 15.43 | 17.68 | 1.9738 | 4.18 |
| ff_hot | 1.98 | 8.78 | 8.94 | 10.89 | 14.03 | 14.03 | 1.9734 | 4.17 |

At 2 uA `out` clips 6 to 9 mV below vdd and recovers within 18.2 us of the
edge at every corner. ff_cold has the least gain (0.84 V for 1 uA), so 2 uA
asks for about 1.98 V there, right at the rail, and its rising 2 uA edge is
the slowest of its four.

![Steps](plots/step.png)

## Wake-up and power-on waveforms

The `wakeup` bench raises `en` 100 us after the supply with 0.3 uA of
photocurrent. The `startup` bench ramps the supply over 1 ms, and its
instance with `en` low gives the power-on record. Both ran in the same
`make sweeps` on 16cae08 at tt, ss_cold and ff_hot:

```
signoff sim signoff/humtia.toml wakeup --corner CORNER --samples 0 -j 1 --out build/records/wakeup/CORNER
signoff sim signoff/humtia.toml startup --corner CORNER --samples 0 -j 1 --out build/records/startup/CORNER
```

The overshoot and power-on figures were computed afterwards from those
folders by `measure.settle` and `measure.power_on` of commit b531233 (the
scripts that now run after these benches), with `SIGNOFF_DIR` set to each
run folder.

| Corner | Wake-up to 3 mV (us) | Overshoot above final (mV) | Supply from which out stays within 10 mV of vref (V) | out below 0.5 V of supply (mV) |
|---|---|---|---|---|
| tt | 14.42 | 252.1 | 1.141 | 33.3 |
| ss_cold | 18.29 | 229.7 | 1.133 | 30.2 |
| ff_hot | 9.84 | 335.7 | 1.105 | 37.7 |

`out` passes its final value by 0.23 to 0.34 V, 2.7 to 6.7 us after `en`
rises, before it settles. During power-on with `en` low, it stays at 30 to
38 mV until the supply passes 0.68 V (ff_hot) to 0.98 V (ss_cold), rises to
the reference as the output hold closes, and stays within 10 mV of it from
1.1 to 1.14 V of supply on. At ff_hot the reference itself dips by 38 mV
near 0.97 V of supply.

![Wake-up](plots/wakeup.png)

![Power-on](plots/power_on.png)

## Ranges 1 and 2

`make ranges` runs the wake-up and the steps in ranges 1 and 2 at every
corner, and the TIA loop at the invalid code 10, three runs at a time into
`build/ranges/`. It ran on the circuits of commit 3bd3a63 (the work tree
differed only in the Makefile's new target) on 2026-12-21 from 06:24:03 to
06:47:23 UTC, beside a sign-off run. Every one of the 25 runs exited 0.
Each was

```
signoff sim signoff/humtia.toml BENCH --corner CORNER --at range=RANGE --samples 0 -j 1 --out build/ranges/BENCH-rangeRANGE/CORNER
```

with out_amp as its extracted netlist and the other blocks as schematics.

### Wake-up

The `wakeup` bench with 0.3 of full scale (1.5 uA in range 1, 7.5 uA in
range 2), to within 3 mV of the final output, against the specification's
50 us for range 0.

| Corner | Range 1 (us) | Overshoot (mV) | Range 2 (us) | Overshoot (mV) |
|---|---|---|---|---|
| tt | 8.14 | 19.8 | 8.49 | 9.5 |
| ss_cold | 7.20 | 7.0 | 7.33 | 4.8 |
| ss_hot | 8.02 | 8.7 | 8.31 | 9.1 |
| ff_cold | 5.31 | 68.6 | 5.84 | 5.1 |
| ff_hot | 4.62 | 31.0 | 4.76 | 0.0 |

Both lower ranges wake in under 9 us, about half of range 0's time,
because the TIA output settles through a Cf of 10.6 or 21.25 pF on 50 or
10 kOhm instead of 8.5 pF on 250 kOhm.

### Steps

The `step` bench with steps of full scale and of twice full scale (an
overload), each way. Its figure names keep range 0's currents (`1u`, `2u`),
so in range 1 they stand for 5 and 10 uA and in range 2 for 25 and 50 uA.

| Range | Corner | Rise FS (us) | Fall FS (us) | Rise 2 FS (us) | Fall 2 FS (us) | Longest (us) | Clip (V) | Release (us) |
|---|---|---|---|---|---|---|---|---|
| 1 | tt | 8.42 | 8.57 | 12.52 | 15.09 | 15.09 | 1.7932 | 4.13 |
| 1 | ss_cold | 11.44 | 12.76 | 9.59 | 17.15 | 17.15 | 1.6132 | 3.75 |
| 1 | ss_hot | 10.01 | 11.40 | 12.24 | 15.41 | 15.41 | 1.6117 | 3.96 |
| 1 | ff_cold | 6.24 | 5.99 | 18.04 | 13.88 | 18.04 | 1.9738 | 4.01 |
| 1 | ff_hot | 5.79 | 5.60 | 10.77 | 12.44 | 12.44 | 1.9734 | 3.89 |
| 2 | tt | 8.10 | 8.64 | 12.46 | 15.01 | 15.01 | 1.7932 | 3.96 |
| 2 | ss_cold | 11.46 | 12.83 | 5.69 | 16.92 | 16.92 | 1.6133 | 3.42 |
| 2 | ss_hot | 10.02 | 11.48 | 12.06 | 15.18 | 15.18 | 1.6117 | 3.63 |
| 2 | ff_cold | 6.12 | 6.06 | 18.07 | 13.94 | 18.07 | 1.9738 | 3.97 |
| 2 | ff_hot | 5.69 | 5.67 | 10.72 | 12.45 | 12.45 | 1.9734 | 3.81 |

The overload clips `out` at the same level as in range 0 and the channel
is back within 3 mV in at most 18.1 us, against 18.1 us in range 0
(Overload step). In range 2 the TIA sources 50 uA at overload, which its
100 uA of stage-2 load carries without opening the loop.

### Loop at code 10

`tia_loop_code10` reads the TIA loop by Tian's probe with the pins at
code 10 (`rng1` high, `rng0` low), dark and at 25 uA, range 2's full
scale.

| Corner | Margin dark (deg) | Crossover dark (MHz) | Margin at 25 uA (deg) | Crossover at 25 uA (MHz) | Gain margin (dB) |
|---|---|---|---|---|---|
| tt | 100.79 | 3.12 | 95.05 | 2.91 | 15.8 |
| ss_cold | 107.73 | 3.36 | 97.99 | 2.63 | 14.6 |
| ss_hot | 107.04 | 3.59 | 100.78 | 3.09 | 16.1 |
| ff_cold | 95.23 | 3.58 | 90.32 | 3.41 | 15.1 |
| ff_hot | 97.25 | 3.86 | 93.72 | 3.72 | 16.3 |

Code 10 gives Rf of about 10 kOhm with 19.1 pF of Cf and the range 2
Miller capacitance, and its loop is stable with at least 90 degrees at
every corner. Its second `pd` hold is off, so at 25 uA in power-down it
would hold `pd` through the 1.5 kOhm hold alone, 25 to 37 mV off `vref` by
hand estimate (not simulated). Power-down and a change back to a valid
code were not simulated at code 10.
