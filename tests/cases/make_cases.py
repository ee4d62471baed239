"""Writes every record in tests/cases, as listed in README.md there, from closed forms.

With no argument the records are rewritten in place, otherwise under the folder given.
"""

import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))


def write(folder, name, header, columns, rows=None):
    """A record as wrdata writes it with wr_vecnames and wr_singlescale."""
    path = os.path.join(folder, name)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    names = []
    values = []
    for label, data in zip(header, columns):
        data = np.asarray(data)
        if np.iscomplexobj(data):
            names += [label, label]
            values += [data.real, data.imag]
        else:
            names.append(label)
            values.append(data)
    lines = [" ".join(names)]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in np.column_stack(values)]
    if rows is not None:
        lines = rows(lines)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def truncate_last(lines):
    # a run killed while writing leaves a short last line
    return lines[:-1] + [lines[-1].rsplit(" ", 1)[0]]


def warning_inside(lines):
    middle = len(lines) // 2
    return lines[:middle] + ["Warning: timestep too small"] + lines[middle:]


def nan_inside(lines):
    middle = len(lines) // 2
    return lines[:middle] + [lines[middle].rsplit(" ", 1)[0] + " nan"] + lines[middle + 1:]


def swap_two_rows(lines):
    lines = list(lines)
    lines[20], lines[21] = lines[21], lines[20]
    return lines


def noise_records(folder):
    frequency = np.geomspace(1, 1e6, 181)
    write(folder, "noise_shapes.txt", ["frequency", "flat", "flicker", "corner", "rising"],
          [frequency, np.full_like(frequency, 1e-12), 1e-12 / np.sqrt(frequency),
           0.2e-12 * np.sqrt(1 + 1e3 / frequency), 1e-15 * np.sqrt(frequency)])
    write(folder, "noise_falling.txt", ["frequency", "inoise_spectrum"],
          [frequency, np.full_like(frequency, 1e-12)], swap_two_rows)

    # the bench sweeps 20 points a decade from 1 Hz to 100 kHz
    frequency = np.geomspace(1, 1e5, 101)
    density = 0.1e-12 * np.sqrt(1 + 1e3 / frequency)
    negative = density.copy()
    negative[50] = -negative[50]
    for run, spectrum in (("noise_run", density), ("noise_negative", negative), ("noise_no_rf", density)):
        write(folder, f"{run}/noise.txt", ["frequency", "inoise_spectrum"], [frequency, spectrum])
    for run in ("noise_run", "noise_negative"):
        write(folder, f"{run}/resistors.txt", ["index", "rf", "r1", "r2"], [[0.0], [250e3], [20e3], [60e3]])
    write(folder, "noise_no_rf/resistors.txt", ["index", "r1", "r2"], [[0.0], [20e3], [60e3]])


def ac_records(folder):
    frequency = np.geomspace(10, 1e7, 181)
    two_pole = 250e3 / ((1 + 1j * frequency / 20e3) * (1 + 1j * frequency / 200e3))
    write(folder, "ac_two_pole/ac.txt", ["frequency", "zt"], [frequency, two_pole])
    write(folder, "ac_garbled/ac.txt", ["frequency", "zt"], [frequency, two_pole], truncate_last)
    write(folder, "ac_falling/ac.txt", ["frequency", "zt"], [frequency, two_pole], swap_two_rows)
    write(folder, "ac_no_zt/ac.txt", ["frequency", "v(out)"], [frequency, two_pole])

    # Q of 2 at 100 kHz, so the gain peaks 6 dB above its low-frequency value first
    ratio = frequency / 100e3
    peaked = 1 / (1 - ratio**2 + 1j * ratio / 2)
    write(folder, "ac_peaked.txt", ["frequency", "zt"], [frequency, peaked])

    # Straight lines in dB over log frequency, which the interpolation follows
    # exactly: a 6 dB notch from 5 to 8 kHz, then a pole at 100 kHz.
    corners = np.array([100, 1e3, 4e3, 5e3, 8e3, 10e3, 100e3, 1e6, 1e7])
    level_db = np.array([0, 0, 0, -6, -6, 0, 0, -20, -40])
    write(folder, "ac_notch.txt", ["frequency", "zt"], [corners, 10 ** (level_db / 20) + 0j])


