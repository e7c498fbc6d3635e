#!/usr/bin/env python3
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
# the tree's own package first, so that a patched copy runs its own computation
sys.path.insert(0, str(ROOT / "src"))

from voutrim import spice, thd  # noqa: E402
from bpf_thd import RECORDS, SETTINGS, record_file, signal  # noqa: E402

LOG = "run.log"


def figures(folder, output=None):
    """THD in percent of every record in a run's folder, in the order the deck wrote them; output
    is the deck's printed text where it is not the folder's run.log."""
    folder = pathlib.Path(folder)
    if output is None:
        log = folder / LOG
        if not log.is_file():
            raise thd.ThdError(f"no deck output {log}")
        output = log.read_text()
    tags = [tag for tag, *_ in SETTINGS]
    frequencies = spice.printed(output, [f"sine_{tag}_hz" for tag in tags])

    found = []
    for prefix, _, loaded in RECORDS:
        for tag in tags:
            path = folder / record_file(prefix, tag, loaded)
            time, value = thd.read_record(path, signal(tag))
            try:
                fraction = thd.thd(time, value, frequencies[f"sine_{tag}_hz"])
            except thd.ThdError as error:
                raise thd.ThdError(f"{path}: {error}")
            found.append((f"{prefix}_{tag}_pct", 100 * fraction))
    return found


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("thd: give the run's folder, or set SIGNOFF_DIR", file=sys.stderr)
        return 2

    # every record is judged before any figure is printed, so a bad one leaves no partial set
    try:
        found = figures(folder)
    except (thd.ThdError, spice.SpiceError, OSError) as error:
        print(f"thd: {error}", file=sys.stderr)
        return 1
    for name, value in found:
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
