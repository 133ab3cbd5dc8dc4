"""Writes doc/plots/cell_window.png: FG of one bit cell through an erase and a program pulse at three VPP levels.

Generator of the committed PNG. It runs plain ngspice on the kit's tt models with the compiled tunnelling model
(make osdi first), so the curve is a schematic figure at tt, 27 C.
"""

import os
import pathlib
import subprocess
import tempfile

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[2]
PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
LEVELS = [4.75, 5.0, 5.25]

DECK = """cell window curve
.lib {lib} tt
.include {bitcell}
.model fnt fn_tunnel area=0.063e-12
{cells}
.ic {ics}
.option chgtol=1e-18 abstol=1e-15 reltol=1e-4
.control
pre_osdi {osdi}
set num_threads=1
tran 10u 100.4m 0 20u
wrdata {out} {vectors}
.endc
.end
"""


def main():
    cells, ics, vectors = [], [], []
    for index, vpp in enumerate(LEVELS):
        # erase 50 ms (CG 0, TG VPP, SL 0), standby, program 50 ms (CG VPP, TG 0, SL at VDD as the power hold lifts it)
        cells.append(
            f"x{index} cg{index} tg{index} 0 0 fg{index} sl{index} 0 bitcell\n"
            f"vsl{index} sl{index} 0 pwl(0 0 50.29m 0 50.292m 1.8 100.31m 1.8 100.312m 0)\n"
            f"n{index} fg{index} tg{index} fnt\n"
            f"vtg{index} tg{index} 0 pwl(0 0 100u 0 102u {vpp} 50.1m {vpp} 50.102m 0)\n"
            f"vcg{index} cg{index} 0 pwl(0 0 50.3m 0 50.302m {vpp} 100.3m {vpp} 100.302m 0)"
        )
        ics.append(f"v(fg{index})=0")
        vectors.append(f"v(fg{index})")
    with tempfile.TemporaryDirectory() as folder:
        out = pathlib.Path(folder) / "fg.txt"
        deck = pathlib.Path(folder) / "cell.sp"
        deck.write_text(DECK.format(
            lib=PDK / "libs.tech" / "combined" / "sky130.lib.spice",
            bitcell=ROOT / "circuits" / "bitcell.spice",
            cells="\n".join(cells), ics=" ".join(ics),
            osdi=ROOT / "build" / "osdi" / "fn_tunnel.osdi", out=out, vectors=" ".join(vectors)))
        subprocess.run(["ngspice", "-b", str(deck)], check=True, capture_output=True, cwd=folder, timeout=600)
        rows = [list(map(float, line.split())) for line in out.read_text().splitlines() if line.strip()]

    fig, axis = plt.subplots(figsize=(6, 3.4), dpi=110)
    for index, vpp in enumerate(LEVELS):
        time_ms = [row[2 * index] * 1e3 for row in rows]
        fg = [row[2 * index + 1] for row in rows]
        axis.plot(time_ms, fg, label=f"VPP {vpp:.2f} V")
    axis.set_xlabel("time (ms)")
    axis.set_ylabel("FG (V)")
    axis.set_title("Erase 50 ms, then program 50 ms (schematic, tt, 27 C)")
    axis.grid(True, alpha=0.3)
    axis.legend(loc="upper right", fontsize=8)
    fig.tight_layout()
    fig.savefig(ROOT / "doc" / "plots" / "cell_window.png")


if __name__ == "__main__":
    main()
