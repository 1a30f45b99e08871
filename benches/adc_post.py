"""Endpoint error of the adc bench's eight conversions and its power by block, from its run log."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from embis import linearity, power, readout  # noqa: E402

LEVELS = 8


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    text = (folder / "run.log").read_text()
    values = readout.log_values(text)
    levels, codes = readout.converter_points(values, LEVELS)
    errors = linearity.endpoint_errors(levels, codes)
    parents = "".join((ROOT / "spice" / name).read_text() for name in ("comparator.spice", "embis_adc.spice"))
    blocks = power.block_power(values, readout.log_windows(text), (folder / "cells.spice").read_text(), parents)

    for index, (level, code, error) in enumerate(zip(levels, codes, errors), 1):
        print(f"conversion {index}: vin {level * 1e3:+9.3f} mV  code {code:4d}  endpoint error {error:+6.2f} LSB")
    print(f"max_error_lsb = {max(abs(error) for error in errors):.4f}")

    # POWER BY BLOCK
    for block, watts in blocks.items():
        print(f"power_{block}_uw = {watts * 1e6:.5g}")
    vdda = blocks["preamp"] + blocks["bias"] + blocks["latch"] + blocks["rest"]
    print(f"power_vdda_uw = {vdda * 1e6:.5g}")


if __name__ == "__main__":
    main()
