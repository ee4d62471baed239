"""The channel's model, fitted to block runs at one corner and set against the channel."""

import argparse
import math
import os
import re

import numpy as np

from measure import bandwidth, fit, noise, operating, settle, spice
from measure.bench_io import RecordError, column, main_guard, print_figure, range_index, read_wrdata, run_folder

ROOT = os.getcwd()
BAND = (10.0, 40e3)
PHOTODIODE = {"capacitance": 50e-12, "shunt": 1e9}
WAKE_LIGHT = 0.3e-6
WAKE_BAND = 3e-3
WAKE_STEPS = 3
TRANSIMPEDANCE = 1e6

# out_amp's response is fitted to three times the channel's widest bandwidth
OUT_AMP_BAND = 300e3

# res_xhigh_po body law in the kit; its heads are under 2% of a unit and left out
XHIGH_SHEET = {"typ": 2000.0, "high": 2300.0, "low": 1700.0}
XHIGH_TC2 = 2.7e-6
XHIGH_TNOM = 25.0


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


# block runs

def tia_block(folder):
    path = deck("model", "tia_ac.spice")
    start = operating.rest_point(path, folder, "tia", "0.5u")
    operating.analyse(path, folder, "tia", "0.5u", start, {"operating.txt": "tia_operating.txt"})
    return read_tia(folder)


def read_tia(folder):
    # out_amp's response moves with its output level, so it is run where the TIA puts it
    point = operating.node_voltages(os.path.join(folder, "tia_operating.txt"), last=False)
    level = point["tia_out"] - point["vref"]
    rf = float(read_wrdata(os.path.join(folder, "feedback_dc.txt"))["rf"][0])

    record = os.path.join(folder, "tia.txt")
    columns = read_wrdata(record)
    frequency = column(columns, "frequency", record)
    a0, f1, f2 = fit.fit_two_poles(frequency, column(columns, "gain", record), high=10e6)
    cf = fit.capacitance(frequency, column(columns, "through", record), 30e3)
    cin = (fit.capacitance(frequency, column(columns, "admittance", record), 30e3)
           + fit.capacitance(frequency, column(columns, "shunt", record), 30e3) + 0.3e-12)

    return {"rf": rf, "cf": cf, "cin": cin, "a0": a0, "f1": f1, "f2": f2}, level


def out_amp_block(folder, r1, level):
    path = deck("model", "out_amp_ac.spice")
    start = operating.rest_point(path, folder, "out_amp", f"{level:.6f}", parameter="level")
    operating.analyse(path, folder, "out_amp", f"{level:.6f}", start, {}, parameter="level")
    path = spice.corner_deck(deck("model", "out_amp_swing.spice"), folder, "out_amp_swing.sp")
    output = spice.run(path, folder)
    with open(os.path.join(folder, "out_amp_swing.txt"), "w") as handle:
        handle.write(output)
    return read_out_amp(folder, r1)


def read_out_amp(folder, r1):
    ratio = float(read_wrdata(os.path.join(folder, "network.txt"))["ratio"][0])

    record = os.path.join(folder, "out_amp.txt")
    columns = read_wrdata(record)
    frequency = column(columns, "frequency", record)
    gain = column(columns, "gain", record)
    gain_dc, f0, q = fit.fit_pole_pair(frequency, gain, high=OUT_AMP_BAND)

    record = os.path.join(folder, "output_impedance.txt")
    columns = read_wrdata(record)
    rout = float(np.real(column(columns, "impedance", record)[0]))

    with open(os.path.join(folder, "out_amp_swing.txt")) as handle:
        output = handle.read()
    low, high = printed(output, "out_low"), printed(output, "out_high")
    vdd = float(environment("SIGNOFF_VDD"))
    return {"r1": r1, "r2": ratio * r1, "loop_error": gain_dc / (1 + ratio), "fo": f0, "q": q, "rout": rout,
            "out_floor": low, "out_headroom": vdd - high}


def supply(folder):
    path = spice.corner_deck(deck("bench", "supply.spice"), folder, "supply.sp")
    output = spice.run(path, folder)
    return {"idd_on": printed(output, "active_ua") * 1e-6, "idd_off": printed(output, "powerdown_na") * 1e-9}


