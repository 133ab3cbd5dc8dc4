"""Parameters of the macro model from the block characterisation, its access time against the transistors, and the
unselected columns of the two decks against the extracted column."""

import argparse
import math
import pathlib
import re
import sys

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

BLOCK_FIGURES = ("v_pre_v", "v_trip_v", "iref_na", "leak_pa", "t_zero_ns")
READS = 4
READ_DECK = pathlib.Path(__file__).resolve().parent / "read_word.sp"

UNSELECTED = 15
SBL_NEIGHBOURS = ("csel", "cseln", "rbl", "vdd")  # sbl's other wire is lumped to vss
LOAD_TOLERANCE = 0.01
SELECT_GEOMETRY = ("w", "l", "ad", "as", "pd", "ps")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def figure(text, name):
    """The last value printed as 'name = number'; a missing or garbled figure is an error."""
    values = re.findall(r"^\s*" + re.escape(name) + r"\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if not values:
        raise ValueError(f"no figure {name}")
    value = float(values[-1])
    if not math.isfinite(value):
        raise ValueError(f"figure {name} is {values[-1]}")
    return value


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def device(fields):
    """A four-terminal device line: its model name and its numeric parameters."""
    parameters = {key: spice_number(value) for key, value in (item.split("=") for item in fields[6:] if "=" in item)}
    return {"model": fields[5], **parameters}


def column_load(netlist):
    """Wire that one extracted column puts on the macro's shared nets while it is not selected, in farads, and the
    geometry of its select pair (nMOS on csel, pMOS on cseln)."""
    body = re.search(r"^\.subckt\s+column\s.*?^\.ends", netlist, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not body:
        raise ValueError("no subcircuit column in the netlist")
    load = dict.fromkeys(SBL_NEIGHBOURS + ("vss", "rbl_wire", "sl"), 0.0)
    selects = {}
    for line in body.group(0).lower().splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].startswith("c") and len(fields) >= 4:
            ends, value = fields[1:3], spice_number(fields[3])
            if "sbl" in ends:
                other = ends[1] if ends[0] == "sbl" else ends[0]
                load[other if other in SBL_NEIGHBOURS else "vss"] += value
            elif "rbl" in ends:
                load["rbl_wire"] += value
            if "sl" in ends:
                load["sl"] += value
        elif fields[0].startswith("x") and len(fields) > 5 and fields[2] in ("csel", "cseln") and "sbl" in fields[1:4]:
            selects[fields[2]] = device(fields)
    if sorted(selects) != ["csel", "cseln"]:
        raise ValueError("the column has no select pair on csel and cseln")
    if load["sl"] <= 0 or load["rbl_wire"] <= 0:
        raise ValueError("the column has no extracted wire on SL or RBL")
    return load, selects


def deck_load(deck):
    """The unselected columns of a bench: its cothers_* capacitors in farads and its xothers_n and xothers_p."""
    load, selects = {}, {}
    for line in deck.lower().splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0].startswith("cothers_"):
            load[fields[0][len("cothers_"):]] = spice_number(fields[3])
        elif len(fields) > 5 and fields[0] in ("xothers_n", "xothers_p"):
            selects["csel" if fields[0] == "xothers_n" else "cseln"] = device(fields)
    return load, selects


def check_load(netlist, decks):
    """Every deck's unselected columns must be fifteen extracted columns: each capacitor within 1 %, and the select
    pair with the extracted geometry and m=15."""
    column, column_selects = column_load(netlist)
    problems = []
    for name, text in decks:
        load, selects = deck_load(text)
        for key, value in column.items():
            expected = UNSELECTED * value
            if key not in load:
                problems.append(f"{name}: no cothers_{key}")
            elif abs(load[key] - expected) > LOAD_TOLERANCE * expected:
                problems.append(f"{name}: cothers_{key} is {load[key] * 1e15:.5g} fF, fifteen extracted columns give "
                                f"{expected * 1e15:.5g} fF")
        for gate, geometry in column_selects.items():
            select = selects.get(gate)
            if select is None:
                problems.append(f"{name}: no select device on {gate}_off")
                continue
            if select["model"] != geometry["model"]:
                problems.append(f"{name}: the select device on {gate}_off is {select['model']}, the extracted column's "
                                f"{geometry['model']}")
            if select.get("m") != UNSELECTED:
                problems.append(f"{name}: the select device on {gate}_off is not m={UNSELECTED}")
            for key in SELECT_GEOMETRY:
                if key not in select or abs(select[key] - geometry[key]) > 1e-6 * max(1.0, abs(geometry[key])):
                    problems.append(f"{name}: the select device on {gate}_off has {key}={select.get(key)}, the "
                                    f"extracted column {geometry.get(key)}")
    if problems:
        raise ValueError("unselected columns differ from the extraction:\n  " + "\n  ".join(problems))
    return "\n".join(f"unselected_{key}_ff = {UNSELECTED * value * 1e15:.5g}" for key, value in column.items())


