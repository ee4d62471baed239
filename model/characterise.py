"""The channel's model, fitted to block runs at one corner and range and set against the channel."""

import argparse
import math
import os
import re

import numpy as np

from measure import bandwidth, fit, noise, operating, rails, settle, spice
from measure.bench_io import RecordError, column, main_guard, print_figure, range_index, read_wrdata, run_folder

ROOT = os.getcwd()
BAND = (10.0, 40e3)
PHOTODIODE = {"capacitance": 50e-12, "shunt": 1e9}
WAKE_LIGHT = 0.3e-6
WAKE_BAND = 3e-3
WAKE_EDGE = 100e-6

# the overdrive edges of model/out_amp_swing.spice and the end of each level
SWING_RISE = (130e-6, 160e-6)
SWING_FALL = (160e-6, 190e-6)

# The dark channel settles within 150 us of the supply ramp. Its rest point
# only starts the analysis, whose operating point must then stay within
# 1 mV of it, so the transient takes its steps at a truncation tolerance
# of 50 instead of 7. That took a quarter less time on average and moved no
# node by more than 0.16 mV in four runs across the corners and ranges. A
# looser reltol of 1e-3 was cheaper still, but put pd at 7.8 V in range 1
# at tt.
REST_US = 150
REST_TRTOL = 50

# The block decks start from the channel's rest point, each node from the
# same node of the channel. A false point of res_xhigh_po lies volts away,
# while the blocks' own loads move their bias lines by millivolts.
TIA_RENAMES = [("xchannel.xpins.xdut.xbias.", "xbias."), ("xchannel.xpins.xdut.xtia.", "xtia."),
               ("xchannel.xpins.xdut.xfeedback.", "xfeedback."), ("xchannel.xpins.xdut.", ""), ("xchannel.", "")]
OUT_AMP_RENAMES = [("xchannel.xpins.xdut.xbias.", "xbias."), ("xchannel.xpins.xdut.xout.", "xdut."),
                   ("xchannel.xpins.xdut.", "")]
BLOCK_TOLERANCE = 0.02

# out_amp's response is fitted to three times the widest bandwidth of the
# ranges, range 2's 400 kHz, and the TIA op-amp's to above the crossing of
# its loop
OUT_AMP_BAND = 1.2e6
TIA_BAND = 5e6

# res_xhigh_po body law in the kit; its heads are under 2% of a unit and left out
XHIGH_SHEET = {"typ": 2000.0, "high": 2300.0, "low": 1700.0}
XHIGH_TC2 = 2.7e-6
XHIGH_TNOM = 25.0

SUPPLY = "v.xchannel.xpins.vsupply#branch"


def deck(*parts):
    return os.path.join(ROOT, *parts)


def environment(name):
    value = os.environ.get(name)
    if value is None:
        raise RecordError(f"{name} is not set")
    return value


def printed(output, name):
    match = re.search(rf"^{name}\s*=\s*(\S+)", output, re.MULTILINE)
    if not match:
        raise RecordError(f"the run printed no {name}")
    return float(match.group(1))


def suffix(setting):
    return "" if setting == 0 else f"_{setting}"


def exponential_tail(time, excess, low, high):
    """Amplitude at time zero and time constant of an exponential decay,
    fitted where `excess` lies between `low` and `high` after its peak."""
    peak = int(np.argmax(excess))
    keep = np.zeros(time.size, dtype=bool)
    keep[peak:] = True
    keep &= (excess > low) & (excess < high)
    if np.count_nonzero(keep) < 5:
        raise RecordError("too few points on the decay after the wake-up peak")
    slope, intercept = np.polyfit(time[keep], np.log(excess[keep]), 1)
    if slope >= 0:
        raise RecordError("the excess after the wake-up peak does not decay")
    return math.exp(intercept), -1 / slope


