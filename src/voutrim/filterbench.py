from voutrim.bandpass import reading, report
from voutrim.search import Setting, search

MODELS = ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt"
NETLIST = "../build/netlist/bpf.spice"
VCM = 0.70

# the stated load of BP and LP, and what stands for no load in the unloaded reading
LOAD_C = "0.2p"
LOAD_R = "10G"
OPEN_R = "1e30"

# the search starts from these codes
F0_CODE = 40
Q_CODE = 4


def bits(prefix, code, count):
    return [(f"{prefix}{bit}", (code >> bit) & 1) for bit in range(count)]


def header(title, netlist=NETLIST):
    return [
        title,
        "",
        ".param vdd=1.5",
        f".param vcm={VCM:.2f}",
        "",
        MODELS,
        f".include {netlist}",
        "",
        "vdd VDD 0 {vdd}",
        "vss VSS 0 0",
        "vcm VCM VSS {vcm}",
    ]


def filter_lines(tag, iref, vin="VIN", f0_code=F0_CODE, q_code=Q_CODE):
    """Code sources, reference current, the filter and its load at one setting."""
    f0_bits = bits("F", f0_code, 6)
    q_bits = bits("Q", q_code, 4)
    node = tag.upper()
    lines = [f"* {tag} setting"]
    for name, value in f0_bits + q_bits:
        lines.append(f"v{name.lower()}_{tag} {name}_{node} VSS {{{'vdd' if value else 0}}}")
    pins = " ".join(f"{name}_{node}" for name, _ in f0_bits + q_bits)

    lines.append(f"iref_{tag} VDD IREF_{node} {iref}")
    lines.append(f"x{tag} VDD VSS {vin} VCM BP_{node} LP_{node} IREF_{node} {pins} bpf")
    for out in ("BP", "LP"):
        lines.append(f"c{out.lower()}_{tag} {out}_{node} VSS {LOAD_C}")
        lines.append(f"r{out.lower()}_{tag} {out}_{node} VSS {LOAD_R}")
    return lines


def loads(tag):
    """The load devices of one setting, each with its loaded and unloaded value."""
    return [(f"{kind}{out}_{tag}", loaded, unloaded)
            for out in ("bp", "lp") for kind, loaded, unloaded in (("c", LOAD_C, 0), ("r", LOAD_R, OPEN_R))]


def load_lines(tag, loaded):
    return [f"alter {device} = {value_on if loaded else value_off}" for device, value_on, value_off in loads(tag)]


def searched(tag, f0_target, q_target, source="v(vin)"):
    return Setting(
        tag=tag, f0_target=f0_target, q_target=q_target,
        f0_sources=[f"vf{bit}_{tag}" for bit in range(6)],
        q_sources=[f"vq{bit}_{tag}" for bit in range(4)],
        output=f"v(bp_{tag})",
        loads=loads(tag),
        source=source,
    )


def headroom(tag, instances=(("d", "xd"), ("unit", "xb1"))):
    """Input-pair VDS and mirror VDS of the named units at the present operating point."""
    lines = []
    for label, instance in instances:
        path = f"x{tag}.{instance}"
        lines += [
            f"let vds_pair_{label}_{tag} = v({path}.da) - v({path}.tail)",
            f"let vsd_pmirror_{label}_{tag} = v(vdd) - v({path}.pc)",
            f"let vds_nmirror_{label}_{tag} = v({path}.nc)",
        ]
    names = [f"{quantity}_{label}_{tag}" for label, _ in instances
             for quantity in ("vds_pair", "vsd_pmirror", "vds_nmirror")]
    lines.append("print " + " ".join(names))
    return lines


def searched_deck(title, settings, netlist=NETLIST, inputs=None, after=()):
    """Deck of filters at (tag, IREF, f0 target, Q target) settings that searches their codes
    and then runs the control lines in after. inputs maps a tag to its own source line, input
    node and source expression; by default every filter shares VIN."""
    lines = header(title, netlist)
    if inputs is None:
        lines.append("vin VIN VCM dc 0 ac 1")
    else:
        lines += [inputs[tag][0] for tag, *_ in settings]
    lines.append("")

    chosen = []
    for tag, iref, f0, q in settings:
        vin, source = ("VIN", "v(vin)") if inputs is None else inputs[tag][1:]
        lines += filter_lines(tag, iref, vin) + [""]
        chosen.append(searched(tag, f0, q, source))

    lines.append(".control")
    lines += search(chosen)
    lines += list(after)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def coded_deck(title, settings, netlist=NETLIST):
    """Deck of filters at (tag, IREF, f0 code, Q code), read loaded and then unloaded under
    the same figure names."""
    lines = header(title, netlist) + ["vin VIN VCM dc 0 ac 1", ""]
    for tag, iref, f0_code, q_code in settings:
        lines += filter_lines(tag, iref, "VIN", f0_code, q_code) + [""]

    lines.append(".control")
    for loaded, words in ((True, "loaded"), (False, "unloaded")):
        for tag, *_ in settings:
            lines += load_lines(tag, loaded)
        lines.append("ac dec 100 10 1meg")
        for tag, *_ in settings:
            lines += ["", f"echo {tag} setting {words}"]
            lines += reading(f"v(bp_{tag})", "v(vin)", tag)
            lines += report(tag)
        if loaded:
            lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"
