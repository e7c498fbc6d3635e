import math
import re
from dataclasses import dataclass
from decimal import ROUND_CEILING, ROUND_FLOOR, Decimal

from voutrim.bandpass import check_node, check_tag, reading, report

# trim windows
F0_LOW, F0_HIGH, F0_START = 16, 63, 40
Q_LOW, Q_HIGH = 0, 15

# the two Q codes that 1/Q is interpolated between
Q_PROBES = (4, 12)

# added to the error of a reading that lacks a -3 dB point, so it is never kept over one that has both
MISSING = 1000

# AC sweep
POINTS = 100

# Q at Q code 15 is 1.03 with OTA D at 31/16 of a unit against the two units of Gm, and the mirror
# poles only raise it, so the search reads no lower Q than about this
Q_FLOOR = 1.0

# room beyond the outermost -3 dB points, which also holds them for Q down to 0.66
MARGIN = 1.25

SWEEP = re.compile(r"ac\s+dec\s+(\d+)\s+(\S+)\s+(\S+)", re.IGNORECASE)
SCALED = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(t|g|meg|k|m|u|n|p|f)?")
SCALES = {None: 1, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15}


@dataclass
class Setting:
    tag: str
    f0_target: float
    q_target: float
    f0_sources: list
    q_sources: list
    output: str
    loads: list
    source: str = "v(vin)"
    f0_tolerance: float = 0.03
    q_tolerance: float = 0.10

    def check(self):
        check_tag(self.tag)
        check_node(self.output)
        check_node(self.source)
        if not self.loads or any(len(load) != 3 for load in self.loads):
            raise ValueError(f"setting {self.tag} needs its loads as (device, loaded value, unloaded value)")
        if len(self.f0_sources) != 6 or len(self.q_sources) != 4:
            raise ValueError(f"setting {self.tag} needs six f0 and four Q code sources, LSB first")
        if not (self.f0_target > 0 and self.q_target > 0):
            raise ValueError(f"setting {self.tag} needs positive targets")


def edges(f0, q):
    """-3 dB frequencies of a second-order band-pass."""
    half = 1 / (2 * q)
    root = math.sqrt(1 + half * half)
    return f0 * (root - half), f0 * (root + half)


def reach(f0_target, q_target=Q_FLOOR):
    """Lowest and highest -3 dB point that the search reads for a target inside the f0 window."""
    # code 40 reads from 40/63 to 40/16 of such a target, and every later step lies nearer it;
    # a target outside the window is flagged whatever code 40 reads
    q = min(q_target, Q_FLOOR)
    low, _ = edges(f0_target * F0_START / F0_HIGH, q)
    _, high = edges(f0_target * F0_START / F0_LOW, q)
    return low, high


def grid_point(index, rounding):
    # seven digits, rounded outward, so that ngspice counts whole steps between the ends
    value = Decimal(10) ** (Decimal(index) / POINTS)
    step = Decimal(1).scaleb(value.adjusted() - 6)
    return format(value.quantize(step, rounding=rounding).normalize(), "f")


def sweep(f0_targets):
    """AC analysis over the band of every target with MARGIN to spare."""
    # the ends lie on the points of a sweep through whole decades, so a reading sees the same
    # frequencies as on a sweep from 10 Hz to 1 MHz
    bands = [reach(f0) for f0 in f0_targets]
    if not bands:
        raise ValueError("a sweep needs at least one f0 target")
    first = math.floor(POINTS * math.log10(min(low for low, _ in bands) / MARGIN))
    last = math.ceil(POINTS * math.log10(max(high for _, high in bands) * MARGIN))
    return f"ac dec {POINTS} {grid_point(first, ROUND_FLOOR)} {grid_point(last, ROUND_CEILING)}"


def frequency(text):
    match = SCALED.fullmatch(text.lower())
    if not match:
        return None
    value = float(match[1]) * SCALES[match[2]]
    return value if math.isfinite(value) and value > 0 else None


def check_sweep(analysis, setting):
    """Refuses an analysis that is not a sweep of POINTS a decade holding the setting's -3 dB points."""
    match = SWEEP.fullmatch(analysis.strip())
    if not match or int(match[1]) != POINTS:
        raise ValueError(f"analysis {analysis!r} is not ac dec {POINTS} from a start to a stop frequency")
    start, stop = frequency(match[2]), frequency(match[3])
    if start is None or stop is None or start >= stop:
        raise ValueError(f"analysis {analysis!r} has no start below its stop frequency")
    low, high = reach(setting.f0_target, setting.q_target)
    if low < start or high > stop:
        raise ValueError(f"setting {setting.tag} reads -3 dB points from {low:.5g} Hz to {high:.5g} Hz, "
                         f"which {analysis!r} does not hold")


def largest(a, b):
    return f"(({a}) + ({b}) + abs(({a}) - ({b})))/2"


def least(a, b):
    return f"(({a}) + ({b}) - abs(({a}) - ({b})))/2"


def clamp(value, low, high):
    return largest(low, least(high, value))


def rounded(value):
    return f"floor(({value}) + 0.5)"