def wake_response(time, tau_wake, tau_kick, tau):
    """Excess at the TIA output when a unit charge reaches Cf through two
    lags in cascade and leaves through Rf Cf, per unit of charge over Cf.

    It is tau / ((1 + s tau_wake) (1 + s tau_kick) (1 + s tau)), summed over
    its three poles.
    """
    constants = [tau_wake, tau_kick * (1.001 if abs(tau_kick - tau_wake) < 1e-3 * tau_wake else 1), tau]
    response = np.zeros_like(time)
    for index, own in enumerate(constants):
        weight = 1.0
        for other in constants[:index] + constants[index + 1:]:
            weight *= own / (own - other)
        response += weight / own * np.exp(-time / own)
    return tau * response


def kick_lag(peak_time, tau_wake, tau):
    """Lag of the wake-up charge behind the enable state that puts the
    peak of the TIA output where the block run has it."""
    time = np.linspace(0, 10 * tau, 4000)

    def peak(lag):
        return time[int(np.argmax(wake_response(time, tau_wake, lag, tau)))]

    low, high = tau * 1e-3, tau * 0.99
    if not peak(low) < peak_time < peak(high):
        raise RecordError(f"no lag below Rf Cf puts the wake-up peak at {peak_time * 1e6:.3g} us "
                          f"(enable lag {tau_wake * 1e6:.3g} us, decay {tau * 1e6:.3g} us)")
    for _ in range(60):
        middle = math.sqrt(low * high)
        if peak(middle) < peak_time:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def kept_rails(folder, tag, strings=1):
    """Rail check of a transistor run's rails.txt, kept under the run's name."""
    record = os.path.join(folder, f"{tag}_rails.txt")
    os.replace(os.path.join(folder, rails.RECORD), record)
    rails.check_record(record, strings)


# block runs

def block_start(channel, renames, pins):
    """Start values for a block deck from the dark channel's rest point.

    `renames` maps a hierarchical prefix in the channel to the block deck's,
    and `pins` a block deck's node to the channel node that it copies.
    """
    start = {}
    for name, value in channel.items():
        for prefix, renamed in renames:
            if name.startswith(prefix):
                rest = name[len(prefix):]
                if renamed or "." not in rest:
                    start[renamed + rest] = value
                break
    for node, source in pins.items():
        if source not in channel:
            raise RecordError(f"the channel's rest point has no node {source}")
        start[node] = channel[source]
    return start


def tia_block(folder, setting, channel):
    """The op-amp loaded by its range's feedback, and a spare network of that range."""
    path = deck("model", "tia_ac.spice")
    start = block_start(channel, TIA_RENAMES, {"pd": "pd", "inn": "pd", "tia_out": "tia_out", "vref": "vref"})
    operating.analyse(path, folder, "tia", "0", start,
                      {"operating.txt": "tia_operating.txt", "tia_noise.txt": "tia_noise.txt"},
                      tolerance=BLOCK_TOLERANCE, range_index=setting)

    rf = float(read_wrdata(os.path.join(folder, "feedback_dc.txt"))["rf"][0])
    nominal = noise.RF_RANGE0 / 5**setting
    if abs(rf / nominal - 1) > noise.RF_SPREAD:
        raise RecordError(f"the spare network's Rf is {rf:.4g} Ohm, not near range {setting}'s {nominal:.4g} Ohm")
    record = os.path.join(folder, "tia.txt")
    columns = read_wrdata(record)
    frequency = column(columns, "frequency", record)
    a0, f1, f2, fz = fit.fit_poles_zero(frequency, column(columns, "gain", record), high=TIA_BAND)
    cf = fit.capacitance(frequency, column(columns, "through", record), 30e3)
    cin = (fit.capacitance(frequency, column(columns, "admittance", record), 30e3)
           + fit.capacitance(frequency, column(columns, "shunt", record), 30e3) + 0.3e-12)

    # its noise at the input, with Rf silent as res_xhigh_po is in .noise
    record = os.path.join(folder, "tia_noise.txt")
    columns = read_wrdata(record)
    frequency = column(columns, "frequency", record)
    admittance = (1 / rf + 1 / PHOTODIODE["shunt"]
                  + 2j * math.pi * frequency * (PHOTODIODE["capacitance"] + cin + cf))
    white, flicker, current = fit.fit_input_noise(frequency, column(columns, "inoise_spectrum", record),
                                                  admittance, 1.0, 1e5)
    end = suffix(setting)
    return {f"rf{end}": rf, f"cf{end}": cf, f"cin{end}": cin, f"a0{end}": a0, f"f1{end}": f1, f"f2{end}": f2,
            f"fz{end}": fz, f"vnoise_white{end}": white, f"vnoise_flicker{end}": flicker,
            f"inoise_white{end}": current}


