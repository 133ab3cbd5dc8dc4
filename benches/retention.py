import argparse
import bisect
import math
import os
import pathlib
import re
import resource
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests"))
from fn_reference import fn_current  # noqa: E402

YEAR = 365.25 * 24 * 3600
DAY = 24 * 3600
TIMES = {"1m": YEAR / 12, "1y": YEAR, "10y": 10 * YEAR}
LEVELS = {"erased": 0.990, "programmed": 0.135}
CORNERS = ["tt", "ss", "ff", "sf", "fs"]
TEMPERATURES = [0, 27, 70]
GRID = [round(-0.5 + 0.025 * k, 3) for k in range(73)]
EPSILON_0 = 8.8541878128e-12

# OXIDES ON THE FLOATING GATE
# Cc and Ct are thin-oxide pfet_01v8 gates over their own wells, with source, drain and well tied to CG and TG.
# Mr's 11.6 nm gate sees the FG level against its channel and passes nothing measurable.
CAPACITORS = {"Cc": (1.26e-6, 0.84e-6), "Ct": (0.42e-6, 0.15e-6)}
READOUT = ("Mr", 0.84e-6 * 0.50e-6, 11.6e-9)
MODEL_KEYS = ("toxe", "epsrox", "cgso", "cgsl", "cf", "dwc")


class DeckError(Exception):
    pass


