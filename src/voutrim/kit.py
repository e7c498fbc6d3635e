import math
import re
from dataclasses import dataclass

from voutrim import spice
from voutrim.model import KELVIN, thermal_voltage

MICRON = 1e-6
EPSILON_0 = 8.8541878128e-12


class KitError(Exception):
    pass


@dataclass(frozen=True)
class DeviceData:
    mobility: float
    oxide: float
    ute: float
    tnom: float
    k1: float
    k2: float
    phis: float

    def mobility_at(self, temp):
        return self.mobility * ((temp + KELVIN) / (self.tnom + KELVIN)) ** self.ute

    def body(self, vsb):
        """Threshold shift of the BSIM4 body term at a source-bulk voltage."""
        vsb = max(vsb, -0.5 * self.phis)
        return self.k1 * (math.sqrt(self.phis + vsb) - math.sqrt(self.phis)) + self.k2 * vsb


def joined(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


class Kit:
    def __init__(self, kit):
        folder = spice.kit_root(kit) / "libs.tech" / "combined" / "continuous"
        models, parameters = folder / "models_fet.spice", folder / "models_global.spice"
        for path in (models, parameters):
            if not path.is_file():
                raise KitError(f"the kit {kit} has no {path}")
        self.name = kit
        self.lines = joined(models.read_text())
        self.constants = {}
        text = "\n".join(line.split(";")[0] for line in parameters.read_text().splitlines())
        for line in joined(text):
            for name, value in re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)(?=\s|$)", line):
                number = spice.number(value)
                if number is not None:
                    self.constants[name] = number
        self.cache = {}

    def subcircuit(self, kind):
        name = f"sky130_fd_pr__{kind}_01v8"
        if name in self.cache:
            return self.cache[name]
        body = None
        for line in self.lines:
            words = line.split()
            if words[:2] == [".subckt", name]:
                body = []
            elif body is not None and words[:1] == [".ends"]:
                break
            elif body is not None:
                body.append(line)
        if not body:
            raise KitError(f"the kit {self.name} has no subcircuit {name}")
        self.cache[name] = body
        return body

    def bin(self, kind, w, l):
        """Parameters of the model bin that covers a device of W and L in um, binned at its drawn size."""
        for line in self.subcircuit(kind):
            if not re.match(r"(?i)\.model\s+\S+\s+[np]mos\b", line):
                continue
            values = {key.lower(): spice.number(value) for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", line)}
            width, length = w * MICRON, l * MICRON
            if values["lmin"] <= length < values["lmax"] and values["wmin"] <= width < values["wmax"]:
                def binned(name, default=0.0):
                    total = values.get(name)
                    total = default if total is None else total
                    return (total + (values.get("l" + name) or 0) / length + (values.get("w" + name) or 0) / width
                            + (values.get("p" + name) or 0) / (width * length))
                return values, binned
        raise KitError(f"no {kind}_01v8 bin of the kit covers W = {w:g} um, L = {l:g} um")

    def device(self, kind, w, l):
        key = ("device", kind, w, l)
        if key not in self.cache:
            self.cache[key] = self.read_device(kind, w, l)
        return self.cache[key]

    def read_device(self, kind, w, l):
        values, binned = self.bin(kind, w, l)
        tnom = values.get("tnom") if values.get("tnom") is not None else 27.0
        oxide = (values.get("epsrox") or 3.9) * EPSILON_0 / values["toxe"]

        # surface potential as BSIM4 forms it at tnom
        kelvin = tnom + KELVIN
        gap = 1.16 - 7.02e-4 * kelvin ** 2 / (kelvin + 1108)
        vtm = thermal_voltage(tnom)
        intrinsic = 1.45e10 * (kelvin / 300.15) ** 1.5 * math.exp(21.5565981 - gap / (2 * vtm))
        phis = 0.4 + vtm * math.log(binned("ndep", 1.7e17) / intrinsic) + binned("phin")
        return DeviceData(mobility=binned("u0"), oxide=oxide, ute=binned("ute", -1.5), tnom=tnom,
                          k1=binned("k1", 0.5), k2=binned("k2"), phis=phis)

    def mismatch(self, kind, w, l):
        """One-sigma threshold deviation of one device (V), from the kit's delvto with its mismatch term alone."""
        key = ("mismatch", kind, w, l)
        if key not in self.cache:
            self.cache[key] = self.read_mismatch(kind, w, l)
        return self.cache[key]

    def read_mismatch(self, kind, w, l):
        body = " ".join(self.subcircuit(kind))
        expressions = dict(re.findall(r"(swx_vth|delvto)\s*=\s*\{([^}]*)\}", body))
        if "delvto" not in expressions:
            raise KitError(f"the kit's {kind}_01v8 has no delvto")

        def value(name):
            if name.startswith("sw_mm_"):
                if name not in self.constants:
                    raise KitError(f"the kit defines no {name}")
                return self.constants[name]
            if name.startswith("sw_vth0_"):
                return 0.0
            raise KitError(f"cannot evaluate {name} in the kit's {kind}_01v8 mismatch")

        # the kit's expressions are plain arithmetic, so they are evaluated with no builtins
        def evaluate(text, names):
            symbols = set(re.findall(r"[A-Za-z_]\w*", text)) - {"sqrt", "AGAUSS"}
            scope = {"sqrt": math.sqrt, "AGAUSS": lambda mean, sigma, count: mean + sigma}
            for symbol in symbols:
                scope[symbol] = names[symbol] if symbol in names else value(symbol)
            return eval(text, {"__builtins__": {}}, scope)

        names = {"l": l, "w": w, "mult": 1.0, "mismatch_factor": 1.0, "MC_MM_SWITCH": 1.0}
        if "swx_vth" in expressions:
            names["swx_vth"] = evaluate(expressions["swx_vth"], names)
        return abs(evaluate(expressions["delvto"], names))
