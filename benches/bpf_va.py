#!/usr/bin/env python3
import math
import pathlib
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
# the tree's own package and benches first, so that a patched copy runs its own code
sys.path[:0] = [str(ROOT / "src"), str(ROOT / "benches")]

import numpy as np  # noqa: E402

from voutrim import bandpass, filterbench, search, spice, thd, trim, vamodel  # noqa: E402
from bpf_trim import readings  # noqa: E402
from wi_model import BenchError, environment  # noqa: E402

# the model's HD3 is compared on a longer, finer record than bpf_thd's, because its error of a few
# hundredths of a percent moves with the record at 8 kHz
SETTLE_PERIODS = 7
RECORD_PERIODS = 8
POINTS_PER_PERIOD = 128

AMPLITUDE = 0.015
KINDS = (("filter", ""), ("model", "va_"))
BODE = "bode.csv"
BODE_HEADER = "setting,frequency_hz,filter_db,filter_deg,model_db,model_deg"


def paths(arguments):
    # signoff passes no argument, and only the tests name stand-in codes and fitted parameters
    if len(arguments) not in (0, 2):
        raise BenchError(f"no argument, or a codes file and a fitted-parameter file, not {' '.join(arguments)}")
    if arguments:
        return pathlib.Path(arguments[0]), pathlib.Path(arguments[1])
    return trim.CODES, vamodel.FIT


def models(corner, kind):
    """Model lines of one kind of deck: the kit at the corner, or the corner's temperature alone."""
    if kind == "filter":
        return [f'.include "{corner["SIGNOFF_HEADER"]}"']
    return [f".temp {corner['SIGNOFF_TEMP']:g}", f".param vdd={corner['SIGNOFF_VDD']:g}"]


def head(title, corner, kind, netlist):
    lines = filterbench.header(title, f'"{netlist}"')
    if lines.count(filterbench.MODELS) != 1:
        raise BenchError("the filter header no longer has one model line")

    # the corner's lines come after the header's default .param vdd, so its supply wins
    place = lines.index(filterbench.MODELS)
    lines[place:place + 1] = models(corner, kind)
    return lines


