# Measurement cases

These records feed `tests/test_cases.py`. Each one is a response with a
closed-form answer (a pole, a time constant, a known harmonic), written in
ngspice's wrdata layout with `wr_vecnames` and `wr_singlescale` so that
`measure.bench_io.read_wrdata` reads it as it reads a bench's output. A
complex vector takes two columns under the same name. The format has no
comment syntax, so this page is the only place that says where the records
come from.

Every `.txt` file below is written by `make_cases.py` and must not be edited
by hand. To rebuild them, run

```
python3 tests/cases/make_cases.py
```

A test writes them again into a scratch folder and fails if any committed
record differs or is missing from the generator.

## Run folders

A folder named after a bench holds the records that bench's post script reads
from `SIGNOFF_DIR`. The `_run` folder of each is the good case, and the others
carry one fault each, which must make the script exit non-zero. The folders
of `measure.settle`, `measure.step`, `measure.range_change` and `measure.thd`
also hold the `rails.txt` of `rails_run` (with the range change's own paths),
because those scripts check it first, so each case fails by its own fault.

| Folder | Script | Contents |
|---|---|---|
| `noise_run` | `measure.noise` | 0.1 pA/rtHz with a 1 kHz flicker corner, 1 Hz to 100 kHz, and Rf, R1, R2 of 250k, 20k, 60k |
| `noise_negative` | `measure.noise` | The same with one negative density |
| `noise_no_rf` | `measure.noise` | The same without the `rf` column |
| `ac_two_pole` | `measure.bandwidth` | 250 kohm with poles at 20 and 200 kHz, 10 Hz to 10 MHz |
| `ac_garbled` | `measure.bandwidth` | The same with its last line cut short |
| `ac_falling` | `measure.bandwidth` | The same with two frequencies swapped |
| `ac_no_zt` | `measure.bandwidth` | The same under the name `v(out)` |
| `wakeup_run` | `measure.settle` | Enable ramps at 20 us, the output settles from 0.9 V onto 0.6 V with a 5 us time constant |
| `wakeup_garbled` | `measure.settle` | The same with a warning line in the middle |
| `wakeup_no_edge` | `measure.settle` | The same with enable held low |
| `wakeup_restart` | `measure.settle` | The same followed by a run with an 8 us time constant, time starting again |
| `step_run` | `measure.step` | Steps of 0, 1, 0, 2, 0 uA at 50 us intervals, 0.25 V/uA, time constants of 3, 1, 2 and 1.5 us |
| `step_garbled` | `measure.step` | The same with its last line cut short |
| `step_no_light` | `measure.step` | The same with the light column named `i(vlight)` |
| `step_restart` | `measure.step` | One 1 uA step in 20 us, written twice, time starting again |
| `range_change_run` | `measure.range_change` | The code steps 01, 00, 01, 11, 01 at 150, 250, 450 and 550 us, and the light rises from 0.8 to 4 uA at 350 us. The output swings 0.64, 0.64, 0.62 and 0.62 V with time constants of 2, 1, 2.5 and 1.5 us, and the vref current spikes by 20, -35, 50 and -15 uA from 5 uA, with larger spikes at power-up and at the light step |
| `range_change_garbled` | `measure.range_change` | The same with its last line cut short |
| `range_change_no_reference` | `measure.range_change` | The same with the vref current named `i(vref)` |
| `thd_run` | `measure.thd` | 1 kHz, 0.5 V with 2.5 mV of second and 1 mV of third harmonic, the first of three periods clipped |
| `thd_garbled` | `measure.thd` | The same with a `nan` |
| `thd_no_out` | `measure.thd` | The same under the name `v(vout)` |
| `loop_run` | `measure.loop` | Two three-pole loops, `weak_phase` with the lower phase margin and `weak_gain` with the lower gain margin |
| `loop_garbled` | `measure.loop` | `weak_gain` with its last line cut short |
| `loop_no_t` | `measure.loop` | `weak_gain` under the name `v(t)` |
| `loop_real` | `measure.loop` | The magnitude of `weak_gain` alone, in one real column |
| `rails_run` | `measure.rails` | The vectors of `wrdata rails.txt all` (the scale twice, a branch current, `out`, `vref`, `r1_mid` and `r1` to `r24` of one channel), every node at zero and then inside the rails at the end |
| `rails_false` | `measure.rails` | The same with `r12` at 5.7 GV at the end |
| `rails_negative` | `measure.rails` | The same with `r3` at -41.2 V at the end |
| `rails_out` | `measure.rails` | The same with `out` at 2.6 V at the end |
| `rails_two_off` | `measure.rails` | The same with `r2` at 47.5 V and `r20` at -312 V at the end |
| `rails_missing` | `measure.rails` | The same without `r17` |
| `rails_garbled` | `measure.rails` | The same with its last line cut short |
| `rails_startup` | `measure.rails` | Three channels, as the start-up deck holds them, all inside the rails |

## Single records

These are read by the tests and passed straight to the functions.

| File | Function | Columns |
|---|---|---|
| `noise_shapes.txt` | `integrate_rms` | Flat, 1/f, 1/f with a 1 kHz corner, and rising as the root of f |
| `noise_falling.txt` | `integrate_rms` | A flat density with two frequencies swapped |
| `ac_peaked.txt` | `bandwidth` | Two poles at 100 kHz with a Q of 2 |
| `ac_notch.txt` | `gain_at`, `bandwidth` | Nine points, straight in dB over log frequency, with a 6 dB notch from 5 to 8 kHz and a pole at 100 kHz |
| `loop_low_worse.txt` | `margins` | A band-pass loop with a double zero at DC, its lower crossing the worse |
| `loop_high_worse.txt` | `margins` | A band-pass loop with a single zero at DC, its upper crossing the worse |
| `loop_conditional.txt` | `margins` | Two loops whose phase passes 180 degrees three times, the least gain margin first in one and last in the other |
| `settle_tail.txt` | `settling_time` | A 4 us rise onto 0.6 V ending in a 1 mV ripple, and a trace that is inside the band from its start |
| `step_levels.txt` | `step_edges` | Pulses of 1, 0.3 and 0.2 uA, and a 0.12 uA/us ramp |
| `thd_harmonics.txt` | `thd_dbc` | A sine with 1 % of ninth harmonic, one with 1 % of tenth, and a flat line, 64 samples a period |

The notch and conditional-loop records are piecewise straight on the scales
the functions interpolate on, so their answers are exact rather than close.

## Views

`tests/test_views.py` reads these two inputs, which are written by hand and
have no generator.

| File | Contents |
|---|---|
| `humtia_pins.sch` | The xschem symbol with each pin on a port of its own name, so that its netlisted instance line can be set name by name against `.subckt humtia` |
| `humtia_top.v` | A digital top that places the Verilog blackbox, with and without `USE_POWER_PINS` |
