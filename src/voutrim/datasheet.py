import argparse
import csv
import hashlib
import json
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

from voutrim import trim
from voutrim.search import F0_HIGH, F0_LOW, Q_HIGH, Q_LOW

ROOT = pathlib.Path(__file__).resolve().parents[2]
RUN = "build/signoff/bpf"
OUTPUT = ROOT / "doc"
CODES = trim.CODES
SHEET = "datasheet.rst"
PLOT = "datasheet_bode.png"

TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
BODE_COLUMNS = ["setting", "frequency_hz", "filter_db", "filter_deg", "model_db", "model_deg"]
REPORT_SECTIONS = ("name", "verdict", "not_run", "figures", "checks")
VERDICTS = ("PASS", "OPEN", "PARTIAL", "FAIL", "ERROR")

CELL = "bpf"
AREA = f"{CELL}.area_um2"
SUPPLY = "idd_2k"
TYPICAL = "tt"
BODE_BENCH = "bpf_va"
BODE_SETTINGS = ("1k", "8k")
# plotted corners and their colours
BODE_CORNERS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}

PINS = [
    ("VDD, VSS", "supply", "1.5 V nominal, 1.425 V to 1.575 V"),
    ("VIN", "input", "signal around VCM. THD at 15 mV holds with VIN's DC level at VCM, and each millivolt "
              "between them adds about 0.09 % of second harmonic at -40 °C"),
    ("VCM", "input", "common-mode reference, 0.70 V"),
    ("BP", "output", "band-pass output, load at most 0.2 pF to VSS and at least 10 GOhm"),
    ("LP", "output", "low-pass output, same load limit as BP"),
    ("IREF", "input", "reference current sunk by the block, drawn from VDD by its source"),
    ("F0 to F5", "input", "f0 code, 1.5 V logic, F5 is the MSB"),
    ("Q0 to Q3", "input", "Q code, 1.5 V logic, Q3 is the MSB"),
]
# the filter has no temperature or supply tracking, since its transconductance follows IREF / (n VT)
CODES_HOLD = ("A code sets f0 within ±3 % and Q within ±10 % only at the temperature and supply at which it was "
              "searched. With the codes held, f0 leaves ±3 % over -40 °C to 85 °C, and at 8 kHz a change of supply "
              "within 1.425 V to 1.575 V alone can move it out, so the codes must be searched again, or taken for "
              "the operating temperature and supply.")
PORTS = "VDD VSS VIN VCM BP LP IREF F0 F1 F2 F3 F4 F5 Q0 Q1 Q2 Q3"
F0_CODES = (16, 24, 32, 39, 40, 48, 63)
Q_CODES = (0, 2, 4, 8, 12, 15)
SHOWN_CHANGES = 5


class DatasheetError(Exception):
    pass


def number(text):
    try:
        value = float(text)
    except (TypeError, ValueError):
        return None
    return value if math.isfinite(value) else None


def shown(path, root=ROOT):
    path = pathlib.Path(path)
    try:
        return str(path.resolve().relative_to(pathlib.Path(root).resolve()))
    except ValueError:
        return str(path)


# spec table

def cells(line):
    """Cells of a Markdown table line, with signoff's escaped bars restored, or None."""
    line = line.strip()
    if not (line.startswith("|") and line.endswith("|") and len(line) > 1):
        return None
    parts = re.split(r"(?<!\\)\|", line[1:-1])
    return [part.strip().replace(r"\|", "|") for part in parts]