# DECK OUTPUT
def parse_deck(text):
    """Points per temperature as {T: [(V, C_total, {device: (qg, cgso, cgdo)})]} and each device's model values."""
    points = {}
    for line in text.splitlines():
        if not line.startswith("point "):
            continue
        fields = line.split()
        if len(fields) != 10:
            raise DeckError(f"garbled point line: {line!r}")
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise DeckError(f"garbled point line: {line!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise DeckError(f"point line is not finite: {line!r}")
        temperature = int(round(values[0]))
        devices = {"Cc": tuple(values[3:6]), "Ct": tuple(values[6:9])}
        points.setdefault(temperature, []).append((round(values[1], 3), values[2], devices))

    for temperature in TEMPERATURES:
        levels = [point[0] for point in points.get(temperature, [])]
        if levels != GRID:
            raise DeckError(f"the sweep at {temperature} C has {len(levels)} of its {len(GRID)} levels, "
                            f"or is out of order")
        if any(point[1] <= 0 for point in points[temperature]):
            raise DeckError(f"a capacitance at {temperature} C is not positive")

    models = {}
    device = None
    for line in text.splitlines():
        marker = re.match(r"^device (\S+)$", line)
        if marker:
            device = marker.group(1)
            models[device] = {}
            continue
        value = re.match(r"^\s+(\w+)\s+(\S+)\s*$", line)
        if device and value and value.group(1) in MODEL_KEYS:
            models[device][value.group(1)] = float(value.group(2))
    for name in CAPACITORS:
        missing = [key for key in MODEL_KEYS if key not in models.get(name, {})]
        if missing:
            raise DeckError(f"no {', '.join(missing)} for {name} in the deck's output")
    return points, models


# OXIDE REGIONS
# Each capacitor's gate charge is split the way BSIM4 builds it, and each part tunnels through the oxide under it:
#   channel        intrinsic charge (ngspice's qg, sign flipped for the pMOS) over the drawn W L
#   overlap        the bias-independent CGSO term over the heavily doped extension, whose oxide sees FG against
#                  the diffusion
#   LDD overlap    the CGSL term over the lightly doped extension, which depletes as FG rises
#   fringe         CF, through the spacer and not through the gate oxide, so it is left out
def oxide_regions(points, models):
    """Oxide regions of the FG as (name, area, tox, [Vox at each grid level])."""
    levels = [point[0] for point in points]
    regions = []
    for name, (width, length) in CAPACITORS.items():
        model = models[name]
        cox = model["epsrox"] * EPSILON_0 / model["toxe"]
        width_cv = width - 2 * model["dwc"]
        fixed = (model["cgso"] + model["cf"]) * width_cv
        ldd_full = model["cgsl"] * width_cv

        channel = [-point[2][name][0] / (cox * width * length) for point in points]
        ldd_capacitance = []
        for level, (_, _, devices) in zip(levels, points):
            _, cgso, cgdo = devices[name]
            part = (cgso + cgdo) / 2 - fixed
            if part < -1e-3 * fixed or part > ldd_full * 1.001:
                raise DeckError(f"{name}'s overlap capacitance at {level} V does not fit CGSO, CGSL and CF "
                                f"({cgso:.4e} F against {fixed:.4e} F plus up to {ldd_full:.4e} F)")
            ldd_capacitance.append(2 * part)

        # LDD charge from zero bias, where BSIM4 puts no overlap charge
        zero = levels.index(0.0)
        ldd_charge = [0.0] * len(levels)
        for k in range(zero + 1, len(levels)):
            step = levels[k] - levels[k - 1]
            ldd_charge[k] = ldd_charge[k - 1] + step * (ldd_capacitance[k] + ldd_capacitance[k - 1]) / 2
        for k in range(zero - 1, -1, -1):
            step = levels[k + 1] - levels[k]
            ldd_charge[k] = ldd_charge[k + 1] - step * (ldd_capacitance[k] + ldd_capacitance[k + 1]) / 2

        regions.append((f"{name}_channel", width * length, model["toxe"], channel))
        regions.append((f"{name}_overlap", 2 * model["cgso"] * width_cv / cox, model["toxe"], list(levels)))
        regions.append((f"{name}_ldd", 2 * ldd_full / cox, model["toxe"],
                        [charge / (2 * ldd_full) for charge in ldd_charge]))
    regions.append((READOUT[0], READOUT[1], READOUT[2], list(levels)))
    return regions


class Table:
    def __init__(self, xs, ys):
        self.xs, self.ys = xs, ys

    def __call__(self, x):
        xs, ys = self.xs, self.ys
        if x < xs[0] or x > xs[-1]:
            raise DeckError(f"FG level {x:.4f} V is outside the swept range")
        k = min(max(bisect.bisect_right(xs, x), 1), len(xs) - 1)
        return ys[k - 1] + (ys[k] - ys[k - 1]) * (x - xs[k - 1]) / (xs[k] - xs[k - 1])


def leakage_parts(regions, levels):
    tables = [(name, area, tox, Table(levels, vox)) for name, area, tox, vox in regions]

    def parts(v):
        return [(name, vox(v), fn_current(vox(v), area, tox)) for name, area, tox, vox in tables]
    return parts


# DECAY
# dV/dt = -I(V)/C(V) has no explicit time, so the time to leak from V0 to V is the integral of C/I over V. It is
# summed on a fine grid from the start level in the direction the current drives it, and stops where the current
# changes sign, which is the level the FG settles at.
def decay(capacitance, leak, v_start, times, thresholds=(), dv=5e-5):
    """(levels at the given times, times at which the given levels are crossed, or None)."""
    current = leak(v_start)
    found, crossed = {}, {}
    if current == 0.0:
        return {t: v_start for t in times}, {level: None for level in thresholds}
    direction = -1.0 if current > 0 else 1.0
    pending = sorted(times)
    ahead = sorted((level for level in thresholds if (level - v_start) * direction > 0), key=lambda x: x * direction)
    elapsed, v = 0.0, v_start
    while pending or ahead:
        middle = v + direction * dv / 2
        current = leak(middle)
        if current * direction >= 0:
            break
        step_time = capacitance(middle) * dv / abs(current)
        while pending and elapsed + step_time >= pending[0]:
            t = pending.pop(0)
            found[t] = v + direction * dv * (t - elapsed) / step_time
        while ahead and (v + direction * dv - ahead[0]) * direction >= 0:
            level = ahead.pop(0)
            crossed[level] = elapsed + step_time * abs(level - v) / dv
        elapsed += step_time
        v += direction * dv
        if not pending and not ahead:
            break
    for t in pending:
        found[t] = v
    for level in thresholds:
        crossed.setdefault(level, None)
    return found, crossed


def run_deck(corner, folder):
    pdk = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
    deck = (ROOT / "benches" / "retention.sp").read_text().splitlines()
    header = [
        deck[0],
        f".lib {pdk / 'libs.tech' / 'combined' / 'sky130.lib.spice'} {corner}",
        f".include {ROOT / 'circuits' / 'bitcell.spice'}",
    ]
    body = [line for line in deck[1:] if not line.startswith(".include")]
    path = pathlib.Path(folder) / f"retention_{corner}.sp"
    path.write_text("\n".join(header + body) + "\n")
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder, timeout=600)
    if result.returncode != 0:
        raise DeckError(f"ngspice failed at {corner}:\n{result.stdout[-2000:]}{result.stderr}")
    return parse_deck(result.stdout)