def wake_up(folder, name, extra=""):
    path = os.path.join(folder, name)
    record = os.path.join(folder, "wakeup.txt")
    spice.run(path, folder)
    columns = read_wrdata(record)
    time = column(columns, "time", record)
    enable = column(columns, "v(en)", record)
    start = settle.rising_crossing(time, enable, 0.5 * float(np.max(enable)))
    result = settle.settling_time(time, column(columns, "v(out)", record), start, WAKE_BAND, hold=5e-6)
    os.replace(record, os.path.join(folder, name.replace(".sp", ".txt")))
    return result


# the channel on transistors, the reference

def channel_noise(folder):
    path = deck("bench", "noise.spice")
    start = operating.rest_point(path, folder, "noise", "0")
    operating.analyse(path, folder, "noise", "0", start, {"noise.txt": "channel_noise.txt"})
    record = os.path.join(folder, "channel_noise.txt")
    columns = read_wrdata(record)
    values = read_wrdata(os.path.join(folder, "resistors.txt"))
    return (column(columns, "frequency", record), column(columns, "inoise_spectrum", record),
            {name: float(values[name][0]) for name in ("rf", "r1", "r2")})


def channel_ac(folder):
    path = deck("bench", "ac.spice")
    start = operating.rest_point(path, folder, "ac", "0.5")
    operating.analyse(path, folder, "ac", "0.5", start, {"ac.txt": "channel_ac.txt"})
    record = os.path.join(folder, "channel_ac.txt")
    columns = read_wrdata(record)
    return column(columns, "frequency", record), column(columns, "zt", record)


def channel_wakeup(folder):
    path = spice.corner_deck(deck("bench", "wakeup.spice"), folder, "channel_wakeup.sp")
    return wake_up(folder, os.path.basename(path))


def added_thermal(resistors, temperature):
    """Input density of Rf and R1 as the noise bench adds it."""
    rf, r1, r2 = resistors["rf"], resistors["r1"], resistors["r2"]
    rf_density = noise.thermal_current_density(rf, temperature)
    r1_density = noise.thermal_current_density(r1, temperature) * r2 / (rf * (1 + r2 / r1))
    return math.sqrt(rf_density**2 + r1_density**2)


# the model

MODEL_DECK = """* humtia model at {corner}
.include {header}
.include {fixtures}
.model chan humtia {parameters}

Vdd vdd 0 DC {{vdd}} PWL(0 0 10u {{vdd}})
Xref vref reference
Ven en_source 0 {enable}
Ren en_source en 1k
Xpd pd photodiode
Iph pd 0 {light}
Nchan vdd 0 en vref pd out chan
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
tran 20n 300u 0 20n uic
wrdata wakeup.txt v(out) v(en)"""


def model_deck(folder, name, parameters, analyses, enable, light):
    osdi = deck("build", "humtia.osdi")
    if not os.path.exists(osdi):
        raise RecordError(f"{osdi} is missing; make all compiles the model")
    text = MODEL_DECK.format(corner=os.environ.get("SIGNOFF_CORNER", ""), header=environment("SIGNOFF_HEADER"),
                             fixtures=deck("bench", "fixtures.spice"), osdi=osdi, analyses=analyses,
                             parameters=" ".join(f"{key}={value:.9g}" for key, value in parameters.items()),
                             enable=enable, light=light)
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def model_response(folder, tag, parameters):
    """Transimpedance, bandwidth and input noise of the model."""
    path = model_deck(folder, f"{tag}.sp", parameters, ANALYSES.format(tag=tag),
                      "DC {vdd} PWL(0 0 10u {vdd})", "DC 0.5u AC 1")
    spice.run(path, folder)
    record = os.path.join(folder, f"{tag}_ac.txt")
    columns = read_wrdata(record)
    frequency, gain = column(columns, "frequency", record), column(columns, "zt", record)
    record = os.path.join(folder, f"{tag}_noise.txt")
    columns = read_wrdata(record)
    rms = noise.integrate_rms(column(columns, "frequency", record), column(columns, "inoise_spectrum", record), *BAND)
    return (20 * math.log10(bandwidth.gain_at(frequency, gain, 1e3)), bandwidth.bandwidth(frequency, gain), rms)