def loop_records(folder):
    frequency = np.geomspace(1, 1e9, 271)
    s = 1j * frequency
    three_pole = {"weak_phase": (1e3, 1e3, 2e6, 2e7), "weak_gain": (1e3, 1e3, 5e6, 5e6)}
    for name, (gain, first, second, third) in three_pole.items():
        loop_gain = gain / ((1 + s / first) * (1 + s / second) * (1 + s / third))
        write(folder, f"loop_run/{name}.txt", ["frequency", "t"], [frequency, loop_gain])
    write(folder, "loop_garbled/weak_gain.txt", ["frequency", "t"], [frequency, loop_gain], truncate_last)
    write(folder, "loop_no_t/weak_gain.txt", ["frequency", "v(t)"], [frequency, loop_gain])
    # |t| alone, as a record of mag(t) would hold it
    write(folder, "loop_real/weak_gain.txt", ["frequency", "t"], [frequency, np.abs(loop_gain)])

    # The phase passes 180 degrees three times, at 10^3.43, 10^4.75 and
    # 10^5.25 Hz. One loop has its highest gain there at the first crossing
    # and the other at the last. Breakpoints lie on samples, crossings between.
    phase_degrees = [0, -210, -170, -210, -230]
    frequency, first = conditional_loop([0, 3, 7], [35, -25, -65], phase_degrees)
    frequency, last = conditional_loop([0, 3, 4, 7], [35, -25, -35, -5], phase_degrees)
    write(folder, "loop_conditional.txt", ["frequency", "first_worst", "last_worst"], [frequency, first, last])

    # band-pass loops, open at DC like the Miller loop
    frequency = np.geomspace(10, 1e10, 271)
    s = 1j * frequency
    write(folder, "loop_low_worse.txt", ["frequency", "t"],
          [frequency, 10 * (s / 1e3) ** 2 / ((1 + s / 1e3) ** 2 * (1 + s / 1e7))])
    write(folder, "loop_high_worse.txt", ["frequency", "t"],
          [frequency, 10 * (s / 1e3) / ((1 + s / 1e3) * (1 + s / 1e6) ** 2)])


def conditional_loop(decades, level_db, phase_degrees):
    """A loop gain straight in dB and in degrees between decades 0, 0.1, ... 7 above 1 Hz."""
    grid = np.arange(71) / 10
    magnitude = 10 ** (np.interp(grid, decades, level_db) / 20)
    return 10**grid, magnitude * np.exp(1j * np.radians(np.interp(grid, [0, 4, 5, 6, 7], phase_degrees)))


