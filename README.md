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
                         | hold switch pd -> vref    |
                         +---------------------------+
                           |                       |
  pd   o-------------------+----(-)\               |
 (50 pF || 1 G, Iph)            tia_opamp >--------+-- tia_out --(+)\
  vref o------------------------(+)/                                 out_amp x4 >--o out
                                                     vref -- R1/R2 -(-)/             (500 pF || 10 k)
  en   o--> bias (constant-gm, start-up, power-down sequence) --> vbp, vbn, sleep, wake, sleep_late, wake_late
```

A two-stage Miller op-amp with a 2000 um2 PMOS input pair and a 250 kOhm
`res_xhigh_po` feedback resistor forms the transimpedance stage. A
three-stage output amplifier with AC-boosting compensation and a class-AB
output adds a gain of 4, so 1 uA of photocurrent lifts the output 1.0 V above
the reference. Its R1 uses the same resistor unit as Rf, so the two sheets'
spreads partly cancel in the product. A constant-gm bias feeds both
amplifiers and sequences power-down: when `en` falls, `sleep` holds `pd` and
stops the TIA at once, and `sleep_late`, about 20 us later, stops the output
amplifier and the bias and closes the output hold.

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

RESULTS_TABLE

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