def model_wakeup(folder, tag, parameters):
    path = model_deck(folder, f"{tag}.sp", parameters, WAKEUP,
                      "PWL(0 0 100u 0 100.01u {vdd})", f"{WAKE_LIGHT:g}")
    return wake_up(folder, os.path.basename(path))


def silicon_law(parameters, sheet):
    """The same parameters with the kit's res_xhigh_po temperature law restored."""
    restored = dict(parameters)
    restored.update(tc1=-1.47e-3 - 5e-7 * sheet, tc2=XHIGH_TC2, tnom=XHIGH_TNOM)
    return restored


def characterise(folder):
    temperature = float(environment("SIGNOFF_TEMP"))
    # The model has no range pins yet, and its channel runs are the benches' defaults.
    if range_index() != 0:
        raise RecordError("the model is fitted in range 0 only")

    # block runs, with R1 from the noise bench's spare units
    frequency, density, resistors = channel_noise(folder)
    added = added_thermal(resistors, temperature)
    parameters, level = tia_block(folder)
    parameters.update(out_amp_block(folder, resistors["r1"], level))
    parameters.update(supply(folder))
    admittance = (1 / parameters["rf"] + 1 / PHOTODIODE["shunt"]
                  + 2j * math.pi * frequency * (PHOTODIODE["capacitance"] + parameters["cin"] + parameters["cf"]))
    white, flicker, current = fit.fit_input_noise(frequency, density, admittance, 1.0, 1e5)
    parameters.update(en_white=white, en_flicker=flicker, in_white=current)
    reference_wakeup = channel_wakeup(folder)
    parameters["tau_wake"] = fit.wake_constant(reference_wakeup, WAKE_LIGHT * TRANSIMPEDANCE, WAKE_BAND)

    # reference: the whole channel, run here
    frequency_ac, transimpedance = channel_ac(folder)
    reference_bw = bandwidth.bandwidth(frequency_ac, transimpedance)
    reference_noise = noise.integrate_rms(frequency, np.sqrt(density**2 + added**2), *BAND)

    # the model at this corner, with the simulator's resistor law
    zt, bw, model_noise = model_response(folder, "model", parameters)
    wakeup = model_wakeup(folder, "model_wakeup", parameters)
    # the loops add a nearly fixed time to the lag's, so a few additive steps close the gap
    for _ in range(WAKE_STEPS):
        if abs(wakeup / reference_wakeup - 1) <= 0.02:
            break
        parameters["tau_wake"] += (reference_wakeup - wakeup) / math.log(WAKE_LIGHT * TRANSIMPEDANCE / WAKE_BAND)
        if parameters["tau_wake"] <= 0:
            raise RecordError("the model's loops alone take longer to wake than the channel")
        wakeup = model_wakeup(folder, "model_wakeup", parameters)

    with open(os.path.join(folder, "parameters.txt"), "w") as handle:
        handle.writelines(f"{key} = {value:.9g}\n" for key, value in parameters.items())

    # the same with the kit's resistor temperature law, not compared
    sheet = XHIGH_SHEET[os.environ.get("SIGNOFF_RES", "typ")]
    si_zt, si_bw, si_noise = model_response(folder, "silicon", silicon_law(parameters, sheet))

    print_figure("bw_error_pct", abs(bw / reference_bw - 1) * 100)
    print_figure("bw_error_signed_pct", (bw / reference_bw - 1) * 100)
    print_figure("bw_khz", bw / 1e3)
    print_figure("reference_bw_khz", reference_bw / 1e3)
    print_figure("zt_dbohm", zt)
    print_figure("reference_zt_dbohm", 20 * math.log10(bandwidth.gain_at(frequency_ac, transimpedance, 1e3)))
    print_figure("noise_pa", model_noise * 1e12)
    print_figure("reference_noise_pa", reference_noise * 1e12)
    print_figure("noise_error_pct", abs(model_noise / reference_noise - 1) * 100)
    print_figure("wakeup_us", wakeup * 1e6)
    print_figure("reference_wakeup_us", reference_wakeup * 1e6)
    print_figure("silicon_zt_dbohm", si_zt)
    print_figure("silicon_bw_khz", si_bw / 1e3)
    print_figure("silicon_noise_pa", si_noise * 1e12)


def main():
    argparse.ArgumentParser(description=__doc__).parse_args()
    characterise(run_folder())


if __name__ == "__main__":
    main_guard(main)
