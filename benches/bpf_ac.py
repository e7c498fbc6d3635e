#!/usr/bin/env python3
import pathlib
import sys

from voutrim.bandpass import reading, report

HERE = pathlib.Path(__file__).resolve().parent

# tag, IREF, f0 code, Q code
SETTINGS = [("1k", "3.61n", 41, 6), ("8k", "28.9n", 41, 8)]
LOAD_C = "0.2p"
LOAD_R = "10G"


def bits(prefix, code, count):
    return [(f"{prefix}{bit}", (code >> bit) & 1) for bit in range(count)]


def setting(tag, iref, f0_code, q_code):
    f0_bits = bits("F", f0_code, 6)
    q_bits = bits("Q", q_code, 4)
    lines = [f"* {tag} setting, f0 code {f0_code}, Q code {q_code}"]
    for name, value in f0_bits + q_bits:
        lines.append(f"v{name.lower()}_{tag} {name}_{tag.upper()} VSS {{{'vdd' if value else 0}}}")
    pins = " ".join(f"{name}_{tag.upper()}" for name, _ in f0_bits + q_bits)

    # loaded copy first, then the same filter with nothing on BP and LP
    for copy in ("", "_open"):
        node = f"{tag.upper()}{copy.upper()}"
        lines.append(f"iref_{tag}{copy} VDD IREF_{node} {iref}")
        lines.append(f"x{tag}{copy} VDD VSS VIN VCM BP_{node} LP_{node} IREF_{node} {pins} bpf")
        if not copy:
            for out in ("BP", "LP"):
                lines.append(f"c{out.lower()}_{tag} {out}_{node} VSS {LOAD_C}")
                lines.append(f"r{out.lower()}_{tag} {out}_{node} VSS {LOAD_R}")
    return lines


def headroom(tag):
    lines = []
    for label, instance in (("d", "xd"), ("unit", "xb1")):
        path = f"x{tag}.{instance}"
        lines += [
            f"let vds_pair_{label}_{tag} = v({path}.da) - v({path}.tail)",
            f"let vsd_pmirror_{label}_{tag} = v(vdd) - v({path}.pc)",
            f"let vds_nmirror_{label}_{tag} = v({path}.nc)",
        ]
    names = [f"{quantity}_{label}_{tag}" for label in ("d", "unit") for quantity in ("vds_pair", "vsd_pmirror", "vds_nmirror")]
    lines.append("print " + " ".join(names))
    return lines


def deck():
    lines = [
        "bpf band-pass reading at the 1 kHz and 8 kHz settings, loaded and unloaded",
        "",
        ".param vdd=1.5",
        ".param vcm=0.70",
        "",
        ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt",
        ".include ../build/netlist/bpf.spice",
        "",
        "vdd VDD 0 {vdd}",
        "vss VSS 0 0",
        "vcm VCM VSS {vcm}",
        "vin VIN VCM dc 0 ac 1",
        "",
    ]
    for tag, iref, f0_code, q_code in SETTINGS:
        lines += setting(tag, iref, f0_code, q_code) + [""]

    lines += [".control", "op"]
    for tag, _, f0_code, q_code in SETTINGS:
        lines += [f"let f0_code_{tag} = {f0_code}", f"let q_code_{tag} = {q_code}", f"print f0_code_{tag} q_code_{tag}"]
        lines += headroom(tag)

    lines += ["", "ac dec 100 10 1meg"]
    for tag, *_ in SETTINGS:
        for copy, words in (("", "loaded"), ("_open", "unloaded")):
            lines += ["", f"echo {tag} setting {words}"]
            lines += reading(f"v(bp_{tag}{copy})", "v(vin)", tag)
            lines += report(tag)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    (HERE / "bpf_ac.sp").write_text(deck())
    return 0


if __name__ == "__main__":
    sys.exit(main())
