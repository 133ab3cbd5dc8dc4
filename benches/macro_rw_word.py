"""Writes a copy of benches/macro_rw.sp that erases and programs another row with another word.

usage: python3 benches/macro_rw_word.py ROW WORD DECK      (WORD in hex, e.g. 6C39)
"""

import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
UNTOUCHED_ROW = 9
ROW, NEXT_ROW = 3, 4


def address_source(bit, row, next_row):
    """A_ROW bit from 30 us: the written row, the next row for 500 us after the program pulse, the written row again,
    then the untouched row from the second read on."""
    def level(r):
        return "{vdd}" if (r >> bit) & 1 else "0"

    points = ["0 0", f"30u 0", f"{{30u+tedge}} {level(row)}",
              f"{{t_row4}} {level(row)}", f"{{t_row4+tedge}} {level(next_row)}",
              f"{{t_row3}} {level(next_row)}", f"{{t_row3+tedge}} {level(row)}",
              f"{{t_clock+100*period}} {level(row)}", f"{{t_clock+100*period+tedge}} {level(UNTOUCHED_ROW)}"]
    return f"varow{bit} arow{bit}_src 0 pwl({' '.join(points)})"


def relocate(line, folder):
    """An include of the bench, named again from the folder that the copy is written to."""
    match = re.match(r"\.include (\S+)$", line)
    if not match:
        return line
    target = (ROOT / "benches" / match.group(1)).resolve()
    return f".include {os.path.relpath(target, folder)}"


def retarget(deck, row, word, folder):
    if not 0 <= row <= 15 or row == UNTOUCHED_ROW:
        raise ValueError(f"row {row} must be 0 to 15 and not the untouched row {UNTOUCHED_ROW}")
    if not 0 <= word <= 0xFFFF:
        raise ValueError(f"word {word:#x} does not fit 16 bits")
    next_row = (row + 1) % 16
    lines = deck.splitlines()
    out = []
    replaced = {"title": 0, "address": 0, "din": 0, "written": 0}
    skip_continuation = False
    for line in lines:
        if skip_continuation and line.startswith("+"):
            continue
        skip_continuation = False
        match = re.match(r"varow(\d) ", line)
        if match:
            out.append(address_source(int(match.group(1)), row, next_row))
            replaced["address"] += 1
            skip_continuation = True
            continue
        match = re.match(r"rdin(\d+) \S+ din\1 1k$", line)
        if match:
            bit = int(match.group(1))
            out.append(f"rdin{bit} {'din_one' if (word >> bit) & 1 else '0'} din{bit} 1k")
            replaced["din"] += 1
            continue
        if line.startswith("compose written values "):
            out.append("compose written values " + " ".join(str((word >> c) & 1) for c in range(16)))
            replaced["written"] += 1
            continue
        if not out:
            out.append(f"macro write and read-back: erase row {row}, program 0x{word:04X}, read it and the untouched "
                       f"row {UNTOUCHED_ROW} at 640 kb/s")
            replaced["title"] += 1
            continue
        line = line.replace(f".fg{ROW})", f".fg{row})").replace(f".fg{NEXT_ROW})", f".fg{next_row})")
        out.append(relocate(line, folder))
    wanted = {"title": 1, "address": 4, "din": 16, "written": 1}
    if replaced != wanted:
        raise ValueError(f"the bench has changed: replaced {replaced}, expected {wanted}")
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 4:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    output = pathlib.Path(argv[3]).resolve()
    try:
        text = retarget((ROOT / "benches" / "macro_rw.sp").read_text(), int(argv[1]), int(argv[2], 16), output.parent)
    except ValueError as error:
        print(f"macro_rw_word: {error}", file=sys.stderr)
        return 2
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