def ac_deck(title, corner, kind, netlist, setting):
    tag, iref, f0, f0_code, q_code = setting
    lines = head(title, corner, kind, netlist) + ["vin VIN VCM dc 0 ac 1", ""]
    lines += filterbench.filter_lines(tag, f"{iref:g}", "VIN", f0_code, q_code) + ["", ".control"]
    lines += ["set wr_singlescale", "set wr_vecnames", "set numdgt=12"]
    for state in ("loaded", "unloaded"):
        lines += filterbench.load_lines(tag, state == "loaded")
        lines += [search.sweep([f0]), f"echo {tag} setting {state}"]
        lines += bandpass.reading(f"v(bp_{tag})", "v(vin)", tag) + bandpass.report(tag)
        if state == "loaded":
            lines += [f"let re_{tag} = real(v(bp_{tag})/v(vin))", f"let im_{tag} = imag(v(bp_{tag})/v(vin))",
                      f"wrdata response_{tag}.dat re_{tag} im_{tag}", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def tran_deck(title, corner, kind, netlist, setting, frequency):
    tag, iref, _, f0_code, q_code = setting
    step = 1 / (frequency * POINTS_PER_PERIOD)
    start, stop = SETTLE_PERIODS / frequency, (SETTLE_PERIODS + RECORD_PERIODS) / frequency
    lines = head(title, corner, kind, netlist)
    lines += [f"vin VIN VCM dc 0 sin(0 {AMPLITUDE:g} {frequency:g})", ""]
    lines += filterbench.filter_lines(tag, f"{iref:g}", "VIN", f0_code, q_code) + ["", ".control"]
    lines += ["set wr_singlescale", "set wr_vecnames", "set numdgt=12"]
    lines += [f"tran {step:.9g} {stop:.9g} {start:.9g} {step:.9g}",
              f"linearize v(bp_{tag}) v(vcm)", f"let record_{tag} = v(bp_{tag}) - v(vcm)",
              f"wrdata record_{tag}.dat record_{tag}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def timed(deck, folder, name):
    begin = time.monotonic()
    output = spice.run(deck, folder, name)
    return output, time.monotonic() - begin


def response(folder, tag):
    table = spice.read_wrdata(folder / f"response_{tag}.dat", ("frequency", f"re_{tag}", f"im_{tag}"))
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def distortion(folder, tag, frequency):
    record_time, record = thd.read_record(folder / f"record_{tag}.dat", f"record_{tag}")
    amplitudes, _ = thd.harmonics(record_time, record, frequency)
    if amplitudes[0] <= 0:
        raise BenchError(f"{folder}: the record holds no fundamental")
    return 100 * amplitudes[1] / amplitudes[0], 100 * amplitudes[2] / amplitudes[0]


def run_kind(corner, kind, netlist, setting):
    """AC readings, the loaded response and the distortion at the loaded f0 of one kind of filter."""
    tag = setting[0]
    folder = pathlib.Path(corner["SIGNOFF_DIR"]) / f"{kind}_{tag}"
    title = f"bpf_va {kind} at {corner['SIGNOFF_CORNER']}, {tag} setting, stored codes"
    ready = vamodel.loaded if kind == "model" else str
    output, ac_time = timed(ready(ac_deck(title, corner, kind, netlist, setting)), folder, "ac")
    found = {name: readings(output, f"{name}_{tag}{unit}")
             for name, unit in (("f0", "_hz"), ("q", ""), ("gain", "_db"), ("no_code", ""))}

    # $& would round the sine to six digits, so it is rounded to 1 Hz here and the record stays whole
    frequency = math.floor(found["f0"][0] + 0.5)
    _, tran_time = timed(ready(tran_deck(title, corner, kind, netlist, setting, frequency)), folder, "tran")
    found["hd2"], found["hd3"] = distortion(folder, tag, frequency)
    found.update(sine=frequency, ac_s=ac_time, tran_s=tran_time, response=response(folder, tag))
    return found


def bode_rows(tag, filter_response, model_response):
    frequency, filter_h = filter_response
    model_frequency, model_h = model_response
    if len(frequency) != len(model_frequency) or np.max(np.abs(model_frequency / frequency - 1)) > 1e-9:
        raise BenchError(f"the {tag} sweeps of the filter and the model are not on one grid")
    rows = []
    for f, a, b in zip(frequency, filter_h, model_h):
        rows.append(f"{tag},{f:.9g},{20 * math.log10(abs(a)):.6g},{math.degrees(np.angle(a)):.6g},"
                    f"{20 * math.log10(abs(b)):.6g},{math.degrees(np.angle(b)):.6g}")
    return rows


def measure(corner, codes_path, fit_path):
    codes, _ = trim.read_codes(codes_path)
    parameters = vamodel.read_fit(fit_path)
    folder = pathlib.Path(corner["SIGNOFF_DIR"])
    name = corner["SIGNOFF_CORNER"]

    lines, bode = [], [BODE_HEADER]
    for tag, iref, f0 in vamodel.SETTINGS:
        row = trim.stored(codes, name, tag)
        setting = (tag, iref, f0, row["f0_code"], row["q_code"])
        model_netlist = folder / f"model_{tag}.spice"
        model_netlist.write_text(vamodel.netlist(vamodel.model_parameters(vamodel.fitted(parameters, name, tag))))
        runs = {"filter": run_kind(corner, "filter", corner["SIGNOFF_NETLIST"], setting),
                "model": run_kind(corner, "model", model_netlist, setting)}

        lines += [f"stored_f0_code_{tag} = {row['f0_code']}", f"stored_q_code_{tag} = {row['q_code']}"]
        for kind, prefix in KINDS:
            run = runs[kind]
            lines += [f"{prefix}f0_{tag}_hz = {value:.6g}" for value in run["f0"]]
            lines += [f"{prefix}q_{tag} = {value:.6g}" for value in run["q"]]
            lines += [f"{prefix}gain_{tag}_db = {value:.6g}" for value in run["gain"]]
            lines += [f"{prefix}no_code_{tag} = {value:g}" for value in run["no_code"]]
            lines += [f"{prefix}hd2_{tag}_pct = {run['hd2']:.6g}", f"{prefix}hd3_{tag}_pct = {run['hd3']:.6g}",
                      f"{prefix}sine_{tag}_hz = {run['sine']:g}",
                      f"{prefix}ac_time_{tag}_s = {run['ac_s']:.3g}",
                      f"{prefix}tran_time_{tag}_s = {run['tran_s']:.3g}"]

        # model against filter, loaded and then unloaded
        model, transistor = runs["model"], runs["filter"]
        for index in range(2):
            lines += [f"va_f0_error_{tag}_pct = {100 * (model['f0'][index] / transistor['f0'][index] - 1):.6g}",
                      f"va_q_error_{tag}_pct = {100 * (model['q'][index] / transistor['q'][index] - 1):.6g}",
                      f"va_gain_error_{tag}_db = {model['gain'][index] - transistor['gain'][index]:.6g}"]
        lines.append(f"va_hd3_error_{tag}_pct = {100 * (model['hd3'] / transistor['hd3'] - 1):.6g}")
        bode += bode_rows(tag, transistor["response"], model["response"])

    (folder / BODE).write_text("\n".join(bode) + "\n")
    return lines


def main(arguments):
    try:
        corner = environment()
        lines = measure(corner, *paths(arguments))
    except (BenchError, trim.TrimError, vamodel.ModelError, thd.ThdError, spice.SpiceError, OSError,
            UnicodeDecodeError) as error:
        print(f"bpf_va: {error}", file=sys.stderr)
        return 1
    for line in lines:
        if not math.isfinite(float(line.split("=")[1])):
            print(f"bpf_va: {line}", file=sys.stderr)
            return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