def settle_records(folder):
    # Enable ramps from 20 to 20.1 us, so its half-way crossing is at 20.05 us.
    # The output is off (0 V) until then and settles onto 0.6 V from above.
    start = 20.05e-6
    time = np.concatenate([np.arange(10) * 2e-6, [20e-6, 20.1e-6], 20.25e-6 + np.arange(159) * 0.25e-6,
                           60e-6 + np.arange(19) * 5e-6])
    enable = np.interp(time, [0, 20e-6, 20.1e-6, 1], [0, 0, 1.8, 1.8])
    out = np.where(time < start, 0.0, 0.6 + 0.3 * np.exp(-(time - start) / 5e-6))
    write(folder, "wakeup_run/wakeup.txt", ["time", "v(out)", "v(en)"], [time, out, enable])
    write(folder, "wakeup_garbled/wakeup.txt", ["time", "v(out)", "v(en)"], [time, out, enable],
          warning_inside)
    write(folder, "wakeup_no_edge/wakeup.txt", ["time", "v(out)", "v(en)"],
          [time, out, np.zeros_like(time)])
    # a second, slower run appended to the first, so time starts again half-way
    slower = np.where(time < start, 0.0, 0.6 + 0.3 * np.exp(-(time - start) / 8e-6))
    write(folder, "wakeup_restart/wakeup.txt", ["time", "v(out)", "v(en)"],
          [np.concatenate([time, time]), np.concatenate([out, slower]), np.concatenate([enable, enable])])

    # Rises from 0.3 V onto 0.6 V with a 4 us time constant from 10 us, then
    # from 60 us carries a +-1 mV ripple that alternates sample by sample and
    # ends on its + side.
    time = np.concatenate([np.arange(300) * 0.2e-6, 60e-6 + np.arange(41) * 1e-6])
    out = np.where(time < 10e-6, 0.3, 0.6 - 0.3 * np.exp(-(time - 10e-6) / 4e-6))
    tail = time >= 60e-6
    out[tail] = 0.6 + 1e-3 * (-1.0) ** np.arange(tail.sum())
    quiet = np.where(time < 9.9e-6, 0.0, 0.6 + 1e-3 * np.sin(2 * np.pi * 1e5 * time))
    write(folder, "settle_tail.txt", ["time", "rise", "quiet"], [time, out, quiet])


def step_records(folder):
    # Photocurrent steps of 0, 1, 0, 2, 0 uA at 50 us intervals into 0.25 V/uA
    # above 0.3 V, each edge with its own time constant.
    edges = [50e-6, 100e-6, 150e-6, 200e-6]
    levels = [0.0, 1e-6, 0.0, 2e-6, 0.0]
    taus = [3e-6, 1e-6, 2e-6, 1.5e-6]
    pieces = [np.arange(5) * 10e-6]
    for edge in edges:
        pieces += [[edge - 1e-9], edge + np.arange(64) * 0.25e-6, edge + 16e-6 + np.arange(7) * 5e-6]
    time = np.concatenate(pieces + [[250e-6]])
    light = np.full_like(time, levels[0])
    out = 0.3 + 0.25e6 * light
    for edge, tau, before, after in zip(edges, taus, levels[:-1], levels[1:]):
        later = time >= edge
        light[later] = after
        out[later] = 0.3 + 0.25e6 * (after + (before - after) * np.exp(-(time[later] - edge) / tau))
    write(folder, "step_run/step.txt", ["time", "v(out)", "light"], [time, out, light])
    write(folder, "step_garbled/step.txt", ["time", "v(out)", "light"], [time, out, light], truncate_last)
    write(folder, "step_no_light/step.txt", ["time", "v(out)", "i(vlight)"], [time, out, light])

    # Pulses of 1, 0.3 and 0.2 uA from 10 to 20 us, and a ramp of 0.12 uA/us
    # up to 0.6 uA, which passes 0.25 uA (half of a 0.5 uA least step) at
    # 2.083 us, between two samples.
    time = np.linspace(0, 25e-6, 101)
    held = (time > 9.9e-6) & (time < 19.9e-6)
    ramp = np.interp(time, [0, 5e-6, 1], [0, 0.6e-6, 0.6e-6])
    write(folder, "step_levels.txt", ["time", "pulse", "medium", "small", "ramp"],
          [time, np.where(held, 1e-6, 0.0), np.where(held, 0.3e-6, 0.0), np.where(held, 0.2e-6, 0.0), ramp])

    # two short runs appended to one file
    time = np.linspace(0, 20e-6, 21)
    light = np.where(time >= 10e-6, 1e-6, 0.0)
    out = 0.3 + 0.25e6 * light
    write(folder, "step_restart/step.txt", ["time", "v(out)", "light"],
          [np.concatenate([time, time]), np.concatenate([out, out]), np.concatenate([light, light])])


