# humtia

humtia is a photodiode transimpedance channel for SKY130, built as a hard
macro for a wearable pulse-oximetry chip. It holds the photodiode cathode at
a 0.3 V reference, turns the photocurrent into a voltage with 120 dBOhm of
gain over more than 40 kHz, and drives the pin and filter of an off-chip ADC
(500 pF in parallel with 10 kOhm). It can power down, holding the photodiode
node and the output at the reference, and it returns from enable to a
settled output in a defined time.

A pulse oximeter reads a dim finger and bright ambient light with the same
ADC, so the channel has three ranges, chosen by the pins `rng1` and `rng0`.
Every range puts the output 1.0 V above the reference at its own full scale.
Code 10 is not a valid range.

| rng1 | rng0 | Range | Rf | Transimpedance | Full scale |
|---|---|---|---|---|---|
| 0 | 0 | 0 | 250 kOhm | 120.0 dBOhm | 1 uA |
| 0 | 1 | 1 | 50 kOhm | 106.02 dBOhm | 5 uA |
| 1 | 1 | 2 | 10 kOhm | 92.04 dBOhm | 25 uA |

```
                        +-------------------------------------------+
                        | tia_feedback (rng0, rng1)                 |
                        | Rf 250k res_xhigh_po || Cf, with switches |
                        | that short Rf to 50k or 10k and add Cf    |
                        +-------------------------------------------+
                          |                                      |
  pd   o------------------+-----(-)\                             |
 (50 pF || 1 G, Iph)             tia_opamp >---------------------+-- tia_out --(+)\
  vref o------------------------(+)/ (rng0, rng1, pd holds)                     out_amp x4 >--o out
                                                                 vref -- R1/R2 -(-)/             (500 pF || 10 k)

  en   o--> bias (constant-gm, start-up, power-down sequence) --> vbp, vbn, sleep, wake, sleep_late, wake_late
```

The transimpedance stage is a two-stage Miller op-amp (tia_opamp) with a
large PMOS input pair, around the feedback network tia_feedback. The output
amplifier out_amp adds a gain of 4, and the constant-gm bias cell feeds both
amplifiers and sequences power-down. The humtia datasheet (section
Design) describes the blocks and their power-down sequence, and the design
review and the design failures give the reasons behind them.

## Macro

The four drawn blocks are placed and joined by `layout/humtia.py` in a
macro of 428.3 x 352.0 um (0.151 mm2). The TIA sits at the lower left
with its input pair along the left edge, and the feedback network lies
above it, so that Cf's top plate (`pd`) is over the pair and `pd` runs
36 um straight up from the TIA's inverting input. out_amp is mirrored, so
that its output devices and `out` lie at the right edge, and bias lies
upside down beside the feedback network. The lines between the blocks run
in a channel between the two rows, in met3 with met4 risers, and the
supplies come up from two 6 um met4 straps along the bottom edge.

| Pin | Edge (place as in the LEF that `make all` writes) | Metal |
|---|---|---|
| pd, vref | left | met4, met3 |
| out | right, y 149.34 to 163.06 | met3 |
| en, rng0, rng1 | top | met4 |
| vdd, vss | left, the left end of their straps along the bottom (vdd x 0 to 109.255, y 8 to 14; vss x 0 to 112.055, y 0 to 6) | met4 |

![Macro layout](doc/plots/humtia_layout.png)