def read_table(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"no spec table {path}; run signoff first")
    numbered = [(index, line) for index, line in enumerate(path.read_text().splitlines(), start=1) if line.strip()]
    if not numbered:
        raise DatasheetError(f"{path} is empty")

    first, header = numbered[0][0], cells(numbered[0][1])
    missing = [column for column in TABLE_COLUMNS if column not in (header or [])]
    if missing == TABLE_COLUMNS:
        raise DatasheetError(f"{path}:{first}: the header of the spec table is missing")
    if missing:
        raise DatasheetError(f"{path}:{first}: the spec table has no column {', '.join(missing)}")
    if len(numbered) < 2 or not re.fullmatch(r"\|(\s*:?-+:?\s*\|)+", numbered[1][1].strip()):
        raise DatasheetError(f"{path}:{first + 1}: the line under the header is not a separator line")

    rows = []
    for line_number, line in numbered[2:]:
        parts = cells(line)
        if parts is None or len(parts) != len(header):
            raise DatasheetError(f"{path}:{line_number}: cannot read the row, which should have "
                                 f"{len(header)} cells: {line.strip()}")
        row = dict(zip(header, parts))
        if not row["Row"] or not row["Status"]:
            raise DatasheetError(f"{path}:{line_number}: a row has no name or no status")
        figures = [row[column] for column in ("Worst", "Least", "Greatest")]
        if any(figures):
            for column in ("Worst", "Least", "Greatest"):
                if number(row[column]) is None:
                    raise DatasheetError(f"{path}:{line_number}: {column.lower()} {row[column]!r} is not a number")
            if not number(row["Least"]) <= number(row["Worst"]) <= number(row["Greatest"]):
                raise DatasheetError(f"{path}:{line_number}: worst {row['Worst']} lies outside least "
                                     f"{row['Least']} and greatest {row['Greatest']}")
            if not row["Where"]:
                raise DatasheetError(f"{path}:{line_number}: the worst value has no corner")
        row["line"] = line_number
        rows.append(row)
    if not rows:
        raise DatasheetError(f"{path} holds no rows")
    return rows