def ion_curve(text):
    points = [(float(fg), float(ion)) for fg, ion in re.findall(r"^ion_curve (\S+) (\S+)\s*$", text, re.MULTILINE)]
    if len(points) < 10:
        raise ValueError(f"cell current curve has {len(points)} points")
    return np.array(points)


def ekv(fg, ion_is, ion_vt, ion_n, temp_c):
    thermal = BOLTZMANN * (temp_c + 273.15) / CHARGE
    return ion_is * np.log1p(np.exp((fg - ion_vt) / (2 * ion_n * thermal))) ** 2


def fit_ekv(points, temp_c, floor=1e-12):
    """Least squares on log current over a grid of threshold and slope factor, with the scale solved in closed form.

    Points under the floor (leakage of the deselected cells and the measurement's own offset) are left out.
    """
    fg, ion = points[:, 0], points[:, 1]
    keep = ion > floor
    if keep.sum() < 5:
        raise ValueError("fewer than five points of cell current above the floor")
    fg, log_ion = fg[keep], np.log(ion[keep])
    thresholds = np.arange(-0.5, 1.5, 0.002)
    best = None
    for ion_n in np.arange(1.0, 2.5, 0.01):
        shape = np.log(ekv(fg[None, :], 1.0, thresholds[:, None], ion_n, temp_c))
        log_scale = np.mean(log_ion[None, :] - shape, axis=1)
        error = np.sum((log_ion[None, :] - shape - log_scale[:, None]) ** 2, axis=1)
        index = int(np.argmin(error))
        if best is None or error[index] < best[0]:
            best = (error[index], math.exp(log_scale[index]), thresholds[index], ion_n)
    return best[1], best[2], best[3]


def decision(text, cell_na, iref, leak):
    """Charge from the precharge level to the trip, and the delay from there to DOUT, fitted by least squares to the
    four driven-gate reads: t = charge / (Ion + leakage - Iref) + delay. cell_na gives the cell's current in nA at a
    driven floating-gate level; iref and leak (one deselected cell) are in nA."""
    readsyn = figure(text, "readsyn_ns")
    reads = [(figure(text, f"fg_drive_v_{k}"), figure(text, f"t_one_ns_{k}")) for k in range(1, READS + 1)]
    # a read that resolves after ReadSyn's fall is a '0', and its DOUT edge belongs to a later frame
    reads = [(cell_na(level) + 15 * leak - iref, time) for level, time in reads if 0 < time < readsyn]
    if len(reads) < 2 or min(net for net, _ in reads) <= 0:
        raise ValueError("fewer than two driven reads resolved within ReadSyn above the reference current")
    nets, times = np.array(reads).T
    charge, delay = np.polyfit(1 / nets, times, 1)
    swing = figure(text, "v_pre_v") - figure(text, "v_trip_v")
    if charge <= 0 or swing <= 0:
        raise ValueError(f"no charge to the trip (charge {charge:.3g} nA ns, swing {swing:.3g} V)")
    return charge * 1e-3 / swing, delay  # nA ns is 1e-18 C


def stored_levels(deck=READ_DECK):
    match = re.search(r"^\.param erased=(\S+) programmed=(\S+)\s*$", deck.read_text(), re.MULTILINE)
    if not match:
        raise ValueError(f"no stored levels in {deck.name}")
    return float(match.group(1)), float(match.group(2))