def out_amp_block(folder, r1, channel):
    """out_amp at a gain of 4 with its output at vref, as the dark channel has it."""
    path = deck("model", "out_amp_ac.spice")
    start = block_start(channel, OUT_AMP_RENAMES, {"inp": "tia_out", "fb": "fb", "out": "out", "vref": "vref"})
    operating.analyse(path, folder, "out_amp", "0", start, {"out_amp_noise.txt": "out_amp_noise.txt"},
                      tolerance=BLOCK_TOLERANCE, parameter="level")
    ratio = float(read_wrdata(os.path.join(folder, "network.txt"))["ratio"][0])

    record = os.path.join(folder, "out_amp.txt")
    columns = read_wrdata(record)
    gain_dc, f1, q1, f2, q2, zero = fit.fit_out_amp(column(columns, "frequency", record),
                                                    column(columns, "gain", record), OUT_AMP_BAND)

    record = os.path.join(folder, "output_impedance.txt")
    rout = float(np.real(column(read_wrdata(record), "impedance", record)[0]))

    record = os.path.join(folder, "out_amp_noise.txt")
    columns = read_wrdata(record)
    white, flicker = fit.fit_white_flicker(column(columns, "frequency", record),
                                           column(columns, "inoise_spectrum", record), 1.0, 1e5)
    return {"r1": r1, "r2": ratio * r1, "loop_error": gain_dc / (1 + ratio), "out_f1": f1, "out_q1": q1,
            "out_f2": f2, "out_q2": q2, "out_zero": zero, "rout": rout,
            "out_amp_white": white, "out_amp_flicker": flicker}


def out_amp_transients(folder):
    """out_amp waking at the wake-up bench's level, then overdriven both ways."""
    path = spice.corner_deck(deck("model", "out_amp_swing.spice"), folder, "out_amp_swing.sp")
    spice.run(path, folder)
    kept_rails(folder, "out_amp_swing", strings=0)
    record = os.path.join(folder, "out_amp_swing.txt")
    columns = read_wrdata(record)
    time, out = column(columns, "time", record), column(columns, "v(out)", record)
    current = column(columns, "i(vin)", record)

    def window(start, stop):
        return (time >= start) & (time <= stop)

    def mean(start, stop):
        return float(np.mean(out[window(start, stop)]))

    # the charge that its input pushes out as it wakes, onto Cf in the channel
    before, after = window(WAKE_EDGE - 10e-6, WAKE_EDGE), window(WAKE_EDGE, WAKE_EDGE + 10e-6)
    charge = float(np.trapezoid(current[after] - np.mean(current[before]), time[after]))

    # its wake-up lag, from the half-way point of its output
    rest, awake = mean(WAKE_EDGE - 10e-6, WAKE_EDGE), mean(WAKE_EDGE + 20e-6, WAKE_EDGE + 25e-6)
    later = time >= WAKE_EDGE
    half = settle.rising_crossing(time[later], out[later], 0.5 * (rest + awake)) - WAKE_EDGE

    high, low = mean(SWING_RISE[1] - 10e-6, SWING_RISE[1]), mean(SWING_FALL[1] - 10e-6, SWING_FALL[1])
    vdd = float(environment("SIGNOFF_VDD"))
    return {"out_floor": low, "out_headroom": vdd - high,
            "slew_rise": slew_rate(time[window(*SWING_RISE)], out[window(*SWING_RISE)]),
            "slew_fall": slew_rate(time[window(*SWING_FALL)], out[window(*SWING_FALL)]),
            "tau_wake": half / math.log(2)}, charge