def read_values(path):
    """Values of each row as {row: [(where, value)]}, in the order of the file, and each row's unit."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"no values {path}; run signoff first")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != VALUE_COLUMNS:
            raise DatasheetError(f"{path}: columns {reader.fieldnames} are not {VALUE_COLUMNS}")
        values, units, netlists = {}, {}, {}
        for line_number, row in enumerate(reader, start=2):
            if None in row or any(row[column] is None for column in VALUE_COLUMNS):
                raise DatasheetError(f"{path}:{line_number}: the line does not have {len(VALUE_COLUMNS)} fields")
            if not row["row"] or not row["where"]:
                raise DatasheetError(f"{path}:{line_number}: a value has no row or no corner")
            value = number(row["value"])
            if value is None:
                raise DatasheetError(f"{path}:{line_number}: value {row['value']!r} of {row['row']} is not a number")
            if units.setdefault(row["row"], row["unit"]) != row["unit"]:
                raise DatasheetError(f"{path}:{line_number}: {row['row']} is in {row['unit']!r} here and "
                                     f"{units[row['row']]!r} above")
            values.setdefault(row["row"], []).append((row["where"], value))
            netlists.setdefault(row["row"], set()).add(row["netlist"])
    if not values:
        raise DatasheetError(f"{path} holds no values")
    return values, units, netlists


def spread(values):
    """The least and the greatest of [(where, value)], each with its corner."""
    least = min(values, key=lambda pair: pair[1])
    greatest = max(values, key=lambda pair: pair[1])
    return least, greatest


def match(rows, values, units, table, listing):
    """Hold each measured row of the table to the values of its row, which signoff writes in the same order."""
    measured = [row for row in rows if row["Least"]]
    if len(measured) != len(values):
        raise DatasheetError(f"{table} has {len(measured)} measured rows and {listing} values of {len(values)} "
                             "rows, so they are not from the same run")
    for row, name in zip(measured, values):
        (_, least), (_, greatest) = spread(values[name])
        if (f"{least:.5g}", f"{greatest:.5g}") != (row["Least"], row["Greatest"]) or units[name] != row["Unit"]:
            raise DatasheetError(
                f"{table}:{row['line']}: least {row['Least']} and greatest {row['Greatest']} {row['Unit']} against "
                f"{least:.5g} and {greatest:.5g} {units[name]} of {name} in {listing}, so they are not from the same run")


# signoff report

def read_report(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"no report {path}; a whole signoff run writes it")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path} is not JSON: {error}")
    if not isinstance(report, dict):
        raise DatasheetError(f"{path} is not a signoff report")
    missing = [section for section in REPORT_SECTIONS if section not in report]
    if missing:
        raise DatasheetError(f"{path} has no section {', '.join(missing)}")
    if report["verdict"] not in VERDICTS:
        raise DatasheetError(f"{path}: verdict {report['verdict']!r} is none of {', '.join(VERDICTS)}")
    if not isinstance(report["figures"], dict) or not isinstance(report["checks"], dict):
        raise DatasheetError(f"{path}: figures and checks are not tables")
    if number(report["figures"].get(AREA)) is None:
        raise DatasheetError(f"{path} has no figure {AREA}, which the lvs check gives")
    for name, check in report["checks"].items():
        if not isinstance(check, dict) or "status" not in check or not isinstance(check.get("items"), list):
            raise DatasheetError(f"{path}: check {name} has no status or no items")
    return report


def changed_inputs(report, root=ROOT):
    """Inputs hashed by the run that are now missing or different in the tree."""
    changed = []
    for name, digest in sorted(report.get("inputs", {}).items()):
        path = pathlib.Path(root) / name
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changed.append(name)
    return changed


# stored codes and bode data

def read_codes(path):
    try:
        codes, _ = trim.read_codes(path)
    except trim.TrimError as error:
        raise DatasheetError(str(error))
    made = re.match(r"# generated by (.*), from the netlists", pathlib.Path(path).read_text().splitlines()[0])
    return codes, made.group(1)


def read_bode(path, corner):
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"no Bode data {path} for corner {corner}; run bench {BODE_BENCH} there")
    lines = [(index, line) for index, line in enumerate(path.read_text().splitlines(), start=1)
             if line.strip() and not line.startswith("#")]
    if not lines or lines[0][1].strip().split(",") != BODE_COLUMNS:
        raise DatasheetError(f"{path}: the header is not {','.join(BODE_COLUMNS)}")

    sweeps = {setting: {column: [] for column in BODE_COLUMNS[1:]} for setting in BODE_SETTINGS}
    for line_number, line in lines[1:]:
        fields = [field.strip() for field in line.split(",")]
        if len(fields) != len(BODE_COLUMNS):
            raise DatasheetError(f"{path}:{line_number}: {len(fields)} fields, not {len(BODE_COLUMNS)}")
        if fields[0] not in sweeps:
            raise DatasheetError(f"{path}:{line_number}: setting {fields[0]!r} is not one of "
                                 f"{', '.join(BODE_SETTINGS)}")
        numbers = [number(field) for field in fields[1:]]
        if None in numbers:
            raise DatasheetError(f"{path}:{line_number}: a field is not a number")
        sweep = sweeps[fields[0]]
        if numbers[0] <= 0 or (sweep["frequency_hz"] and numbers[0] <= sweep["frequency_hz"][-1]):
            raise DatasheetError(f"{path}:{line_number}: frequency {fields[1]} does not rise from the line before")
        for column, value in zip(BODE_COLUMNS[1:], numbers):
            sweep[column].append(value)
    for setting, sweep in sweeps.items():
        if len(sweep["frequency_hz"]) < 2:
            raise DatasheetError(f"{path} has no sweep of the {setting} setting")
    return sweeps


def unwrapped(degrees):
    return np.degrees(np.unwrap(np.radians(degrees)))


def plot(path, bode):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(7.0, 6.4), sharex=True)
    for corner, sweeps in bode.items():
        colour = BODE_CORNERS[corner]
        for index, sweep in enumerate(sweeps.values()):
            frequency = sweep["frequency_hz"]
            magnitude.semilogx(frequency, sweep["filter_db"], color=colour, label=corner if index == 0 else None)
            magnitude.semilogx(frequency, sweep["model_db"], color=colour, linestyle="--", linewidth=0.9)
            # the bench's phase is wrapped to +-180 degrees, and the excess phase above f0 may cross it
            phase.semilogx(frequency, unwrapped(sweep["filter_deg"]), color=colour)
            phase.semilogx(frequency, unwrapped(sweep["model_deg"]), color=colour, linestyle="--", linewidth=0.9)
    magnitude.plot([], [], color="0.3", label="transistor filter")
    magnitude.plot([], [], color="0.3", linestyle="--", linewidth=0.9, label="Verilog-A model")

    magnitude.set_ylabel("BP magnitude (dB)")
    magnitude.set_title("BP at the 1 kHz and 8 kHz settings with the stored codes, 0.2 pF and 10 GOhm load",
                        fontsize="medium")
    # below both panels, as every corner of a panel is crossed by one sweep or the other
    figure.legend(*magnitude.get_legend_handles_labels(), fontsize="small", ncol=5, loc="lower center")
    phase.set_ylabel("BP phase (°)")
    phase.set_xlabel("frequency (Hz)")
    for axes in (magnitude, phase):
        axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(path, dpi=110, format="png")
    plt.close(figure)


# git revision

def revision(root=ROOT, outputs=()):
    """HEAD and the paths with uncommitted changes, leaving out the datasheet's own outputs."""
    try:
        head = subprocess.run(["git", "-C", str(root), "rev-parse", "HEAD"], capture_output=True, text=True,
                              check=True).stdout.strip()
        status = subprocess.run(["git", "-C", str(root), "status", "--porcelain", "--untracked-files=all"],
                                capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"cannot read the git revision of {root}: {error}")
    ours = {shown(path, root) for path in outputs}
    changed = [line[3:] for line in status.splitlines() if line[3:] and line[3:] not in ours]
    return head, changed