def fit(log_path, temp_c, window=0.2):
    """Model parameters at one corner. The cell current is fitted within the window around the erased level, where
    the read decides, after the leakage of the fifteen deselected cells that share the sweep is taken off. The
    sweep drives FG; in a read the stored FG rises by the coupling of the word line and the bitline, so the
    threshold passed to the model is referred to the stored level."""
    text = pathlib.Path(log_path).read_text()
    erased, programmed = stored_levels()
    iref = figure(text, "iref_na")
    leak = figure(text, "leak_pa") * 1e-3  # nA
    points = ion_curve(text)
    points[:, 1] -= 15 * leak * 1e-9
    near = points[np.abs(points[:, 0] - erased) <= window + 1e-9]
    ion_is, driven_vt, ion_n = fit_ekv(near, temp_c)
    boost = figure(text, "fg_boost_v")
    ion_vt = driven_vt - boost
    lines = [f"ion_is_na = {ion_is * 1e9:.6g}", f"ion_vt_v = {ion_vt:.4f}", f"ion_n = {ion_n:.3f}",
             f"fg_boost_v = {boost:.4g}"]
    lines += [f"{name} = {figure(text, name):.6g}" for name in BLOCK_FIGURES]
    if not 0 < figure(text, "t_zero_ns") < figure(text, "readsyn_ns"):
        raise ValueError("the '0' after a '1' did not fall within ReadSyn")
    c_sbl_ff, t_decision_ns = decision(text, lambda level: ekv(level, ion_is, driven_vt, ion_n, temp_c) * 1e9,
                                       iref, leak)
    lines += [f"c_sbl_ff = {c_sbl_ff:.6g}", f"t_decision_ns = {t_decision_ns:.6g}"]
    lines += [f"fg_erased = {erased}", f"fg_programmed = {programmed}"]
    positive = np.maximum(points[:, 1], 1e-18)
    at_erased = math.exp(np.interp(erased + boost, points[:, 0], np.log(positive)))
    lines.append(f"ion_erased_na = {at_erased * 1e9:.6g}")
    ion_read = ekv(erased, ion_is, ion_vt, ion_n, temp_c) * 1e9
    lines.append(f"ion_fit_erased_na = {ion_read:.6g}")
    ratio = min(ion_read / iref, iref / (16 * leak)) if iref > 0 else 0.0
    lines.append(f"model_ratio = {ratio:.4g}")
    return "\n".join(lines)


def compare(read_path, model_path):
    read = pathlib.Path(read_path).read_text()
    model = pathlib.Path(model_path).read_text()
    transistor_access = figure(read, "access_ns")
    transistor_errors = figure(read, "bit_errors")
    model_access = figure(model, "model_access_ns")
    model_errors = figure(model, "model_bit_errors")
    if transistor_access <= 0:
        raise ValueError("the transistor read measured no access")
    error = 100 * abs(model_access - transistor_access) / transistor_access
    return "\n".join([
        f"transistor_access_ns = {transistor_access:.4g}",
        f"transistor_bit_errors = {transistor_errors:.0f}",
        f"model_access_ns = {model_access:.4g}",
        f"model_bit_errors = {model_errors:.0f}",
        f"access_error_pct = {error:.3g}",
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    fit_command = commands.add_parser("fit")
    fit_command.add_argument("log")
    fit_command.add_argument("--temp", type=float, required=True)
    compare_command = commands.add_parser("compare")
    compare_command.add_argument("read_log")
    compare_command.add_argument("model_log")
    load_command = commands.add_parser("check-load")
    load_command.add_argument("netlist")
    load_command.add_argument("decks", nargs="+")
    args = parser.parse_args(argv)
    try:
        if args.command == "fit":
            print(fit(args.log, args.temp))
        elif args.command == "check-load":
            decks = [(pathlib.Path(deck).name, pathlib.Path(deck).read_text()) for deck in args.decks]
            print(check_load(pathlib.Path(args.netlist).read_text(), decks))
        else:
            print(compare(args.read_log, args.model_log))
    except (OSError, ValueError) as failure:
        print(f"model_match: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
