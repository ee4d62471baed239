# humtia

humtia is a photodiode transimpedance channel for SKY130, built as a hard
macro for a wearable pulse-oximetry chip. It holds a photodiode at a 0.3 V
reference, turns its photocurrent into a voltage with 120 dBOhm of gain over
more than 40 kHz, and drives the pin and filter of an off-chip ADC. It can
power down, holding the photodiode node and the output at the reference, and
it returns from enable to a settled output in a defined time.

```
                         +---------------------------+
                         | tia_feedback              |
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

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd | supply | 1.62 to 1.98 V | Analog supply |
| vss | ground | 0 V | Ground and substrate |
| en | input | CMOS, vdd | High for active, low for power-down |
| vref | input | 0.3 V | Reference; sinks or sources up to 50 uA steady and 100 uA peak |
| pd | analog input | 0.3 V | Photodiode cathode; photocurrent flows out of this pin |
| out | analog output | 0.3 to 1.3 V | To the ADC pin and filter |

## Results

All figures below come from one run, `signoff run signoff/humtia.toml` on
commit 1ce86cc (2026-12-20): schematic netlists, the five corners tt,
ss_cold, ss_hot, ff_cold and ff_hot at the corner's supply, and 8 mismatch
samples at tt. The table is that run's `spec/table.md` with the typical
value added from its `spec/values.csv`. The last five rows are the
project's own. No layout is drawn yet, so no figure is of an extracted
netlist. The Verilog-A model is not built, so its row is not measured and
stays on the pending list.

| Row | Limit | Typical (tt) | Worst | Unit | Where | Status |
|---|---|---|---|---|---|---|
| Output above the reference for 1 uA full scale, at typical (`function_typical`) | at least 0.708, at most 1.4125 | 0.9951 | 0.99507 | V | tt | met on the schematic |
| Output above the reference for 1 uA full scale (`function`) | at least 0.708, at most 1.4125 | 0.9951 | 0.83998 | V | ff_cold | met on the schematic |
| Transimpedance at 1 kHz, untrimmed (`transimpedance`) | at least 117, at most 123 | 120 | 118.53 | dBOhm | ff_cold | met on the schematic |
| -3 dB bandwidth into 500 pF and 10 kOhm (`bandwidth`) | at least 40 | 80.95 | 59.928 | kHz | ss_cold | met on the schematic |
| Input-referred noise from 10 Hz to 40 kHz (`noise`) | at most 120 | 65.57 | 75.682 | pA | ff_hot | met on the schematic |
| Phase margin of the transimpedance loop (`tia_phase_margin`) | at least 50 | 74.81 | 73.188 | deg | ff_hot | met on the schematic |
| Phase margin of the output amplifier loop (`output_phase_margin`) | at least 50 | 65.22 | 56.788 | deg | ff_hot | met on the schematic |
| Output above the reference for 0.3 uA after a slow supply ramp (`startup_output`) | at least 212.4, at most 423.7 | 295.9 | 249.93 | mV | ff_cold | met on the schematic |
| Supply current after a slow supply ramp over that after a fast one (`startup_bias`) | at least 0.95, at most 1.05 | 1 | 1 |  | tt | met on the schematic |
| Enable to within 3 mV of final output, 0.3 uA input (`wakeup`) | at most 50 | 14.28 | 18.295 | us | ss_cold | met on the schematic |
| Supply current, active, no photocurrent (`supply_active`) | at most 450 | 276.6 | 276.56 | uA | tt | met on the schematic |
| Supply current in power-down (`supply_powerdown`) | at most 500 | 0.1497 | 0.92803 | nA | ff_hot | met on the schematic |
| THD, 0.5 uA DC plus 0.5 uA 1 kHz sine, 1.62 V supply (`thd`) | at most -55 | -77.28 | -75.375 | dBc | ss_hot vdd=1.62 | met on the schematic |
| THD stretch goal, same conditions (`thd_stretch`) | at most -70 | -77.28 | -75.375 | dBc | ss_hot vdd=1.62 | met on the schematic (stretch) |
| Supply current, active, over mismatch (`supply_active_mismatch`) | at most 450 | (8 samples at tt) | 289.19 | uA | tt sample 5 | met on the schematic |
| THD at 1.62 V over mismatch (`thd_mismatch`) | at most -55 | (8 samples at tt) | -76.091 | dBc | tt vdd=1.62 sample 2 | met on the schematic |
| Model -3 dB bandwidth against the transistors (`model_bandwidth`) | at most 10 |  |  | % |  | not measured |
| Peak current into or out of vref at a mode change (`vref_peak`) | at most 100 | 50.98 | 71.714 | uA | ff_cold | met on the schematic |
| Larger settled deviation of pd or out from vref in power-down (`hold`) | at most 10 | 1.925 | 3.0649 | mV | ss_hot | met on the schematic |
| Bias current at 1.98 V over that at 1.62 V (`bias_line`) | at least 0.95, at most 1.05 | 1.013 | 1.0141 |  | ss_cold | met on the schematic |
| Largest sag of sleep_late below vdd over 2 ms of power-down (`relapse`) | at most 100 | 0.003194 | 0.003363 | mV | ff_hot | met on the schematic |
| Output deviation from vref after a 1 ms supply ramp with en low (`lowen_hold`) | at most 10 | 1.924 | 3.0644 | mV | ss_hot | met on the schematic |

### Runs outside CI

These were run one at a time with `signoff sim` on the tree of commit
e2c3a93, whose circuits 1ce86cc leaves unchanged;
their benches are in `signoff/humtia.toml` under the runs outside CI.

- `xhigh_noise --corner tt`: 250 kOhm of `res_xhigh_po` gives
  1.50 nV/rtHz in `.noise`, against 64.4 nV/rtHz for 250 kOhm of
  `res_high_po` and for an ideal 250 kOhm resistor. The kit's `res_xhigh_po` makes no
  thermal noise in ngspice, so the `noise` bench adds 4kT/R for Rf and R1.
- `supply` at ff_hot: 0.928 nA in power-down (the `supply_powerdown` row
  above, from the same sign-off run).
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
its tests need pytest.

| Command | What it does |
|---|---|
| `make run` | Simulates the channel at the typical corner and prints its figures (`CORNER=ss_cold` for another) |
| `make test` | pytest, then prints `signoff/pending`, then `signoff run` on each configuration in `signoff/` |
| `make sim BENCH=ac CORNER=tt` | One bench at one corner, while designing |

`.ci/run` installs the Python packages and runs `make test`.

## Layout of the project

| Folder | Contents |
|---|---|
| `spice/` | One subcircuit a block (`bias`, `tia_opamp`, `tia_feedback`, `out_amp`) and the top, `humtia` |
| `bench/` | One ngspice deck a bench, and `fixtures.spice` with the photodiode, ADC load and reference |
| `measure/` | THD, settling, loop margins, noise and bandwidth, and the bench scripts that settle operating points |
| `signoff/` | `humtia.toml`, the locked limits and the pending list |
| `tests/` | pytest cases of the measurement code |
| `doc/` | The design review and the design failures met |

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