def range_change_records(folder):
    # The supply ramps to 1.8 V in 10 us with rng0 high. rng0 falls at 150 us
    # and rises at 250 us, the light steps from 0.8 to 4 uA at 350 us, and
    # rng1 rises at 450 us and falls at 550 us, each pin in 10 ns, so the code
    # changes where the pin crosses 0.9 V, 5 ns after each edge. The output
    # settles onto each new level with its own time constant, and the vref
    # current steps from 5 uA to its spike for 0.25 us, then returns in 0.75 us.
    # The light step and the power-up carry larger spikes that lie outside
    # every change.
    changes = [150e-6, 250e-6, 450e-6, 550e-6]
    light_edge = 350e-6
    pieces = [np.arange(0, 150e-6, 10e-6), [2e-6, 2.5e-6, 3e-6, 5e-6], [light_edge, light_edge + 0.25e-6],
              light_edge + np.arange(1, 11) * 5e-6, [650e-6]]
    for edge in changes:
        pieces += [[edge - 1e-6, edge, edge + 10e-9], edge + 10e-9 + np.arange(1, 65) * 0.25e-6,
                   edge + 16e-6 + np.arange(1, 8) * 5e-6]
    time = np.unique(np.concatenate(pieces))
    supply = 1.8 * np.minimum(time / 10e-6, 1)
    rng0 = np.interp(time, [0, 10e-6, 150e-6, 150.01e-6, 250e-6, 250.01e-6, 1], [0, 1.8, 1.8, 0, 0, 1.8, 1.8])
    rng1 = np.interp(time, [0, 450e-6, 450.01e-6, 550e-6, 550.01e-6, 1], [0, 0, 1.8, 1.8, 0, 0])
    light = np.where(time >= light_edge, 4e-6, 0.8e-6)

    # event, level after it, time constant, vref spike
    events = [(150.005e-6, 1.10, 2.0e-6, 20e-6), (250.005e-6, 0.46, 1.0e-6, -35e-6),
              (light_edge, 1.10, 2.0e-6, -80e-6), (450.005e-6, 0.48, 2.5e-6, 50e-6),
              (550.005e-6, 1.10, 1.5e-6, -15e-6)]
    out = np.full_like(time, 0.46)
    reference = np.full_like(time, 5e-6)
    level = 0.46
    for start, after, tau, spike in events:
        later = time >= start
        out[later] = after + (level - after) * np.exp(-(time[later] - start) / tau)
        level = after
        reference += spike * np.clip((start + 1e-6 - time) / 0.75e-6, 0, 1) * later
    reference += 90e-6 * ((time >= 2e-6) & (time <= 3e-6))

    header = ["time", "v(out)", "v(vdd)", "v(rng0)", "v(rng1)", "light", "reference"]
    write(folder, "range_change_run/range_change.txt", header, [time, out, supply, rng0, rng1, light, reference])
    write(folder, "range_change_garbled/range_change.txt", header,
          [time, out, supply, rng0, rng1, light, reference], truncate_last)
    write(folder, "range_change_no_reference/range_change.txt", header[:-1] + ["i(vref)"],
          [time, out, supply, rng0, rng1, light, reference])


def thd_records(folder):
    # 1 kHz, the first period sampled 32 times and clipped, the last two
    # clean and sampled on the 256-a-period grid that thd_dbc resamples onto
    period = 1e-3
    time = np.concatenate([np.arange(32) * period / 32, period + np.arange(513) * period / 256])
    phase = 2 * np.pi * time / period
    clean = 0.8 + 0.5 * np.sin(phase) + 2.5e-3 * np.sin(2 * phase) + 1e-3 * np.cos(3 * phase)
    out = np.where(time < period, np.clip(clean, 0.5, 1.1), clean)
    write(folder, "thd_run/thd.txt", ["time", "v(out)"], [time, out])
    write(folder, "thd_garbled/thd.txt", ["time", "v(out)"], [time, out], nan_inside)
    write(folder, "thd_no_out/thd.txt", ["time", "v(vout)"], [time, out])

    # two periods, 64 samples a period
    time = np.arange(129) * period / 64
    phase = 2 * np.pi * time / period
    write(folder, "thd_harmonics.txt", ["time", "ninth", "tenth", "flat"],
          [time, np.sin(phase) + 0.01 * np.sin(9 * phase), np.sin(phase) + 0.01 * np.sin(10 * phase),
           np.full_like(time, 0.8)])