# reStructuredText

def escape(text):
    text = re.sub(r"([\\*`|])", r"\\\1", text)
    return re.sub(r"_(?=\W|$)", r"\\_", text)


def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: " + " ".join(str(width) for width in widths), ""]
    for row in [header, *rows]:
        for index, cell in enumerate(row):
            lines.append(("   * - " if index == 0 else "     - ") + cell)
    return [line.rstrip() for line in lines] + [""]


def section(title):
    return [title, "-" * len(title), ""]


def amps(text):
    value = text.rstrip("n")
    return f"{value} nA" if value != text else text


def joined(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def frequency(target):
    return f"{target:g} Hz" if target < 1000 else f"{target / 1000:g} kHz"


def bits(code, width):
    return f"{code:0{width}b}"


def description():
    return [
        f"``{CELL}`` is a second-order OTA-C band-pass filter on SKY130 for a 1.5 V supply. It is a two-integrator "
        "loop of subthreshold OTA units with grounded MIM capacitors of 20 pF on BP and 40 pF on LP, and it gives "
        "a band-pass output BP and a low-pass output LP. The reference current IREF sets the band, a 6-bit code "
        "trims f0 and a 4-bit code trims Q to 2. The design is described in Band-pass filter.",
        "",
    ]


def pins():
    lines = section("Pins")
    lines += [f"The ports of ``{CELL}`` in order are {PORTS}.", ""]
    lines += list_table(["pin", "direction", "meaning"], PINS, (14, 12, 60))
    lines += ["BP and LP are the integrator nodes themselves. The stated load adds 1 % to each capacitor, so a "
              "heavier load needs a buffer outside the block.", ""]
    return lines


def code_tables():
    lines = section("Codes")
    lines += [f"``dac6`` sinks IDAC = IREF x code / 32 for the f0 codes {F0_LOW} to {F0_HIGH} that the code search "
              "uses, with F5 the MSB. Every unit tail mirrors IDAC, so f0 is close to proportional to the code. "
              "``dacq4`` sets the tail of the damping OTA to IDAC x (16 + q) / 16 for the Q codes q from "
              f"{Q_LOW} to {Q_HIGH}, with Q3 the MSB. Q is Gm / GmD, so a higher Q code lowers Q.", ""]
    lines += [CODES_HOLD, ""]
    lines += ["Each f0 setting has its own IREF, and the other two tables give IDAC and the damping tail at some of "
              "the codes.", ""]
    lines += list_table(["f0 setting", "IREF"], [[frequency(target), amps(iref)] for _, iref, target, _ in trim.SETTINGS],
                        (14, 14))
    lines += list_table(["f0 code", "F5 to F0", "IDAC / IREF"],
                        [[str(code), bits(code, 6), f"{code / 32:.4g}"] for code in F0_CODES], (14, 14, 14))
    lines += list_table(["Q code", "Q3 to Q0", "damping tail / IDAC"],
                        [[str(code), bits(code, 4), f"{(16 + code) / 16:.4g}"] for code in Q_CODES], (14, 14, 20))
    return lines


def stored_codes(codes, made):
    lines = section("Stored codes")
    corners = list(dict.fromkeys(corner for corner, _ in codes))
    settings = [(tag, target) for tag, _, target, _ in trim.SETTINGS if any(setting == tag for _, setting in codes)]
    flagged = False
    rows = []
    for corner in corners:
        row = [corner]
        for setting, _ in settings:
            entry = codes.get((corner, setting))
            if entry is None:
                row.append("")
                continue
            mark = " *" if entry["no_f0_code"] or entry["no_q_code"] else ""
            flagged = flagged or bool(mark)
            row.append(f"{entry['f0_code']}, {entry['q_code']}{mark}")
        rows.append(row)
    lines += [f"``{made}`` searched these codes at every corner of the specification, and the trim rows set the "
              "1 kHz and 8 kHz codes of each corner on the filter there. Each entry is the f0 code and the Q code.", ""]
    if flagged:
        lines += ["An entry marked * is the nearest code where none met its target.", ""]
    lines += [CODES_HOLD, ""]
    lines += list_table(["corner", *[frequency(target) for _, target in settings]], rows, (24, *[10] * len(settings)))
    return lines


def specification(rows, netlists):
    lines = section("Specification")
    binding = [row for row in rows if not row["Status"].endswith("(stretch)")]
    stretch = [row for row in rows if row["Status"].endswith("(stretch)")]
    met = [row for row in binding if row["Status"].startswith("met")]
    if len(met) == len(binding):
        text = f"All {len(binding)} binding rows are met."
    else:
        text = f"Of the {len(binding)} binding rows, {len(met)} are met."
    text += (" Worst is the value with the least margin to the limit, at the corner given, and least and greatest "
             "span every value of the row.")
    if stretch:
        text += (" The stretch row is printed and gates nothing." if len(stretch) == 1 else
                 f" The {len(stretch)} stretch rows are printed and gate nothing.")
    schematic = [name for name, kinds in netlists.items() if "schematic" in kinds]
    if schematic:
        text += f" The rows {joined(schematic)} were measured on the schematic, and the others on the layout."
    lines += [text, ""]
    table = [[escape(row["Row"]), escape(row["Limit"]), row["Worst"], escape(row["Where"]), row["Least"],
              row["Greatest"], escape(row["Unit"]), escape(row["Status"])] for row in rows]
    lines += list_table(["row", "limit", "worst", "where", "least", "greatest", "unit", "status"], table,
                        (40, 20, 9, 14, 9, 9, 7, 12))
    return lines


def supply_and_area(values, units, report):
    lines = section("Supply current and area")
    if SUPPLY not in values:
        raise DatasheetError(f"the values hold no row {SUPPLY}, the supply current")
    unit, measured = units[SUPPLY], values[SUPPLY]
    (low_where, low), (high_where, high) = spread(measured)
    typical = [value for where, value in measured if where == TYPICAL]
    text = "The supply current at the trimmed 2 kHz setting, IREF included,"
    if len(measured) == 1:
        text += f" is {low:.3g} {unit} at {low_where}, the only corner of the run."
    else:
        if len(typical) == 1:
            text += f" is {typical[0]:.3g} {unit} at {TYPICAL} and"
        text += f" runs from {low:.3g} {unit} at {low_where} to {high:.3g} {unit} at {high_where} over the run."
    lines += [text, ""]

    if report is None:
        lines += ["A signoff sim writes no report, so this run gives no area.", ""]
        return lines
    figures = report["figures"]
    lines += [f"The layout of ``{CELL}`` covers {figures[AREA]:,.0f} um², as the lvs check measured it.", ""]
    areas = [(name[:-len(".area_um2")], value) for name, value in figures.items()
             if name.endswith(".area_um2") and name != AREA and number(value) is not None]
    if areas:
        lines += list_table(["cell", "area (um²)"], [[f"``{cell}``", f"{value:,.0f}"] for cell, value in areas], (20, 14))
    return lines


def response():
    lines = section("Frequency response")
    lines += [f"``{BODE_BENCH}`` sweeps the extracted filter with the stored codes of its corner and the stated load "
              "of 0.2 pF and 10 GOhm, at the 1 kHz and 8 kHz settings. The solid lines are the transistor filter and "
              f"the dashed lines the Verilog-A model, at {TYPICAL} and the extreme corners "
              f"{' and '.join(corner for corner in BODE_CORNERS if corner != TYPICAL)}.", ""]
    lines += [f".. image:: {PLOT}", "   :width: 100%", ""]
    return lines


def coverage(values):
    """Corners of the values and the number of mismatch samples, from signoff's 'tt sample 3' and so on."""
    points = {where for measured in values.values() for where, _ in measured}

    # a layout row's place is a phrase such as 'the bounding box of bpf', not a corner
    corners = list(dict.fromkeys(re.split(r"[\s,]", where)[0] for measured in values.values() for where, _ in measured
                                 if re.fullmatch(r"\w+( sample \d+)?", where)))
    return corners, len({point for point in points if re.search(r"\bsample \d+$", point)})


def run_section(run, report, values, head, changed, root):
    lines = section("Run")
    folder = shown(run, root)
    if report is not None:
        command = f"signoff run signoff/{report['name']}.toml"
        text = f"The figures are from ``{command}`` in {folder}, and signoff's verdict was {report['verdict']}."
        if report["not_run"]:
            text += f" The run left out the checks {joined(report['not_run'])}."
    else:
        name, _, benches = pathlib.Path(run).name.partition(".sim.")
        command = f"signoff sim signoff/{name}.toml {' '.join(benches.split('+'))}".rstrip()
        text = (f"The figures are from ``{command}`` in {folder}. A signoff sim judges the rows it runs and gives "
                "no verdict.")
    corners, samples = coverage(values)
    text += f" The values cover the corners {joined(corners)}"
    lines += [text + (f", and {samples} mismatch samples." if samples else "."), ""]

    if report is not None:
        rows = [[name, check["status"], f"{sum(item.get('status') == 'pass' for item in check['items'])} of "
                 f"{len(check['items'])}"] for name, check in report["checks"].items()]
        lines += list_table(["check", "status", "items passed"], rows, (16, 10, 14))
        open_items = [[f"{name}: {escape(item.get('name', ''))}", escape(str(item.get("text", ""))),
                       escape(str(item["pending"]))]
                      for name, check in report["checks"].items() for item in check["items"] if "pending" in item]
        if open_items:
            lines += ["These items failed and stand open under the pending list.", ""]
            lines += list_table(["item", "found", "reason"], open_items, (20, 30, 40))
        stale = changed_inputs(report, root)
        if stale:
            listed = ", ".join(stale[:SHOWN_CHANGES]) + (f" and {len(stale) - SHOWN_CHANGES} more"
                                                         if len(stale) > SHOWN_CHANGES else "")
            lines += [f"{len(stale)} of the {len(report['inputs'])} files that the run read have changed since "
                      f"it ended: {listed}.", ""]
        elif report.get("inputs"):
            lines += [f"The {len(report['inputs'])} files that the run read are unchanged in the tree.", ""]

    text = f"The datasheet was written at commit {head}"
    if changed:
        listed = ", ".join(changed[:SHOWN_CHANGES]) + (f" and {len(changed) - SHOWN_CHANGES} more"
                                                      if len(changed) > SHOWN_CHANGES else "")
        text += (f". The work tree had uncommitted changes in {len(changed)} files ({listed}), so that commit "
                 "alone does not describe what was run.")
    else:
        text += ", with no uncommitted changes in the work tree."
    lines += [text, ""]
    return lines


# whole sheet

def sheet(run, invocation, rows, values, units, netlists, report, codes, made, head, changed, root=ROOT):
    title = "Band-pass filter datasheet"
    lines = [f".. generated by {invocation}; edit the generator, not this file", "", title, "=" * len(title), ""]
    lines += description()
    lines += pins()
    lines += code_tables()
    lines += stored_codes(codes, made)
    lines += specification(rows, netlists)
    lines += supply_and_area(values, units, report)
    lines += response()
    lines += run_section(run, report, values, head, changed, root)
    return "\n".join(lines).rstrip() + "\n"


def generate(run=RUN, output=OUTPUT, codes=CODES, root=ROOT, tree=None, invocation=None):
    run, output = pathlib.Path(run), pathlib.Path(output)
    if not run.is_dir():
        raise DatasheetError(f"no run folder {run}; run signoff first")
    whole = ".sim." not in run.name

    rows = read_table(run / "spec" / "table.md")
    values, units, netlists = read_values(run / "spec" / "values.csv")
    match(rows, values, units, run / "spec" / "table.md", run / "spec" / "values.csv")
    report = read_report(run / "report.json") if whole else None
    stored, made = read_codes(codes)
    bode = {corner: read_bode(run / "spec" / BODE_BENCH / corner / "bode.csv", corner) for corner in BODE_CORNERS}
    sheet_path, plot_path = output / SHEET, output / PLOT
    head, changed = tree or revision(root, (sheet_path, plot_path))
    invocation = invocation or f"voutrim datasheet {shown(run, root)}"
    text = sheet(run, invocation, rows, values, units, netlists, report, stored, made, head, changed, root)

    # both land under temporary names first, so a failed plot leaves the old pair in place
    output.mkdir(parents=True, exist_ok=True)
    temporary_plot, temporary_sheet = plot_path.with_name(PLOT + ".tmp"), sheet_path.with_name(SHEET + ".tmp")
    try:
        plot(temporary_plot, bode)
        temporary_sheet.write_text(text)
    except BaseException:
        temporary_plot.unlink(missing_ok=True)
        temporary_sheet.unlink(missing_ok=True)
        raise
    os.replace(temporary_plot, plot_path)
    os.replace(temporary_sheet, sheet_path)
    return sheet_path, plot_path


def add_arguments(parser):
    parser.add_argument("run", nargs="?", default=RUN, help=f"a signoff run folder (default {RUN})")
    parser.add_argument("--output", default=str(OUTPUT), help="folder for datasheet.rst and its plot")
    parser.add_argument("--codes", default=str(CODES))


def command(args):
    try:
        sheet_path, plot_path = generate(args.run, args.output, args.codes)
    except DatasheetError as error:
        print(f"voutrim datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: {sheet_path} and {plot_path} written from {args.run}")
    return 0


if __name__ == "__main__":
    parser = argparse.ArgumentParser(prog="voutrim datasheet")
    add_arguments(parser)
    sys.exit(command(parser.parse_args()))