def slew_rate(time, out):
    """Rate of an edge between 20% and 80% of its swing, whichever way it goes."""
    start, end = float(out[0]), float(np.mean(out[-10:]))
    sign = 1.0 if end > start else -1.0
    crossings = []
    for share in (0.2, 0.8):
        beyond = np.nonzero(sign * (out - (start + share * (end - start))) >= 0)[0]
        if beyond.size == 0:
            raise RecordError("the overdriven edge of out_amp never reaches 80% of its swing")
        crossings.append(float(time[beyond[0]]))
    if crossings[1] <= crossings[0]:
        raise RecordError("the overdriven edge of out_amp has no time between 20% and 80%")
    return 0.6 * abs(end - start) / (crossings[1] - crossings[0])


def tia_wake(folder, cf, tau_wake):
    """The TIA block waking with the wake-up bench's light: the charge it
    leaves on Cf, and its lag behind the enable state."""
    path = spice.corner_deck(deck("model", "tia_wake.spice"), folder, "tia_wake.sp")
    spice.run(path, folder)
    kept_rails(folder, "tia_wake")
    record = os.path.join(folder, "tia_wake.txt")
    columns = read_wrdata(record)
    time, tia_out = column(columns, "time", record), column(columns, "v(tia_out)", record)
    after = time >= WAKE_EDGE
    final = float(np.mean(tia_out[time > time[-1] - 2e-6]))
    excess = tia_out[after] - final
    peak_time = float(time[after][np.argmax(excess)]) - WAKE_EDGE
    amplitude, tau = exponential_tail(time[after] - WAKE_EDGE, excess, 2e-3, 0.5 * float(np.max(excess)))
    lag = kick_lag(peak_time, tau_wake, tau)
    # through the two lags the tail at time zero is q / Cf / ((1 - tau_wake / tau) (1 - lag / tau))
    return amplitude * cf * (1 - tau_wake / tau) * (1 - lag / tau), lag


# the channel on transistors, the reference

def channel_noise(folder, setting):
    """Input noise and transimpedance of the dark channel, from one noise run, and its rest point."""
    path = deck("bench", "noise.spice")
    start = operating.rest_point(path, folder, "noise", "0", stop_us=REST_US, range_index=setting,
                                 trtol=REST_TRTOL)
    operating.analyse(path, folder, "noise", "0", start, {"noise.txt": "channel_noise.txt"}, range_index=setting)
    record = os.path.join(folder, "channel_noise.txt")
    columns = read_wrdata(record)
    values = read_wrdata(os.path.join(folder, "resistors.txt"))
    frequency = column(columns, "frequency", record)
    density = column(columns, "inoise_spectrum", record)
    transimpedance = column(columns, "onoise_spectrum", record) / density
    rest = os.path.join(folder, "rest_noise.txt")
    supply = -float(read_wrdata(rest)[SUPPLY][-1])
    return (frequency, density, transimpedance, {name: float(values[name][0]) for name in ("rf", "r1", "r2")},
            supply, operating.node_voltages(rest))