def rails_record(folder, name, prefixes=("xchannel.xpins.xdut",), spoil=None, rows=None):
    """A rails.txt as `wrdata rails.txt all` writes it: the scale, then every
    saved vector by name, the scale and a branch current among them. The
    nodes start at zero and end at a settled point of the channel, and
    `spoil` sets some of them at the end."""
    time = np.array([0.0, 1e-6, 300e-6])
    ends = {"out": 0.8, "vref": 0.3}
    for prefix in prefixes:
        ends[f"{prefix}.xout.r1_mid"] = 0.3
        ends.update({f"{prefix}.xfeedback.r{node}": 0.3 + 0.02 * node for node in range(1, 25)})
    ends.update(spoil or {})
    vectors = {vector: np.array([0.0, 0.0, value]) for vector, value in ends.items()}
    vectors.update({"time": time, "v.xchannel.xpins.vsupply#branch": np.array([0.0, -1e-6, -2.7e-4])})
    names = sorted(vectors)
    write(folder, f"{name}/rails.txt", ["time"] + names, [time] + [vectors[key] for key in names], rows)


def post_rails(folder):
    # every case folder of a post that checks rails.txt gets a good one,
    # so that each case fails by its own fault alone
    for run in ("wakeup_run", "wakeup_garbled", "wakeup_no_edge", "wakeup_restart", "step_run", "step_garbled",
                "step_no_light", "step_restart", "thd_run", "thd_garbled", "thd_no_out"):
        rails_record(folder, run)
    for run in ("range_change_run", "range_change_garbled", "range_change_no_reference"):
        rails_record(folder, run, prefixes=("xchannel.xdut",))

    # the rail check's own cases: the supply run's false branch (5.7 GV on an
    # Rf node), a node tens of volts below ground, out above the rails, a
    # missing node, and a cut line; three channels as the start-up deck has
    rails_record(folder, "rails_run")
    rails_record(folder, "rails_false", spoil={"xchannel.xpins.xdut.xfeedback.r12": 5.7e9})
    rails_record(folder, "rails_negative", spoil={"xchannel.xpins.xdut.xfeedback.r3": -41.2})
    rails_record(folder, "rails_out", spoil={"out": 2.6})
    rails_record(folder, "rails_two_off", spoil={"xchannel.xpins.xdut.xfeedback.r2": 47.5,
                                                 "xchannel.xpins.xdut.xfeedback.r20": -312.0})
    rails_record(folder, "rails_garbled", rows=truncate_last)
    rails_record(folder, "rails_startup", prefixes=("xfast.xpins.xdut", "xoff.xpins.xdut", "xslow.xpins.xdut"))
    missing = os.path.join(folder, "rails_missing", "rails.txt")
    rails_record(folder, "rails_missing")
    with open(missing) as handle:
        lines = [line.split() for line in handle]
    drop = lines[0].index("xchannel.xpins.xdut.xfeedback.r17")
    with open(missing, "w") as handle:
        handle.write("\n".join(" ".join(words[:drop] + words[drop + 1:]) for words in lines) + "\n")


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else HERE
    noise_records(folder)
    ac_records(folder)
    loop_records(folder)
    settle_records(folder)
    step_records(folder)
    range_change_records(folder)
    thd_records(folder)
    post_rails(folder)


if __name__ == "__main__":
    main()