# PROGRAM INHIBIT
# One '1' bit of the programmed row through one program pulse as the macro drives it: SL to VDD, then CG to VPP
# and TG to VPP/2 for t_P. FG is read in standby before and after, from the erased level and from the level crept
# over ten writes (cell_window at tt).
INHIBIT = """program inhibit of one erased bit
.lib {lib} {corner}
.temp {temperature}
.include {bitcell}
.model fnt fn_tunnel area=0.063e-12
{cells}
.option chgtol=1e-18 abstol=1e-15 reltol=1e-4
.control
pre_osdi {osdi}
set num_threads=1
tran 1u 50.6m 0 20u
{measures}
.endc
.end
"""
INHIBIT_STARTS = {"erased": 0.990, "crept": 1.281}
INHIBIT_VPP = [5.0, 5.25]


def inhibit_disturb(corner, temperature, folder):
    pdk = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
    osdi = ROOT / "build" / "osdi" / "fn_tunnel.osdi"
    if not osdi.exists():
        sys.exit(f"{osdi} is missing: run make osdi first")
    cells, measures = [], []
    for start_name, v_start in INHIBIT_STARTS.items():
        for vpp in INHIBIT_VPP:
            name = f"{start_name}_{int(round(vpp * 100))}"
            cells.append(
                f"x{name} cg{name} tg{name} 0 0 fg{name} sl{name} 0 bitcell\n"
                f"n{name} fg{name} tg{name} fnt\n"
                f"vsl{name} sl{name} 0 pwl(0 0 0.2m 0 0.202m 1.8 50.31m 1.8 50.312m 0)\n"
                f"vcg{name} cg{name} 0 pwl(0 0 0.3m 0 0.302m {vpp} 50.3m {vpp} 50.302m 0)\n"
                f"vtg{name} tg{name} 0 pwl(0 0 0.3m 0 0.302m {vpp / 2} 50.3m {vpp / 2} 50.302m 0)\n"
                f".ic v(fg{name})={v_start}")
            measures.append(f"meas tran before_{name} find v(fg{name}) at=0.1m\n"
                            f"meas tran after_{name} find v(fg{name}) at=50.5m\n"
                            f"let shift_{name} = 1000 * (after_{name} - before_{name})\n"
                            f'echo "inhibit_{name}_mv = $&shift_{name}"')
    path = pathlib.Path(folder) / f"inhibit_{corner}_{temperature}.sp"
    path.write_text(INHIBIT.format(lib=pdk / "libs.tech" / "combined" / "sky130.lib.spice", corner=corner,
                                   temperature=temperature, bitcell=ROOT / "circuits" / "bitcell.spice",
                                   cells="\n".join(cells), osdi=osdi, measures="\n".join(measures)))
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder, timeout=600)
    shifts = re.findall(r"^(inhibit_\S+_mv) = (\S+)$", result.stdout, re.M)
    if result.returncode != 0 or len(shifts) != len(cells):
        sys.exit(f"the program inhibit run failed:\n{result.stdout[-2000:]}{result.stderr}")
    return [(name, float(value)) for name, value in shifts]