def channel_wakeup(folder):
    """The wake-up bench's deck, ended once the output has long settled."""
    with open(deck("bench", "wakeup.spice")) as handle:
        lines = handle.read().splitlines()
    control = [index for index, line in enumerate(lines) if line.startswith("tran ")]
    if len(control) != 1:
        raise RecordError("bench/wakeup.spice no longer has one tran line")
    lines[control[0]] = "tran 200n 160u 0 200n uic"
    source = os.path.join(folder, "channel_wakeup.source")
    with open(source, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    path = spice.corner_deck(source, folder, "channel_wakeup.sp", base=deck("bench"))
    return wake_up(folder, os.path.basename(path), transistors=True)


def wake_up(folder, name, transistors=False):
    """Settling time and overshoot of out from the rising edge of en."""
    path = os.path.join(folder, name)
    record = os.path.join(folder, "wakeup.txt")
    spice.run(path, folder)
    if transistors:
        kept_rails(folder, name.replace(".sp", ""))
    columns = read_wrdata(record)
    time = column(columns, "time", record)
    enable = column(columns, "v(en)", record)
    out = column(columns, "v(out)", record)
    start = settle.rising_crossing(time, enable, 0.5 * float(np.max(enable)))
    final = float(np.mean(out[time >= time[-1] - 5e-6]))
    result = (settle.settling_time(time, out, start, WAKE_BAND, hold=5e-6), settle.overshoot(time, out, start, final))
    os.replace(record, os.path.join(folder, name.replace(".sp", ".txt")))
    return result


def added_thermal(resistors, temperature):
    """Input density of Rf and R1 as the noise bench adds it."""
    rf, r1, r2 = resistors["rf"], resistors["r1"], resistors["r2"]
    rf_density = noise.thermal_current_density(rf, temperature)
    r1_density = noise.thermal_current_density(r1, temperature) * r2 / (rf * (1 + r2 / r1))
    return math.sqrt(rf_density**2 + r1_density**2)


# the model

MODEL_DECK = """* humtia model at {corner}, range {setting}
.include {header}
.include {fixtures}
.model chan humtia {parameters}

Vdd vdd 0 DC {{vdd}} PWL(0 0 10u {{vdd}})
Xref vref reference
Ven en_source 0 {enable}
Ren en_source en 1k
Vrange0 range0 0 {rng0}
Rrange0 range0 rng0 1k
Vrange1 range1 0 {rng1}
Rrange1 range1 rng1 1k
Xpd pd photodiode
Iph pd 0 {light}
Nchan vdd 0 en rng0 rng1 vref pd out chan
Xload out adc_load

.control
pre_osdi {osdi}
.options num_threads=1
set wr_singlescale
set wr_vecnames
{analyses}
.endc
.end
"""

ANALYSES = """op
ac dec 40 1 10meg
let zt = v(out)
wrdata {tag}_ac.txt zt
noise v(out) Iph dec 20 1 1meg
setplot noise1
wrdata {tag}_noise.txt inoise_spectrum"""

WAKEUP = """save v(out) v(en)
tran 20n 160u 0 20n uic
wrdata wakeup.txt v(out) v(en)"""


def model_deck(folder, name, parameters, analyses, enable, light, setting):
    osdi = deck("build", "humtia.osdi")
    if not os.path.exists(osdi):
        raise RecordError(f"{osdi} is missing; make all compiles the model")
    rng0 = "DC {vdd}" if setting >= 1 else "DC 0"
    rng1 = "DC {vdd}" if setting >= 2 else "DC 0"
    text = MODEL_DECK.format(corner=os.environ.get("SIGNOFF_CORNER", ""), setting=setting,
                             header=environment("SIGNOFF_HEADER"), fixtures=deck("bench", "fixtures.spice"),
                             osdi=osdi, analyses=analyses, enable=enable, light=light, rng0=rng0, rng1=rng1,
                             parameters=" ".join(f"{key}={value:.9g}" for key, value in parameters.items()))
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def model_response(folder, tag, parameters, setting):
    """Transimpedance, bandwidth and input noise of the dark model."""
    path = model_deck(folder, f"{tag}.sp", parameters, ANALYSES.format(tag=tag),
                      "DC {vdd} PWL(0 0 10u {vdd})", "DC 0 AC 1", setting)
    spice.run(path, folder)
    record = os.path.join(folder, f"{tag}_ac.txt")
    columns = read_wrdata(record)
    frequency, gain = column(columns, "frequency", record), column(columns, "zt", record)
    record = os.path.join(folder, f"{tag}_noise.txt")
    columns = read_wrdata(record)
    rms = noise.integrate_rms(column(columns, "frequency", record), column(columns, "inoise_spectrum", record), *BAND)
    return (20 * math.log10(bandwidth.gain_at(frequency, gain, 1e3)), bandwidth.bandwidth(frequency, gain), rms)


def model_wakeup(folder, tag, parameters, setting=0):
    """Settling time of the model from en, with the wake-up bench's share of full scale."""
    light = WAKE_LIGHT * 5**setting
    path = model_deck(folder, f"{tag}.sp", parameters, WAKEUP,
                      f"PWL(0 0 {WAKE_EDGE:g} 0 {WAKE_EDGE + 10e-9:g} {{vdd}})", f"{light:g}", setting)
    return wake_up(folder, os.path.basename(path))


def silicon_law(parameters, sheet):
    """The same parameters with the kit's res_xhigh_po temperature law restored."""
    restored = dict(parameters)
    restored.update(tc1=-1.47e-3 - 5e-7 * sheet, tc2=XHIGH_TC2, tnom=XHIGH_TNOM)
    return restored


def range_card(parameters, setting):
    """The parameters of one range written under range 0's names as well,
    so that a run of one range drives the model in that range alone."""
    end = suffix(setting)
    card = dict(parameters)
    for name in ("rf", "cf", "cin", "a0", "f1", "f2", "fz", "vnoise_white", "vnoise_flicker", "inoise_white", "idd_on"):
        for other in ("", "_1", "_2"):
            card.setdefault(f"{name}{other}", parameters[f"{name}{end}"])
    return card


def characterise(folder):
    temperature = float(environment("SIGNOFF_TEMP"))
    setting = range_index()
    end = suffix(setting)

    # the channel, dark: its noise and transimpedance, and the units of Rf and R1
    frequency, density, transimpedance, resistors, supply_on, channel = channel_noise(folder, setting)
    reference_bw = bandwidth.bandwidth(frequency, transimpedance)
    reference_zt = 20 * math.log10(bandwidth.gain_at(frequency, transimpedance, 1e3))
    added = added_thermal(resistors, temperature)
    reference_noise = noise.integrate_rms(frequency, np.sqrt(density**2 + added**2), *BAND)

    # block runs
    parameters = tia_block(folder, setting, channel)
    parameters.update(out_amp_block(folder, resistors["r1"], channel))
    parameters[f"idd_on{end}"] = supply_on

    # the wake-up, range 0 only
    wakeup = reference_wakeup = None
    if setting == 0:
        transients, out_amp_charge = out_amp_transients(folder)
        parameters.update(transients)
        tia_charge, lag = tia_wake(folder, parameters["cf"], parameters["tau_wake"])
        parameters.update(q_wake=tia_charge + out_amp_charge, tau_kick=lag)
        reference_wakeup = channel_wakeup(folder)

    card = range_card(parameters, setting)
    with open(os.path.join(folder, "parameters.txt"), "w") as handle:
        handle.writelines(f"{key} = {value:.9g}\n" for key, value in parameters.items())

    # the model at this corner, with the simulator's resistor law
    zt, bw, model_noise = model_response(folder, "model", card, setting)
    if setting == 0:
        wakeup = model_wakeup(folder, "model_wakeup", card)

    # the same with the kit's resistor temperature law, not compared
    sheet = XHIGH_SHEET[os.environ.get("SIGNOFF_RES", "typ")]
    si_zt, si_bw, si_noise = model_response(folder, "silicon", silicon_law(card, sheet), setting)

    print_figure("bw_error_pct", abs(bw / reference_bw - 1) * 100)
    print_figure("bw_error_signed_pct", (bw / reference_bw - 1) * 100)
    print_figure("bw_khz", bw / 1e3)
    print_figure("reference_bw_khz", reference_bw / 1e3)
    print_figure("zt_dbohm", zt)
    print_figure("reference_zt_dbohm", reference_zt)
    print_figure("noise_pa", model_noise * 1e12)
    print_figure("reference_noise_pa", reference_noise * 1e12)
    print_figure("noise_error_pct", abs(model_noise / reference_noise - 1) * 100)
    if setting == 0:
        print_figure("wakeup_us", wakeup[0] * 1e6)
        print_figure("reference_wakeup_us", reference_wakeup[0] * 1e6)
        print_figure("wakeup_error_pct", abs(wakeup[0] / reference_wakeup[0] - 1) * 100)
        print_figure("overshoot_mv", wakeup[1] * 1e3)
        print_figure("reference_overshoot_mv", reference_wakeup[1] * 1e3)
    print_figure("silicon_zt_dbohm", si_zt)
    print_figure("silicon_bw_khz", si_bw / 1e3)
    print_figure("silicon_noise_pa", si_noise * 1e12)


def main():
    argparse.ArgumentParser(description=__doc__).parse_args()
    characterise(run_folder())


if __name__ == "__main__":
    main_guard(main)
