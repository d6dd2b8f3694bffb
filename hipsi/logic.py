"""Controller benches in Icarus: python3 -m hipsi.logic."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / "hipsi_ctrl_cosim.sv", ROOT / "rtl" / "hipsi_ctrl.sv"]
BENCH = "hipsi_ctrl_tb"
RESET_TEST = "hipsi_ctrl_reset_tb"

# A normal run takes well under a minute; this only stops a simulator that hangs.
TIMEOUT = 900

SUMMARY = re.compile(r"checks = (\d+) failures = (\d+)")
UNKNOWN = re.compile(r"unknown_outputs = (\d+)")
INSTANTS = re.compile(r"instants = (\d+)")


class LogicError(Exception):
    """A bench that gives no figure: a missing tool, a compile error, a crash or an unreadable log."""


def tools(path=None):
    """Paths of iverilog and vvp, searched on path or on PATH."""
    found = [shutil.which(name, path=path) for name in ("iverilog", "vvp")]
    for name, where in zip(("iverilog", "vvp"), found):
        if where is None:
            raise LogicError(f"{name} is not on PATH")
    return found


def run(top, folder, iverilog, vvp, timeout=TIMEOUT):
    """Compiles one bench with the controller and returns its simulation log."""
    image = folder / f"{top}.vvp"
    compile_log = folder / f"{top}.compile.log"
    log = folder / f"{top}.log"
    command = [iverilog, "-g2012", "-o", str(image), "-s", top, str(ROOT / "tb" / f"{top}.sv")]
    command += [str(source) for source in RTL]
    print(f"logic: compiling {top}", file=sys.stderr)
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
        compile_log.write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise LogicError(f"{top} did not compile, see {compile_log}")

        print(f"logic: simulating {top}", file=sys.stderr)
        result = subprocess.run([vvp, "-n", str(image)], capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{top} ran past {timeout} s") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"{top} stopped with exit status {result.returncode}, see {log}")
    return result.stdout


def lines_of(text, top):
    """Stripped lines of a log that reached its end marker."""
    lines = [line.strip() for line in text.splitlines()]
    if f"end of {top}" not in lines:
        raise LogicError(f"{top} did not reach its end")
    return lines


def single(lines, pattern, key):
    """Numbers of the one line that starts with key and must match pattern exactly."""
    found = [line for line in lines if line.startswith(key)]
    if len(found) != 1:
        raise LogicError(f"expected one '{key}' line, found {len(found)}")
    match = pattern.fullmatch(found[0])
    if match is None:
        raise LogicError(f"unreadable line '{found[0]}'")
    return [int(number) for number in match.groups()]


def bench_figures(text):
    """Checks and failures of the self-checking bench, which must print one FAIL line a failure."""
    lines = lines_of(text, BENCH)
    checks, failures = single(lines, SUMMARY, "checks =")
    reported = sum(line.startswith("FAIL ") for line in lines)
    if reported != failures:
        raise LogicError(f"the bench counts {failures} failures but prints {reported} FAIL lines")
    if checks == 0 or failures > checks:
        raise LogicError(f"{failures} failures of {checks} checks")
    return {"checks": checks, "failures": failures}


def reset_figures(text):
    """Outputs that were unknown in the reset test, which prints one UNKNOWN line for each."""
    lines = lines_of(text, RESET_TEST)
    (instants,) = single(lines, INSTANTS, "instants =")
    (unknown,) = single(lines, UNKNOWN, "unknown_outputs =")
    reported = sum(line.startswith("UNKNOWN ") for line in lines)
    if reported != unknown:
        raise LogicError(f"the reset test counts {unknown} unknown outputs but prints {reported} UNKNOWN lines")
    if instants == 0:
        raise LogicError("the reset test sampled no instant")
    return {"unknown_outputs": unknown}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    try:
        folder.mkdir(parents=True, exist_ok=True)
        iverilog, vvp = tools()
        bench = bench_figures(run(BENCH, folder, iverilog, vvp))
        print(f"logic: {bench['failures']} of {bench['checks']} checks failed", file=sys.stderr)
        reset = reset_figures(run(RESET_TEST, folder, iverilog, vvp))
    except (OSError, LogicError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    print(f"failures = {bench['failures']}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
