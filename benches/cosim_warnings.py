import math
import os
import pathlib
import re
import sys

# Every message of an XSPICE code-model instance counts: d_cosim and the bridges print only when something went wrong.
INSTANCE_MESSAGE = re.compile(r"^\s*Instance:\s*\S+\s+Message:")
SHIM_MESSAGE = re.compile(
    r"time reversal|Icarus shim|VVP simulation|Cannot open shared library|failed to load simulation|"
    r"simulated event is in the past|output in the past|behind vtime|Event queue overflow",
    re.IGNORECASE,
)


def count_warnings(text, figure):
    """Co-simulation warnings in a finished run's log; the deck's last figure proves that it finished."""
    ending = re.search(rf"^{re.escape(figure)}\s*=\s*(\S+)\s*$", text, re.M)
    if not ending:
        raise ValueError(f"no '{figure} = ...' line, so the run did not finish")
    try:
        value = float(ending.group(1))
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise ValueError(f"'{figure}' is not a number: {ending.group(1)}")
    return sum(1 for line in text.splitlines() if INSTANCE_MESSAGE.search(line) or SHIM_MESSAGE.search(line))


def main(argv):
    if len(argv) != 2:
        print("usage: cosim_warnings.py FIGURE", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("cosim_warnings: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    log = pathlib.Path(folder) / "run.log"
    try:
        count = count_warnings(log.read_text(), argv[1])
    except (OSError, UnicodeDecodeError, ValueError) as error:
        print(f"cosim_warnings: {log}: {error}", file=sys.stderr)
        return 2
    print(f"cosim_warnings = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
