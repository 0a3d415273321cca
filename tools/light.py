#!/usr/bin/env python3
"""Light calibration of the conversion bench: the column drop against photocurrent at each corner.

Each corner and temperature is simulated up to just after SH opens, at two photocurrents. The
drop dV (column voltage when AZ falls minus when SH falls) is nearly linear in the photocurrent,
dV = pixel_gain * iph + dark_shift. A first pair of runs gives the line, and a second pair at the
photocurrents that the line gives for 10 and 90 % of full scale gives the secant through those two
levels. The two .param lines that benches/conversion.sp uses are printed from it.
"""

import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from goucol.waveform import Waveforms  # noqa: E402

CONFIG = "signoff/goucol.toml"
POINTS = [("tt", 27), ("ss_cold", -40), ("ff_hot", 105), ("tt", 125), ("ss_cold", 125), ("ff_hot", 125)]
CURRENTS = (0.2e-9, 1.2e-9)
LEVELS = (0.1 * 0.4, 0.9 * 0.4)
STOP = 6.6e-6


def drop(corner, temp, current, out):
    folder = out / f"{corner}_{temp}_{current * 1e12:.1f}p"
    command = ["signoff", "sim", CONFIG, "conversion", "--corner", corner, "--at", f"temp={temp}",
               "--at", f"photocurrent={current}", "--at", f"stop={STOP}", "--at", "level=0.5", "--out", str(folder)]
    subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    files = list(folder.glob("spec/conversion/*/conversion.txt"))
    if len(files) != 1:
        raise RuntimeError(f"{folder} holds {len(files)} waveform files, not one")
    waves = Waveforms.read(files[0])
    level = max(waves["clk"]) / 2
    reset, hold = waves.crossings("az", level, -1), waves.crossings("sh", level, -1)
    if not reset or not hold:
        raise RuntimeError(f"AZ or SH never fell in {files[0]}")
    return waves.at("col", reset[0]) - waves.at("col", hold[0])


def fit(points):
    (low_current, low), (high_current, high) = points
    gain = (high - low) / (high_current - low_current)
    return gain, low - gain * low_current


def main():
    out = ROOT / "build" / "light"
    out.mkdir(parents=True, exist_ok=True)
    fits = {}
    with ThreadPoolExecutor(4) as pool:
        first = [(corner, temp, current) for corner, temp in POINTS for current in CURRENTS]
        drops = dict(zip(first, pool.map(lambda job: drop(*job, out), first)))
        for corner, temp in POINTS:
            gain, shift = fit([(current, drops[(corner, temp, current)]) for current in CURRENTS])
            fits[(corner, temp)] = [max((level - shift) / gain, 0.0) for level in LEVELS]
        second = [(corner, temp, current) for corner, temp in POINTS for current in fits[(corner, temp)]]
        drops = dict(zip(second, pool.map(lambda job: drop(*job, out), second)))
    for corner, temp in POINTS:
        fits[(corner, temp)] = fit([(current, drops[(corner, temp, current)]) for current in fits[(corner, temp)]])
        gain, shift = fits[(corner, temp)]
        print(f"{corner} {temp} C: pixel_gain {gain:.4g} V/A, dark_shift {shift * 1e3:.1f} mV")

    def pick(index, digits):
        def value(corner):
            cold, hot = fits[(corner, dict(POINTS[:3])[corner])][index], fits[(corner, 125)][index]
            return f"(temper > 115 ? {hot:.{digits}g} : {cold:.{digits}g})"
        return f"vdd > 1.9 ? {value('ff_hot')} : vdd < 1.7 ? {value('ss_cold')} : {value('tt')}"

    print(f".param pixel_gain={{{pick(0, 4)}}}")
    print(f".param dark_shift={{{pick(1, 3)}}}")


if __name__ == "__main__":
    main()
