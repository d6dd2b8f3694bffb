"""Conversion figures, and the model's result for the same conversion at the run's corner"""

import os
import sys
from pathlib import Path

from . import model, parameters
from .blocks import BlockRunError
from .figures import MissingValue, conversion

LENGTH = 64


def main(arguments):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    log = Path(arguments[0]) if arguments else folder / "run.log"
    try:
        figures = conversion(log.read_text(), LENGTH)
        values = parameters.from_environment(folder)
    except (BlockRunError, MissingValue, OSError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1

    # same input, gain and length as the transistors, without noise, because their transient has none
    count = int(model.convert(values, figures["input_mv"] * 1e-3, figures["gain"], LENGTH, noisy=False)[0])
    figures["model_count"] = count
    figures["model_code"] = int(model.result(count, LENGTH)[0])
    figures["agreement_codes"] = figures["model_code"] - figures["code"]
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