def report(corner, temperature, points, models, thresholds, summary):
    levels = [point[0] for point in points]
    capacitance = Table(levels, [point[1] for point in points])
    parts = leakage_parts(oxide_regions(points, models), levels)

    def leak(v):
        return sum(current for _, _, current in parts(v))

    tag = f"{corner}_{temperature}c"
    for name, v_start in LEVELS.items():
        start = parts(v_start)
        total = sum(current for _, _, current in start)
        print(f"{name}_{tag}_c_total_ff = {capacitance(v_start) * 1e15:.3f}")
        print(f"{name}_{tag}_leak_a = {total:.3e}")
        for region, vox, current in start:
            print(f"{name}_{tag}_vox_{region.lower()}_v = {vox:.4f}")
            print(f"{name}_{tag}_leak_{region.lower()}_a = {current:.3e}")
        found, crossed = decay(capacitance, leak, v_start, list(TIMES.values()),
                               thresholds if name == "erased" else ())
        for label, t in TIMES.items():
            print(f"{name}_{tag}_fg_{label}_v = {found[t]:.4f}")
            summary[(name, label, corner, temperature)] = found[t]
        for level, t in crossed.items():
            days = "never" if t is None else f"{t / DAY:.1f}"
            print(f"{name}_{tag}_days_to_{int(round(level * 1000)):04d}mv = {days}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", action="append", choices=CORNERS,
                        help="process corner, repeatable (default: all five)")
    parser.add_argument("--threshold", type=float, action="append", default=[],
                        help="erased level in V whose crossing time is printed, repeatable")
    parser.add_argument("--no-inhibit", action="store_true", help="leave out the program inhibit run")
    args = parser.parse_args()
    corners = args.corner or CORNERS

    summary = {}
    with tempfile.TemporaryDirectory() as folder:
        for corner in corners:
            try:
                points, models = run_deck(corner, folder)
                print(f"# {corner}: Cc toxe {models['Cc']['toxe']:.3e} m, cgso {models['Cc']['cgso']:.4e} F/m, "
                      f"cgsl {models['Cc']['cgsl']:.4e} F/m, cf {models['Cc']['cf']:.4e} F/m")
                for temperature in TEMPERATURES:
                    report(corner, temperature, points[temperature], models, args.threshold, summary)
            except DeckError as error:
                sys.exit(f"retention at {corner}: {error}")

        if not args.no_inhibit:
            for name, value in inhibit_disturb("tt", 27, folder):
                print(f"{name} = {value:.3f}")

    # READ DISTURB
    # A read lifts the word line and the bitline but leaves CG and TG at VSS, so the thin oxides see what they see in
    # standby. Only Mr's thick oxide changes, and its largest FG-to-channel voltage is bounded by the erased level
    # plus the bitline's VDD.
    print(f"mr_oxide_read_leak_a = {fn_current(1.3 + 1.95, READOUT[1], READOUT[2]):.3e}")

    # TEN-YEAR LEVELS AT 70 C
    for corner in corners:
        for name in LEVELS:
            print(f"{name}_10y_70c_{corner} = {summary[(name, '10y', corner, 70)]:.4f}")
    lowest = min((value, corner, t) for (name, label, corner, t), value in summary.items()
                 if name == "erased" and label == "10y")
    highest = max((value, corner, t) for (name, label, corner, t), value in summary.items()
                  if name == "programmed" and label == "10y")
    print(f"erased_10y_lowest = {lowest[0]:.4f}  # {lowest[1]}, {lowest[2]} C")
    print(f"programmed_10y_highest = {highest[0]:.4f}  # {highest[1]}, {highest[2]} C")

    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime:.1f}")


if __name__ == "__main__":
    main()
