import json
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from embis import model  # noqa: E402
from embis.readout import converter_points, log_values  # noqa: E402
from embis.spectrum import coherent_sine  # noqa: E402

OUT = ROOT / "build" / "benchmark"
CONVERSIONS = 8  # of the adc bench
POINTS = 4096


def signoff_sim(bench):
    start = time.perf_counter()
    done = subprocess.run(["signoff", "sim", "signoff/embis.toml", bench, "--corner", "tt",
                           "--out", str(OUT / bench)], cwd=ROOT, capture_output=True, text=True)
    seconds = time.perf_counter() - start
    folder = OUT / bench / "spec" / bench / "tt"
    if not folder.is_dir():
        raise RuntimeError(f"signoff sim {bench} left no run folder:\n{done.stdout}{done.stderr}")
    return seconds, folder


def main():
    try:
        adc_seconds, adc_folder = signoff_sim("adc")
        levels, _ = converter_points(log_values((adc_folder / "run.log").read_text()), CONVERSIONS)
        _, model_folder = signoff_sim("model")
        record = json.loads((model_folder / "model.json").read_text())
    except (OSError, KeyError, ValueError, RuntimeError) as error:
        print(f"model_benchmark: {error}", file=sys.stderr)
        return 1

    side = model.SplitArray(**record["array"])
    converter = model.converter(side, comparator_noise=record["comparator_noise_v"],
                                temperature=record["temperature"])
    sine = coherent_sine(POINTS, 401, 0.9 * 10 ** (-0.5 / 20), phase=0.1)
    times = []
    for seed in range(5):
        start = time.perf_counter()
        converter.convert(sine, rng=np.random.default_rng(seed))
        times.append(time.perf_counter() - start)
    model_seconds = min(times)

    per_conversion = adc_seconds / len(levels)
    print(f"transistor converter: {adc_seconds:.1f} s for {len(levels)} conversions "
          f"(signoff sim adc at tt, set-up and extraction included), {per_conversion:.2f} s a conversion")
    print(f"model: {model_seconds * 1e3:.2f} ms for {POINTS} conversions, best of {len(times)}")
    print(f"ratio = {per_conversion / model_seconds:.0f} "
          f"(one transistor conversion against {POINTS} model conversions)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
