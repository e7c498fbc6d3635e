#!/usr/bin/env python3
import pathlib
import sys

from voutrim.search import Setting, search

HERE = pathlib.Path(__file__).resolve().parent

# tag, IREF, f0 target (Hz), Q target
SETTINGS = [("1k", "3.61n", 1000, 2.0), ("8k", "28.9n", 8000, 2.0)]
LOAD_C = "0.2p"
LOAD_R = "10G"

# the unloaded reading sets the load capacitors to zero and the resistors to this
OPEN_R = "1e30"
NETLIST = "../build/netlist/bpf.spice"

# the search starts from these codes
F0_CODE = 40
Q_CODE = 4


def bits(prefix, code, count):
    return [(f"{prefix}{bit}", (code >> bit) & 1) for bit in range(count)]


def setting(tag, iref):
    f0_bits = bits("F", F0_CODE, 6)
    q_bits = bits("Q", Q_CODE, 4)
    lines = [f"* {tag} setting"]
    for name, value in f0_bits + q_bits:
        lines.append(f"v{name.lower()}_{tag} {name}_{tag.upper()} VSS {{{'vdd' if value else 0}}}")
    pins = " ".join(f"{name}_{tag.upper()}" for name, _ in f0_bits + q_bits)

    lines.append(f"iref_{tag} VDD IREF_{tag.upper()} {iref}")
    lines.append(f"x{tag} VDD VSS VIN VCM BP_{tag.upper()} LP_{tag.upper()} IREF_{tag.upper()} {pins} bpf")
    for out in ("BP", "LP"):
        lines.append(f"c{out.lower()}_{tag} {out}_{tag.upper()} VSS {LOAD_C}")
        lines.append(f"r{out.lower()}_{tag} {out}_{tag.upper()} VSS {LOAD_R}")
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


def searched(tag, f0_target, q_target):
    return Setting(
        tag=tag, f0_target=f0_target, q_target=q_target,
        f0_sources=[f"vf{bit}_{tag}" for bit in range(6)],
        q_sources=[f"vq{bit}_{tag}" for bit in range(4)],
        output=f"v(bp_{tag})",
        loads=[(f"{kind}{out}_{tag}", loaded, unloaded)
               for out in ("bp", "lp") for kind, loaded, unloaded in (("c", LOAD_C, 0), ("r", LOAD_R, OPEN_R))],
    )


def deck(settings=SETTINGS, netlist=NETLIST, probes=True):
    lines = [
        "bpf f0 and Q code search, loaded and unloaded",
        "",
        ".param vdd=1.5",
        ".param vcm=0.70",
        "",
        ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt",
        f".include {netlist}",
        "",
        "vdd VDD 0 {vdd}",
        "vss VSS 0 0",
        "vcm VCM VSS {vcm}",
        "vin VIN VCM dc 0 ac 1",
        "",
    ]
    for tag, iref, *_ in settings:
        lines += setting(tag, iref) + [""]

    lines.append(".control")
    lines += search([searched(tag, f0, q) for tag, _, f0, q in settings])

    # operating point at the kept codes
    if probes:
        lines += ["", "op"]
        for tag, *_ in settings:
            lines += headroom(tag)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    (HERE / "bpf_ac.sp").write_text(deck())
    return 0


if __name__ == "__main__":
    sys.exit(main())
