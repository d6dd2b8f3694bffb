"""Prints a bench's figures from the log of its deck and the files beside it: python3 -m hipsi.post BENCH [LOG]."""

import os
import sys
from pathlib import Path

from .figures import BENCHES


def main(arguments):
    if not arguments or arguments[0] not in BENCHES:
        print(f"usage: python3 -m hipsi.post {{{','.join(BENCHES)}}} [LOG]", file=sys.stderr)
        return 2
    log = Path(arguments[1]) if len(arguments) > 1 else Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        figures = BENCHES[arguments[0]](log)
    except (OSError, ValueError) as error:
        print(f"{arguments[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
