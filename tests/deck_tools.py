"""Pieces that the measurement tests share: a block cut from a bench, PWL text and one ngspice run."""

import re
import shutil
import subprocess


def deck_block(bench, first, last):
    """The lines of a bench from the one holding first to the end of the one holding last."""
    text = bench.read_text()
    start = text.index(first)
    end = text.index(last, start) + len(last)
    return text[start:end]


def pwl(points):
    return " ".join(f"{t:.12g} {v:g}" for t, v in points)


def run_ngspice(tmp_path, deck, timeout=120):
    """Runs deck in ngspice; returns the exit code, all output and every 'name = value' line as text."""
    assert shutil.which("ngspice"), "ngspice is not installed"
    path = tmp_path / "deck.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path,
                            timeout=timeout)
    out = result.stdout + result.stderr
    return result.returncode, out, dict(re.findall(r"^(\w+) = (\S+)", out, re.M))
