import math
import pathlib

POLE = 1e-2
UNITY = 100.0
GAIN = math.sqrt(1 + (UNITY / POLE) ** 2)

# twenty points a decade from 1 uHz to 1 MHz as in the bench, with the pole and the unity crossing on data points
lines = ["# single-pole open-loop response, written by tests/cases/wi_model/single_pole.py",
         f"# dc gain {GAIN:.10g}, pole {POLE:g} Hz, unity crossing {UNITY:g} Hz",
         "# frequency_hz magnitude"]
for step in range(-120, 121):
    frequency = 10 ** (step / 20)
    magnitude = GAIN / math.sqrt(1 + (frequency / POLE) ** 2)
    lines.append(f"{frequency:.10g} {magnitude:.10g}")
pathlib.Path(__file__).with_name("single_pole.txt").write_text("\n".join(lines) + "\n")