class Search:
    """ngspice control lines that search the f0 and Q codes of every setting in step."""

    def __init__(self, settings, analysis, high):
        self.settings = list(settings)
        for setting in self.settings:
            setting.check()
        if len({setting.tag for setting in self.settings}) != len(self.settings):
            raise ValueError("setting tags must differ")
        if analysis is None:
            analysis = sweep([setting.f0_target for setting in self.settings])
        check_node(analysis)
        for setting in self.settings:
            check_sweep(analysis, setting)
        check_node(high)
        self.analysis = analysis
        self.high = high

    def state(self):
        # made before the first analysis, so they live in the constants plot and outlast every destroy
        lines = [f"let high = {self.high}", "let analyses = 0"]
        for s in self.settings:
            p = f"s_{s.tag}_"
            for name in ("code", "qcode", "ok", "el", "eu", "fl", "fu", "ql", "qu", "ferr", "qerr", "fmean", "iq",
                         "qstar", "f40", "predicted", "best", "kept", "bestq", "keptq", "denominator"):
                lines.append(f"let {p}{name} = 0")
            for name in ("f0", "inverse", "probe_ok"):
                lines.append(f"let {p}{name} = vector(2)*0")
            for name in ("qcodes", "qerrors", "qferrors", "fcodes", "ferrors"):
                lines.append(f"let {p}{name} = vector(3)*0")
        return lines

    def codes(self):
        lines = []
        for s in self.settings:
            p = f"s_{s.tag}_"
            for bit, name in enumerate(s.f0_sources):
                lines.append(f"alter {name} dc = high * (floor({p}code / {2 ** bit}) % 2)")
            for bit, name in enumerate(s.q_sources):
                lines.append(f"alter {name} dc = high * (floor({p}qcode / {2 ** bit}) % 2)")
        return lines

    def loaded(self, on):
        return [f"alter {device} = {value_on if on else value_off}"
                for s in self.settings for device, value_on, value_off in s.loads]

    def kept(self, s, copy, tag):
        # the reading's vectors go with its plot, so the figures are copied to the constants plot
        p = f"s_{s.tag}_"
        return [
            # cleared first, so a failed reading cannot pass on the figures of the step before
            f"let {p}e{copy} = 0",
            f"let {p}f{copy} = 0",
            f"let {p}e{copy} = bp_{tag}_edges",
            f"let {p}f{copy} = f0_{tag}_hz",
            f"let {p}q{copy} = 0",
            f"if bp_{tag}_edges gt 0",
            f"let {p}q{copy} = q_{tag}",
            "end",
        ]

    def errors(self, s):
        p = f"s_{s.tag}_"
        lines = self.judged(s)
        lines += [
            f"let {p}fmean = sqrt({p}fl*{p}fu)",
            f"let {p}iq = 0",
            f"if {p}ok",
            f"let {p}iq = (1/{p}ql + 1/{p}qu)/2",
            "end",
        ]
        return lines

    def judged(self, s):
        # the worse of the loaded and unloaded readings, as a fraction of the target
        p = f"s_{s.tag}_"
        f_low = f"abs({p}fl/{s.f0_target:g} - 1)"
        f_high = f"abs({p}fu/{s.f0_target:g} - 1)"
        q_low = f"abs({p}ql/{s.q_target:g} - 1)"
        q_high = f"abs({p}qu/{s.q_target:g} - 1)"
        return [
            f"let {p}ok = ({p}el eq 2) * ({p}eu eq 2)",
            f"let {p}ferr = {largest(f_low, f_high)} + {MISSING}*(1 - {p}ok)",
            f"let {p}qerr = {largest(q_low, q_high)} + {MISSING}*(1 - {p}ok)",
        ]

    def measure(self, step, words):
        # the unloaded reading is of the same filter, since a second copy would carry its own mismatch
        lines = ["", f"* step {step}, {words}"]
        lines += self.codes()
        for copy, on in (("l", True), ("u", False)):
            lines += self.loaded(on)
            lines += [self.analysis, "let analyses = analyses + 1"]
            for s in self.settings:
                lines += reading(s.output, s.source, f"{s.tag}_{copy}")
                lines += self.kept(s, copy, f"{s.tag}_{copy}")
            lines.append("destroy all")
        for s in self.settings:
            lines += self.errors(s)
            lines.append(f"echo search {s.tag} step {step} f0 code $&s_{s.tag}_code Q code $&s_{s.tag}_qcode"
                         f" f0 $&s_{s.tag}_fl $&s_{s.tag}_fu Q $&s_{s.tag}_ql $&s_{s.tag}_qu")
        return lines

    def each(self, template):
        return [template.format(p=f"s_{s.tag}_", s=s) for s in self.settings]

    def lines(self):
        low, high = Q_PROBES
        out = self.state()

        # f0 and 1/Q at code 40 and two Q codes
        for index, qcode in enumerate(Q_PROBES):
            out += self.each(f"let {{p}}code = {F0_START}")
            out += self.each(f"let {{p}}qcode = {qcode}")
            out += self.measure(index + 1, f"code {F0_START}, Q code {qcode}")
            out += self.each(f"let {{p}}f0[{index}] = {{p}}fmean")
            out += self.each(f"let {{p}}inverse[{index}] = {{p}}iq")
            out += self.each(f"let {{p}}probe_ok[{index}] = {{p}}ok")

        # 1/Q is linear in the damping current, so in the Q code
        out.append("")
        for s in self.settings:
            p = f"s_{s.tag}_"
            out += [
                f"let {p}qstar = {(low + high) / 2:g}",
                f"let {p}denominator = {p}inverse[1] - {p}inverse[0]",
                f"if {p}probe_ok[0] * {p}probe_ok[1] * (abs({p}denominator) gt 1e-9)",
                f"let {p}qstar = {low} + (1/{s.q_target:g} - {p}inverse[0]) * {high - low} / {p}denominator",
                "end",
                f"let {p}qstar = {clamp(rounded(f'{p}qstar'), Q_LOW, Q_HIGH)}",
                f"let {p}f40 = {p}f0[0] + ({p}qstar - {low}) * ({p}f0[1] - {p}f0[0]) / {high - low}",
                f"let {p}predicted = {F0_START}",
                f"if {p}f40 gt 0",
                f"let {p}predicted = {clamp(rounded(f'{F0_START} * {s.f0_target:g} / {p}f40'), F0_LOW, F0_HIGH)}",
                "end",
            ]

        # Q code and its neighbours at the predicted f0 code
        for index, offset in enumerate((0, -1, 1)):
            out += self.each("let {p}code = {p}predicted")
            out += self.each(f"let {{p}}qcode = {clamp(f'{{p}}qstar + {offset}', Q_LOW, Q_HIGH)}")
            out += self.measure(3 + index, f"Q code {offset:+d} from the interpolated one")
            out += self.each(f"let {{p}}qcodes[{index}] = {{p}}qcode")
            out += self.each(f"let {{p}}qerrors[{index}] = {{p}}qerr")
            out += self.each(f"let {{p}}qferrors[{index}] = {{p}}ferr")
        out.append("")
        for s in self.settings:
            out += self.pick(f"s_{s.tag}_", "q")
            p = f"s_{s.tag}_"
            out += [f"let {p}keptq = {p}qcodes[{p}bestq]", f"let {p}fcodes[0] = {p}predicted",
                    f"let {p}ferrors[0] = {p}qferrors[{p}bestq]"]

        # f0 code neighbours at the kept Q code
        for index, offset in ((1, -1), (2, 1)):
            out += self.each(f"let {{p}}code = {clamp(f'{{p}}predicted + {offset}', F0_LOW, F0_HIGH)}")
            out += self.each("let {p}qcode = {p}keptq")
            out += self.measure(5 + index, f"f0 code {offset:+d} from the predicted one")
            out += self.each(f"let {{p}}fcodes[{index}] = {{p}}code")
            out += self.each(f"let {{p}}ferrors[{index}] = {{p}}ferr")
        out.append("")
        for s in self.settings:
            out += self.pick(f"s_{s.tag}_", "f")
            p = f"s_{s.tag}_"
            out.append(f"let {p}kept = {p}fcodes[{p}best]")

        return out + self.final()

    def pick(self, p, kind):
        # first index of the least error, so a tie keeps the earlier candidate
        errors = f"{p}{kind}errors"
        index = f"{p}best{'q' if kind == 'q' else ''}"
        return [
            f"let {index} = 0",
            f"if {errors}[1] lt {errors}[{index}]",
            f"let {index} = 1",
            "end",
            f"if {errors}[2] lt {errors}[{index}]",
            f"let {index} = 2",
            "end",
        ]

    def final(self):
        # the kept codes once more, printed under the rows' names, loaded and then unloaded
        out = ["", "* kept codes"]
        out += self.each("let {p}code = {p}kept")
        out += self.each("let {p}qcode = {p}keptq")
        out += self.codes()
        for copy, on, words in (("l", True, "loaded"), ("u", False, "unloaded")):
            out += self.loaded(on)
            out += [self.analysis, "let analyses = analyses + 1"]
            for s in self.settings:
                out += ["", f"echo {s.tag} setting {words}"]
                out += reading(s.output, s.source, s.tag)
                out += report(s.tag)
                out += self.kept(s, copy, s.tag)
            if on:
                out.append("destroy all")
        for s in self.settings:
            p = f"s_{s.tag}_"
            out += self.judged(s)
            out += [
                f"let f0_code_{s.tag} = {p}kept",
                f"let q_code_{s.tag} = {p}keptq",
                f"let analyses_{s.tag} = analyses",
                f"let no_f0_code_{s.tag} = {p}ferr gt {s.f0_tolerance:g}",
                f"let no_q_code_{s.tag} = {p}qerr gt {s.q_tolerance:g}",
                f"print f0_code_{s.tag} q_code_{s.tag} analyses_{s.tag} no_f0_code_{s.tag} no_q_code_{s.tag}",
            ]
        out += self.loaded(True)
        return out


def search(settings, analysis=None, high="@vdd[dc]"):
    return Search(settings, analysis, high).lines()