`make all` writes the GDS and, with Magic, the LEF. `signoff/macro.toml`
checks the whole macro (DRC, LVS against the four blocks' netlists, LEF)
and holds `macro_bandwidth`, the bandwidth of the whole extracted macro in
range 0. The straps add 4.4 fF to `pd`, 42.5 fF to `tia_out` and 15.3 fF
to `out` (`make straps`, records document, section Macro), which the
benches' channel `humtia_open` carries as its wire loads.

## Results

Rf and R1 are simulated at their 27 C value at every corner, because
ngspice drops the temperature coefficient of `res_xhigh_po`, so the
figures at -20 and 85 C that Rf sets (bandwidth, noise, THD, settling and
wake-up) move on silicon (humtia datasheet, section Temperature with the
resistor's own coefficient).

Every figure below comes from the sign-off in CI, `.ci/run` on a clean
clone of commit 6529742, run on 2026-12-21 from 20:10:21 to 20:22:52 UTC.
It ended SIGNOFF PASS on all six configurations, with the 42 rows of the
channel and the macro's own row met and the three planted faults caught.
Every channel row simulated the four drawn blocks as their extracted
netlists (capacitance only), joined by the top `humtia_open` with the
wire loads that the macro's extraction gives its straps, and
`macro_bandwidth` simulated the whole macro extracted as one cell. Worst
is over the five corners (tt at 1.8 V and 27 C, ss at 1.62 V and ff at
1.98 V, each at -20 and 85 C), or over 8 fixed-seed mismatch samples at
tt for the mismatch rows. A range row names the range of its worst
figure. The model rows are figures of the `model` bench in the same run.

| Row | Figure | Limit | Worst | Status |
|---|---|---|---|---|
| `function_typical` | Output above the reference for 1 uA, at tt | 0.708 to 1.4125 V | 0.9951 V (tt) | met |
| `function` | Output above the reference for 1 uA | 0.708 to 1.4125 V | 0.8400 V (ff_cold) | met |
| `transimpedance` | Transimpedance at 1 kHz, untrimmed | 117 to 123 dBOhm | 118.53 dBOhm (ff_cold) | met |
| `bandwidth` | -3 dB bandwidth into 500 pF and 10 kOhm | at least 40 kHz | 59.32 kHz (ss_cold) | met |
| `noise` | Input-referred noise, 10 Hz to 40 kHz | at most 120 pA | 77.78 pA (ff_hot) | met |
| `tia_phase_margin` | Phase margin of the TIA loop | at least 50 deg | 75.31 deg (ff_cold) | met |
| `output_phase_margin` | Phase margin of the output amplifier loop | at least 50 deg | 56.16 deg (ff_hot) | met |
| `startup_output` | Output above the reference for 0.3 uA after a slow supply ramp | 212.4 to 423.7 mV | 250.0 mV (ff_cold) | met |
| `startup_bias` | Supply current after a slow supply ramp over that after a fast one | 0.95 to 1.05 | 1.000 (every corner) | met |
| `wakeup` | Enable to within 3 mV of final output, 0.3 uA | at most 50 us | 19.90 us (ss_cold) | met |
| `supply_active` | Supply current, active, no photocurrent, at tt | at most 450 uA | 282.6 uA (tt) | met |
| `supply_powerdown` | Supply current in power-down | at most 500 nA | 0.7099 nA (ff_hot) | met |
| `thd` | THD, 0.5 uA DC plus 0.5 uA at 1 kHz, 1.62 V | at most -55 dBc | -75.40 dBc (ss_hot) | met |
| `thd_stretch` | THD stretch goal, same conditions | at most -70 dBc | -75.40 dBc (ss_hot) | met (stretch) |
| `supply_active_mismatch` | Supply current, active, over mismatch | at most 450 uA | 313.8 uA (sample 2) | met |
| `thd_mismatch` | THD at 1.62 V over mismatch | at most -55 dBc | -76.92 dBc (sample 3) | met |
| `vref_peak` | Peak current into or out of vref at a mode change | at most 100 uA | 61.18 uA (ff_cold) | met |
| `hold` | Larger settled deviation of pd or out from vref in power-down | at most 10 mV | 3.065 mV (ss_hot) | met |
| `bias_line` | Bias current at 1.98 V over that at 1.62 V | 0.95 to 1.05 | 1.014 (ss_cold) | met |
| `relapse` | Largest sag of sleep_late below vdd over 2 ms of power-down | at most 100 mV | 2.1e-05 mV (ff_hot) | met |
| `lowen_hold` | Output deviation from vref after a 1 ms supply ramp with en low | at most 10 mV | 3.064 mV (ss_hot) | met |
| `step` | Settling to 3 mV after steps of 1 uA and of a 2 uA overload, each way | at most 50 us | 17.87 us (ss_cold) | met |
| `wakeup_mismatch` | Wake-up over mismatch | at most 50 us | 15.33 us (sample 3) | met |
| `hold_mismatch` | Power-down hold over mismatch | at most 10 mV | 1.929 mV (sample 8) | met |
| `vref_peak_mismatch` | vref peak at a mode change over mismatch | at most 100 uA | 43.33 uA (sample 2) | met |
| `range_transimpedance` | Transimpedance at 1 kHz against 106.02 and 92.04 dBOhm | -3 to +3 dB | -1.47 dB (ff_cold, range 2) | met |
| `range_bandwidth` | -3 dB bandwidth, ranges 1 and 2 | at least 40 kHz | 200.2 kHz (ss_cold, range 1) | met |
| `range_tia_phase_margin` | TIA loop phase margin dark and at full scale, ranges 1 and 2 | at least 50 deg | 64.75 deg (ff_cold, range 1) | met |
| `range1_noise` | Input-referred noise, 10 Hz to 40 kHz, range 1 | at most 300 pA | 201.2 pA (ff_hot) | met |
| `range2_noise` | Input-referred noise, 10 Hz to 40 kHz, range 2 | at most 1200 pA | 767.5 pA (ff_hot) | met |
| `range_thd` | THD at 1.62 V, half of full scale DC plus half of full scale at 1 kHz | at most -55 dBc | -71.60 dBc (ss_cold, range 2) | met |
| `range_hold` | Power-down hold at full scale, ranges 1 and 2 | at most 10 mV | 3.065 mV (ss_hot, range 1) | met |
| `range_vref_peak` | vref peak at a mode change at full scale, ranges 1 and 2 | at most 100 uA | 59.45 uA (ss_hot, range 2) | met |
| `range_supply_active` | Supply current, active, no photocurrent, range 2 at tt | at most 450 uA | 333.8 uA (tt) | met |
| `range_supply_powerdown` | Supply current in power-down, ranges 1 and 2 | at most 500 nA | 0.7067 nA (ff_hot, range 1) | met |
| `range_change_settling` | Settling to 3 mV after the code changes 00 to 01 and back at 0.8 uA and 01 to 11 and back at 4 uA | at most 50 us | 15.19 us (ss_hot) | met |
| `range_change_vref_peak` | vref peak at a range change | at most 100 uA | 31.04 uA (ff_cold) | met |
| `model_bandwidth` | Model -3 dB bandwidth against the transistors, dark | at most 10 % | 0.4818 % (ss_cold) | met |
| `model_noise` | Model input noise, 10 Hz to 40 kHz, against the transistors' with Rf and R1 added | at most 10 % | 3.617 % (ss_cold) | met |
| `model_own_bandwidth` | The model's own -3 dB bandwidth | at least 40 kHz | 56.63 kHz (ss_hot) | met |
| `model_wakeup` | Model settling time from `en`, 0.3 uA, against the transistors' | at most 20 % | 5.001 % (ff_hot) | met |
| `range_model_bandwidth` | Model -3 dB bandwidth against the transistors, ranges 1 and 2 | at most 10 % | 0.9190 % (ff_hot, range 1) | met |
| `range_model_noise` | Model input noise against the transistors', ranges 1 and 2 | at most 10 % | 2.304 % (ff_cold, range 2) | met |
| `macro_bandwidth` | -3 dB bandwidth with the whole macro drawn and extracted as one cell, range 0 | at least 40 kHz | 59.32 kHz (ss_cold) | met |

The records document gives the typical figures of the drawn blocks beside
those of the schematic from runs on e7f465a (section Channel sign-off
run), the planted faults (section Planted faults), the drawn blocks with
their own sign-off runs (section Drawn blocks) and the macro with its
straps (section Macro).

## Model

`model/humtia.va` is a Verilog-A model of the whole channel in its three
ranges, compiled by OpenVAF, with the eight pins of the `humtia`
subcircuit. The `model` bench fits it at each corner and range from block
runs and sets it against the transistors in the same sign-off run. Over
the three ranges the bench's ngspice time is 86% of what the range-0
bench's was, run side by side (501 against 581 s over the five corners,
records document, section Model records). The humtia datasheet (section
Model) gives its equations, parameters and accuracy.

## Using humtia in a design

The macro is the subcircuit `humtia` with eight pins in the order `vdd vss
en rng0 rng1 vref pd out` (humtia datasheet, section Pins). These are the
views that a chip places.

| View | Files |
|---|---|
| Layout and abstract | `build/gds/humtia.gds` and `build/lef/humtia.lef`, written by `make all` |
| Transistors | `spice/bias.spice`, `spice/tia_opamp.spice`, `spice/tia_feedback.spice`, `spice/out_amp.spice` and `spice/humtia.spice`, or in their place the macro's extracted netlist `build/extracted/humtia.spice`, which `signoff extract signoff/macro.toml humtia` writes |
| Schematic | `xschem/humtia.sym`, a symbol that netlists as an instance of `humtia` and has no schematic behind it, and the testbench `xschem/humtia_tb.sch` |
| Digital top | `verilog/humtia.v`, a blackbox with `vdd` and `vss` under `USE_POWER_PINS` |
| Model | `model/humtia.va`, compiled into `build/humtia.osdi` |

xschem finds the symbol through `XSCHEM_LIBRARY_PATH`, so add the project's
`xschem` folder to it, or start xschem in that folder as below. The
testbench places the macro with the photodiode, the reference, the ADC load
and the supply of the benches, includes the five SPICE files by their path
from the schematic, and calls the kit's library through the kit's `corner`
symbol. It steps the photocurrent to 1 uA at 100 us in range 0 and prints
the output above `vref`. It must be netlisted with the kit's rcfile,
because without it xschem writes every kit symbol as "IS MISSING" and still
writes a netlist.

```
cd xschem
xschem -q -n -s -x --no_x --rcfile $PDK_ROOT/sky130A/libs.tech/xschem/xschemrc -o ../build/views humtia_tb.sch
cd ../build/views && ngspice -b humtia_tb.spice
```

On fb5855a (2026-12-21, 18:52 UTC) these commands printed `out_above_v`
of 0.9951 V, `pd` 1.06 mV below `vref` and 276.6 uA from the supply in the
dark, in 6.3 s of processor time. `tests/test_views.py` netlists and runs
the testbench the same way and checks the symbol's and the blackbox's pins
against `.subckt humtia`.

### Model library

A deck must call the kit's combined library,
`$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`, with the corner as
its section (`tt` for the typical one), as signoff does. The micro-binned
library under `libs.tech/ngspice/` has no bin for out_amp's single 150 um
`pfet_01v8_lvt` finger. The testbench's netlist with only its `.lib` line
changed to that library stopped before the run, on fb5855a (2026-12-21,
18:52 UTC) in `build/views`,

```
sed 's#libs.tech/combined/#libs.tech/ngspice/#' humtia_tb.spice > humtia_tb_binned.spice
ngspice -b humtia_tb_binned.spice
```

with

```
Error on line 1056 or its substitute:
  m.x1.xout.xm1pa.msky130_fd_pr__pfet_01v8_lvt ... l= 2.0e+00 w= 1.5e+02 ...
could not find a valid modelname
```

### Transient settings

Rf and out_amp's R1 are `res_xhigh_po`, whose behavioural law in ngspice
has a false operating point with `pd` or the inner nodes of the Rf string
at tens to hundreds of volts (Benches, section res_xhigh_po). The benches
keep off it with these settings, and a chip-level deck should use them too.

- Every transient starts from rest, with the supply ramped from zero in its
  PWL and `uic` on the `tran` line, rather than from an `.op`.
- `reltol` is `1e-4` or tighter.
- Gear integration (`method=gear`) is used where the steps are a
  microsecond or longer, because the trapezoidal rule at 1 to 5 us steps
  rang the string's nodes onto the false branch.
- An AC or noise analysis takes its operating point from the end of such a
  transient, where `pd` and `out` must lie between the rails. `en` is high
  in that transient, because one held in power-down from the start ended
  on the false branch at ss_cold.

The testbench runs `tran 1u 200u 0 1u uic` with `.options reltol=1e-4
method=gear`, which gave the figures above. The other settings come from
the benches and were not run again here.

### Model in a deck

ngspice must load `build/humtia.osdi` before it reads the netlist. Either
write `pre_osdi build/humtia.osdi` in a `.control` block, or put `osdi
build/humtia.osdi` in a `.spiceinit` in the folder where ngspice starts. A
plain `osdi` line in the `.control` block comes too late, and ngspice stops
with "Unknown model type humtia - ignored". The model is then placed as
the model bench places it, with a corner's card on a `.model` line:

```
.model chan humtia rf=250.1k cf=8.76p cin=15.6p a0=15720 ...
Nchan vdd vss en rng0 rng1 vref pd out chan
```

`python3 -m model.tables` prints the card of every corner from the runs of
`make model-records`, and the humtia datasheet (section Model) gives the tt
card. A plain deck of the testbench's circuit with `Nchan` and the model's default
parameters in place of the transistors put out 1.0000 V above `vref` at
1 uA, loaded either way, and stopped with the plain `osdi` line (ngspice-45
on 9c32aed, 2026-12-21, 18:51 UTC).

## Commands

| Command | What it does |
|---|---|
| `make all` | Checks the tools, writes each block's GDS from its script in `layout/`, the macro's GDS and, with Magic, its LEF (`build/lef/humtia.lef`), and compiles the model into `build/humtia.osdi` |
| `make run` | Simulates the channel at the typical corner, every row that its benches read (range rows too) without the mismatch samples, as many benches at a time as there are cores, and prints its figures (`CORNER=ss_cold` for another) |
| `make test` | Builds, runs pytest, prints `signoff/pending`, then `signoff run` on each configuration in `signoff/` |
| `make sim BENCH=ac CORNER=tt` | One bench at one corner, while designing (`signoff sim signoff/humtia.toml ac --corner tt --at range=2` for another range) |
| `make crossings` | Block benches and channel rows at the crossing corners of `bench/crossings.toml`, in all three ranges, outside CI, three runs at a time into `build/crossings/` (`JOBS=1` for one) |
| `make model-records` | The model bench at every corner in every range, with its spectra, response and wake-up, and its card at each corner, outside CI, three runs at a time into `build/records/model/` (`JOBS=1` for one) |
| `make sweeps` | The other long records outside CI, after `make model-records`: THD against level, the overload step, and the wake-up and power-on waveforms, three runs at a time into `build/records/` |
| `make ranges` | The transimpedance of every range at every corner and over 8 mismatch samples (`make range-ratio`), the wake-up and steps of ranges 1 and 2 at every corner, and the TIA loop and the power-down hold at code 10, outside CI, three runs at a time into `build/ranges/` |
| `make plots` | Redraws the plots in `doc/plots/` from the GDS files and the runs of `make model-records`, `make ranges` and `make sweeps` (needs matplotlib) |
| `make straps` | Extracts the macro and each block, and prints the capacitance that the straps add to each net between the blocks, from which `humtia_open` takes its wire loads |
| `signoff extract signoff/BLOCK.toml BLOCK` | The LVS match of a drawn block in seconds, while drawing |

The channel is judged by `signoff`, the sign-off command that this project
needs and does not contain. Only a run whose last line is `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that every failure is on the pending list,
`signoff/pending`, which lists each row or part that is not built yet with
its reason. `make test` prints it, because signoff does not print the
project's own rows.

CI runs `.ci/run`, which installs the Python packages into a virtual
environment under `build/venv` (a system Python may refuse installs of its
own), puts it first on `PATH` and runs `make test`: pytest, the pending list,
then `signoff run` on the five configurations one after another. The
records document (section Bench cost) gives its time and each bench's
share.

## Tools and set-up

The channel is simulated with ngspice on the SKY130 models under
`PDK_ROOT`. The measurement code in `measure/` needs Python 3 with numpy and
scipy, and its tests need pytest. OpenVAF compiles the model, and the plots
need matplotlib, which CI does not install because it draws no plot. The
layout scripts and their pictures need the `klayout` Python module, and
`signoff` runs Magic, netgen and KLayout on the drawn blocks. The tests of
the views run xschem, ngspice, Icarus (`iverilog`) and Yosys.

## Layout of the project

| Folder | Contents |
|---|---|
| `spice/` | One subcircuit a block (`bias`, `tia_opamp`, `tia_feedback`, `out_amp`) and the top, `humtia` |
| `layout/` | One script a drawn block, `humtia.py` that places the four blocks and draws the straps of the macro, `humtia_lef.tcl` that writes its LEF, and `shapes.py`, the layers, cuts and device shapes that they share |
| `bench/` | One ngspice deck a bench, `fixtures.spice` with the channel set-up that every channel bench shares, the crossing configuration, and a README that gives each bench's figures and rows and the simulator's traps |
| `xschem/` | The symbol of the macro and its testbench |
| `verilog/` | The blackbox of the macro for a digital top |
| `model/` | The Verilog-A model, its characterisation bench with the block decks it runs, and the table of its long records |
| `measure/` | THD, settling, steps, range changes, loop margins, noise and bandwidth, the fits of the model's parameters, the bench scripts that settle operating points, the rail check (`rails.py`) that fails a transient whose saved nodes end off the rails, and the straps' capacitance (`straps.py`) |
| `signoff/` | `humtia.toml` (the channel), one configuration a drawn block, `macro.toml` (the assembled macro), the locked limits and the pending list |
| `tests/` | pytest cases of the measurement code, their records in `cases/` with the script that writes them, and the planted faults in `faults/` |
| `doc/` | The datasheet, the records, the design review, the design failures, the crossing run, the plots with their scripts, and two scripts that read sign-off runs (`compare_values.py`, two runs' figures side by side, and `bench_cost.py`, each bench's processor time) |
