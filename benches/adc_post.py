"""Endpoint error of the adc bench's eight conversions, from its run log."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from embis import linearity, readout  # noqa: E402

LEVELS = 8


def main():
    log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    levels, codes = readout.converter_points(readout.log_values(log.read_text()), LEVELS)
    errors = linearity.endpoint_errors(levels, codes)
    for index, (level, code, error) in enumerate(zip(levels, codes, errors), 1):
        print(f"conversion {index}: vin {level * 1e3:+9.3f} mV  code {code:4d}  endpoint error {error:+6.2f} LSB")
    print(f"max_error_lsb = {max(abs(error) for error in errors):.4f}")


if __name__ == "__main__":
    main()
