# The datasheet's tables of each range, from one run of signoff run signoff/humtia.toml:
# python3 doc/range_tables.py RUN
#
# report.json gives the verdict and each row's status and worst figure only,
# so every corner's figure comes from spec/values.csv beside it, and the
# limits from the configuration. The active current outside range 0 at tt and range 2 at tt has
# no row, and is read from the supply bench's printout in the same run.

import csv
import json
import math
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
FULL_SCALE_UA = {0: 1.0, 1: 5.0, 2: 25.0}
RF_KOHM = {0: 250, 1: 50, 2: 10}
CODES = {0: "00", 1: "01", 2: "11"}


class RunError(Exception):
    pass


def nominal_dbohm(setting):
    return 20 * math.log10(1e6 / 5**setting)


def place(where):
    """Corner, range and sample of a values.csv place such as 'ss_cold range=1 vdd=1.62'."""
    words = where.split()
    setting, sample = 0, None
    for index, word in enumerate(words[1:], 1):
        if word.startswith("range="):
            setting = int(float(word.split("=")[1]))
        elif word == "sample":
            sample = int(words[index + 1])
    return words[0], setting, sample


def read_run(folder):
    try:
        with open(os.path.join(folder, "report.json")) as handle:
            report = json.load(handle)
        with open(os.path.join(folder, "spec", "values.csv"), newline="") as handle:
            values = list(csv.DictReader(handle))
    except (OSError, ValueError) as error:
        raise RunError(f"{folder} holds no readable report.json and spec/values.csv: {error}") from None
    items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    figures = {}
    for line in values:
        corner, setting, sample = place(line["where"])
        figures.setdefault(line["row"], []).append((corner, setting, sample, float(line["value"])))
    return report, items, figures


def read_limits():
    """(min, max) of every row of the channel's configuration and its locked limits."""
    found = {}
    for name in ("humtia.limits.toml", "humtia.toml"):
        with open(os.path.join(ROOT, "signoff", name), "rb") as handle:
            for row in tomllib.load(handle).get("spec", []):
                found[row["name"]] = (row.get("min"), row.get("max"))
    return found


LIMITS = read_limits()


def limits(row):
    if row not in LIMITS:
        raise RunError(f"signoff/humtia.toml has no row {row}")
    return LIMITS[row]


def limit_text(low, high, unit):
    if low is not None and high is not None:
        return f"{low:.6g} to {high:.6g} {unit}"
    if low is not None:
        return f"at least {low:.6g} {unit}"
    return f"at most {high:.6g} {unit}"


def printed(folder, bench, corner, setting, name):
    where = corner if setting == 0 else f"{corner}_range_{setting}"
    path = os.path.join(folder, "spec", bench, where, "run.log")
    try:
        with open(path) as handle:
            found = re.findall(rf"^{name} = (\S+)$", handle.read(), re.MULTILINE)
    except OSError:
        raise RunError(f"{path} is missing") from None
    if len(found) != 1:
        raise RunError(f"{path} prints {name} {len(found)} times")
    return float(found[0])


class Table:
    def __init__(self, folder, setting):
        self.folder, self.setting = folder, setting
        self.report, self.items, self.figures = read_run(folder)
        self.lines = ["| Figure | Condition | tt | Worst | Limit |", "|---|---|---|---|---|"]

    def corners(self, row, shift=0.0):
        if row not in self.items:
            raise RunError(f"report.json has no row {row}")
        found = {corner: value + shift for corner, setting, sample, value in self.figures.get(row, [])
                 if setting == self.setting and sample is None}
        if not found:
            raise RunError(f"row {row} has no figure in range {self.setting}: {self.items[row]['text']}")
        return found

    def add(self, label, condition, row, unit, digits, side, shift=0.0, limit=None):
        found = self.corners(row, shift)
        if limit is None:
            low, high = limits(row)
            if shift:
                low, high = (None if end is None else round(end + shift, 2) for end in (low, high))
            limit = limit_text(low, high, unit)
        self.put(label, condition, found, unit, digits, side, limit)

    def put(self, label, condition, found, unit, digits, side, limit):
        typical = f"{found['tt']:.{digits}f} {unit}" if "tt" in found else ""
        low, high = min(found, key=found.get), max(found, key=found.get)
        show = {"low": [low], "high": [high], "both": [low, high]}[side]
        if len(found) == 1:
            worst = "(tt only)"
        else:
            worst = ", ".join(f"{found[corner]:.{digits}f} {unit} ({corner})" for corner in show)
        self.lines.append(f"| {label} | {condition} | {typical} | {worst} | {limit} |")

    def dynamic_range(self, row):
        scale = FULL_SCALE_UA[self.setting]
        found = {corner: 20 * math.log10(scale * 1e6 / noise) for corner, noise in self.corners(row).items()}
        least = 20 * math.log10(scale * 1e6 / limits(row)[1])
        self.put("Dynamic range", f"{scale:g} uA full scale over the rms noise", found, "dB", 1, "low",
                 f"at least {least:.1f} dB, from the noise limit")

    def active_current(self, row):
        found = {corner: printed(self.folder, "supply", corner, self.setting, "active_ua") for corner in CORNERS}
        if row:
            judged = self.corners(row)
            if abs(judged["tt"] - found["tt"]) > 1e-3 * found["tt"]:
                raise RunError(f"row {row} gives {judged['tt']} uA at tt, the supply printout {found['tt']}")
        self.put("Supply current, active", "dark", found, "uA", 1, "high", "at most 450 uA at tt")


