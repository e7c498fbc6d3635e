import re

# vector names fold case in ngspice, so tags are kept to lower case
TAG = re.compile(r"[a-z0-9_]+")

# magnitude floor, because db() of zero is an error and 20*log10(0) gives -inf and then nan
FLOOR = 1e-30


def check_tag(tag):
    if not isinstance(tag, str) or not TAG.fullmatch(tag):
        raise ValueError(f"tag {tag!r} is not a plain identifier (lower-case letters, digits and _)")


def check_node(expression):
    if not isinstance(expression, str) or not expression.strip() or "\n" in expression or "\r" in expression:
        raise ValueError(f"node expression {expression!r} is not a single line")


def reading(output, source, tag):
    """Control lines that read f0, Q, gain and phase of a band-pass from the current AC plot."""
    check_tag(tag)
    check_node(output)
    check_node(source)
    p = f"bp_{tag}_"
    f0 = f"f0_{tag}_hz"
    q = f"q_{tag}"
    fpeak = f"fpeak_{tag}_hz"
    no_code = f"no_code_{tag}"

    lines = [
        # response
        f"let {p}h = ({output})/({source})",
        f"let {p}mag = abs({p}h)",
        f"let {p}dead = {p}mag lt {FLOOR:g}",
        f"let {p}db = 20*log10({p}mag*(1-{p}dead) + {FLOOR:g}*{p}dead)",
        # cph follows the units variable, so scale by its own right angle to get degrees either way
        f"let {p}phase = cph({p}h)*90/cph(j(1))",
        f"let {p}freq = real(frequency)",
        f"let {p}lf = log10({p}freq)",
        f"let {p}n = length({p}mag)",
        f"let {p}index = vector({p}n)",

        # peak, first index on a tie
        f"let {p}max = vecmax({p}mag)",
        f"let {p}peak = vecmin({p}index + {p}n*({p}mag ne {p}max))",
        f"let {fpeak} = {p}freq[{p}peak]",
        f"let {p}level = {p}db[{p}peak] - 10*log10(2)",
        f"let {p}below = {p}db lt {p}level",

        # nearest points under the level on each side, -1 and n when there are none
        f"let {p}low = vecmax({p}below*({p}index lt {p}peak)*({p}index + 1)) - 1",
        f"let {p}high = vecmin({p}index + {p}n*(1 - {p}below*({p}index gt {p}peak)))",
        f"let {p}edges = ({p}low ge 0) + ({p}high lt {p}n)",

        # -3 dB edges in log frequency
        f"let {p}flow = 0",
        f"let {p}fhigh = 0",
        f"if {p}low ge 0",
        f"let {p}a = {p}low",
        f"let {p}b = {p}low + 1",
        f"let {p}flow = 10^({p}lf[{p}a] + ({p}level - {p}db[{p}a])*({p}lf[{p}b] - {p}lf[{p}a])"
        f"/({p}db[{p}b] - {p}db[{p}a]))",
        "end",
        f"if {p}high lt {p}n",
        f"let {p}a = {p}high - 1",
        f"let {p}b = {p}high",
        f"let {p}fhigh = 10^({p}lf[{p}a] + ({p}level - {p}db[{p}a])*({p}lf[{p}b] - {p}lf[{p}a])"
        f"/({p}db[{p}b] - {p}db[{p}a]))",
        "end",

        # centre and Q, no else branches because ngspice takes the else of a condition it cannot evaluate
        f"if {p}edges eq 2",
        f"let {no_code} = 0",
        f"let {f0} = sqrt({p}flow*{p}fhigh)",
        "end",
        f"if {p}edges lt 2",
        f"let {no_code} = 1",
        f"let {f0} = {fpeak}",
        "end",
        # a missing edge is f0^2 over the one found, as f_low f_high = f0^2 in a second-order band-pass
        f"if {p}edges eq 1",
        f"if {p}low lt 0",
        f"let {p}flow = {f0}^2/{p}fhigh",
        "end",
        f"if {p}high ge {p}n",
        f"let {p}fhigh = {f0}^2/{p}flow",
        "end",
        "end",
        f"if {p}edges gt 0",
        f"let {q} = {f0}/({p}fhigh - {p}flow)",
        "end",

        # gain and phase at f0
        f"let {p}k = vecmax(({p}freq le {f0})*({p}index + 1)) - 1",
        f"let {p}k = {p}k - ({p}k ge {p}n - 1) + ({p}k lt 0)",
        f"let {p}t = (log10({f0}) - {p}lf[{p}k])/({p}lf[{p}k + 1] - {p}lf[{p}k])",
        f"let gain_{tag}_db = {p}db[{p}k] + {p}t*({p}db[{p}k + 1] - {p}db[{p}k])",
        f"let phase_{tag}_deg = {p}phase[{p}k] + {p}t*({p}phase[{p}k + 1] - {p}phase[{p}k])",
    ]

    # a line that fails would otherwise read on from the vectors of an earlier reading under this tag
    names = dict.fromkeys(line.split()[1] for line in lines if line.startswith("let "))
    return [f"unlet {' '.join(names)}", *lines]


def report(tag):
    """One print line per figure of a reading, q only when it was computed."""
    check_tag(tag)
    return [
        f"print f0_{tag}_hz",
        f"if bp_{tag}_edges gt 0",
        f"print q_{tag}",
        "end",
        f"print gain_{tag}_db",
        f"print phase_{tag}_deg",
        f"print fpeak_{tag}_hz",
        f"print no_code_{tag}",
    ]