def range_table(folder, setting):
    table = Table(folder, setting)
    scale = FULL_SCALE_UA[setting]
    if setting == 0:
        table.add("Output above vref at full scale", "1 uA", "function", "V", 4, "both")
        table.add("Transimpedance", "1 kHz", "transimpedance", "dBOhm", 2, "both")
        table.add("-3 dB bandwidth", "0.5 uA", "bandwidth", "kHz", 1, "low")
        table.add("Input noise", "10 Hz to 40 kHz, dark", "noise", "pA", 1, "high")
        table.dynamic_range("noise")
        table.add("Phase margin, TIA loop", "0 and 1 uA", "tia_phase_margin", "deg", 1, "low")
        table.add("Phase margin, output loop", "0 and 1 uA", "output_phase_margin", "deg", 1, "low")
        table.add("Wake-up", "en to 3 mV of final, 0.3 uA", "wakeup", "us", 2, "high")
        table.add("Settling after a step", "1 uA and 2 uA overload, both ways, to 3 mV", "step", "us", 2, "high")
        table.add("THD", "0.5 uA DC and 0.5 uA at 1 kHz, 1.62 V", "thd", "dBc", 2, "high")
        table.add("Hold in power-down", "pd and out from vref, 1 uA", "hold", "mV", 3, "high")
        table.add("vref peak current", "at a mode change, 1 uA", "vref_peak", "uA", 1, "high")
        table.active_current("supply_active")
        table.add("Supply current, power-down", "", "supply_powerdown", "nA", 3, "high")
        return table.lines
    noise = f"range{setting}_noise"
    half = f"{scale / 2:g} uA"
    table.add("Transimpedance", "1 kHz", "range_transimpedance", "dBOhm", 2, "both", shift=nominal_dbohm(setting))
    table.add("-3 dB bandwidth", half, "range_bandwidth", "kHz", 1, "low")
    table.add("Input noise", "10 Hz to 40 kHz, dark", noise, "pA", 1, "high")
    table.dynamic_range(noise)
    table.add("Phase margin, TIA loop", f"0 and {scale:g} uA", "range_tia_phase_margin", "deg", 1, "low")
    table.add("THD", f"{half} DC and {half} at 1 kHz, 1.62 V", "range_thd", "dBc", 2, "high")
    table.add("Hold in power-down", f"pd and out from vref, {scale:g} uA", "range_hold", "mV", 3, "high")
    table.add("vref peak current", f"at a mode change, {scale:g} uA", "range_vref_peak", "uA", 1, "high")
    table.active_current("range_supply_active" if setting == 2 else None)
    table.add("Supply current, power-down", "", "range_supply_powerdown", "nA", 3, "high")
    return table.lines


def change_table(folder):
    table = Table(folder, 0)
    table.add("Range change settling", "00 to 01 and back at 0.8 uA, 01 to 11 and back at 4 uA, to 3 mV",
              "range_change_settling", "us", 2, "high")
    table.add("vref peak current", "at a range change", "range_change_vref_peak", "uA", 1, "high")
    return table.lines


MISMATCH = [("Supply current, active", "supply_active_mismatch", "uA", 1),
            ("Wake-up", "wakeup_mismatch", "us", 2),
            ("THD at 1.62 V", "thd_mismatch", "dBc", 2),
            ("Hold in power-down", "hold_mismatch", "mV", 3),
            ("vref peak current", "vref_peak_mismatch", "uA", 1)]


def mismatch_table(folder):
    report, items, figures = read_run(folder)
    lines = ["| Figure | Least | Greatest | Limit |", "|---|---|---|---|"]
    for label, row, unit, digits in MISMATCH:
        found = {sample: value for corner, setting, sample, value in figures.get(row, []) if sample is not None}
        low, high = limits(row)
        limit = limit_text(low, high, unit)
        if len(found) != 8:
            reason = items[row]["text"].split(":")[0]
            lines.append(f"| {label} | no figure ({reason}) | | {limit} |")
            continue
        least, greatest = min(found, key=found.get), max(found, key=found.get)
        lines.append(f"| {label} | {found[least]:.{digits}f} {unit} (sample {least}) | "
                     f"{found[greatest]:.{digits}f} {unit} (sample {greatest}) | {limit} |")
    return lines


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: range_tables.py RUN")
    folder = sys.argv[1]
    try:
        report = read_run(folder)[0]
        parts = [f"Verdict of the run: SIGNOFF {report['verdict']}"]
        parts += [f"{name}: {check['status']}, {item['name']}: {item['text']}"
                  for name, check in report["checks"].items() for item in check.get("items", [])
                  if item["status"] not in ("pass", "n/a")]
        for setting in (0, 1, 2):
            parts += ["", f"Range {setting}, code {CODES[setting]}, Rf {RF_KOHM[setting]} kOhm, "
                      f"full scale {FULL_SCALE_UA[setting]:g} uA", ""] + range_table(folder, setting)
        parts += ["", "Range change", ""] + change_table(folder)
        parts += ["", "Range 0 over 8 mismatch samples at tt", ""] + mismatch_table(folder)
    except RunError as error:
        sys.exit(f"error: {error}")
    print("\n".join(parts))


if __name__ == "__main__":
    main()
