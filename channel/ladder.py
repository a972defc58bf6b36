#!/usr/bin/env python3
import argparse
import math
import os
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, least_squares, nnls

# GEOMETRY
LENGTH = 15e-3                     # m
SECTIONS = 30                      # 0.5 mm, about 3.3 ps each
SECTION = LENGTH / SECTIONS

# TARGETS AT THE REFERENCE FREQUENCY
F_REFERENCE = 6e9
Z_ODD = 50.0                       # ohm, 100 ohm differential
DELAY = 6.5e-9                     # s/m
K_PAIR_L = 0.16                    # inside a pair
K_PAIR_C = 0.14
K_NEIGHBOUR_L = 0.06               # facing conductors of neighbouring pairs
K_NEIGHBOUR_C = 0.035

# LOSS
R_DC = 1000.0                      # ohm/m
R_REFERENCE = 4567.0               # ohm/m at 6 GHz, from --tune for SDD21 = -6.0 dB
TAN_DELTA = 0.015
SKIN_BAND = (0.3e9, 30e9)
DIELECTRIC_CORNERS = (2e9, 20e9)
LOSS_FACTOR_9DB = 1.537            # from --tune, scales R and G for SDD21 = -9.0 dB

Z_PORT = 50.0
NGSPICE = os.environ.get("NGSPICE", "ngspice")


# LADDER VALUES

@dataclass
class Ladder:
    conductors: list               # names, neighbours adjacent in the list
    l_main: float                  # H/m, coupled by K
    k_mutual: dict                 # (i, j) -> coupling factor of the main inductors
    skin: list                     # (R ohm/m, tau s) parallel R-L branches
    c_ground: float                # F/m, lossless part
    dielectric: list               # (C F/m, tau s) series R-C branches to ground
    c_mutual: dict                 # (i, j) -> F/m


def conductor_names(pairs):
    if pairs == 1:
        return ["p", "n"]
    return [f"{pair}{side}" for pair in range(1, pairs + 1) for side in "pn"]


def coupled_pairs(pairs):
    inside = [(2 * pair, 2 * pair + 1) for pair in range(pairs)]
    facing = [(2 * pair + 1, 2 * pair + 2) for pair in range(pairs - 1)]
    return inside, facing


def skin_target(frequency, r_reference):
    return np.sqrt(R_DC**2 + (r_reference**2 - R_DC**2) * frequency / F_REFERENCE)


def skin_impedance(skin, omega):
    admittance = sum(1.0 / (r * (1 + 1j * omega * tau)) for r, tau in skin)
    return 1.0 / admittance


def fit_skin(r_reference):
    frequency = np.geomspace(*SKIN_BAND, 100)
    omega = 2 * np.pi * frequency
    target = skin_target(frequency, r_reference)
    corners = np.geomspace(*SKIN_BAND, 3)

    def unpack(x):
        return [(math.exp(a), math.exp(b)) for a, b in zip(x[:3], x[3:])]

    def residual(x):
        skin = unpack(x)
        dc = 1.0 / sum(1.0 / r for r, _ in skin)
        error = np.log(skin_impedance(skin, omega).real / target)
        return np.append(error, 10 * math.log(dc / R_DC))

    start = np.concatenate([np.log(R_DC * np.array([1.4, 5.0, 12.0])), np.log(1 / (2 * np.pi * corners))])
    return unpack(least_squares(residual, start, xtol=1e-12, ftol=1e-12).x)


def dielectric_admittance(dielectric, omega):
    return sum(1j * omega * c / (1 + 1j * omega * tau) for c, tau in dielectric)


def fit_dielectric(c_ground):
    frequency = np.geomspace(*SKIN_BAND, 100)
    omega = 2 * np.pi * frequency
    taus = 1 / (2 * np.pi * np.array(DIELECTRIC_CORNERS))
    target = omega * c_ground * TAN_DELTA
    basis = np.array([omega**2 * tau / (1 + (omega * tau) ** 2) for tau in taus]).T
    weights, _ = nnls(basis / target[:, None], np.ones_like(target))
    return list(zip(weights, taus))


def build_ladder(pairs, loss_scale=1.0, r_reference=R_REFERENCE):
    omega = 2 * np.pi * F_REFERENCE

    # odd mode of one pair sets L and C
    l_odd = Z_ODD * DELAY
    c_odd = DELAY / Z_ODD
    l_self = l_odd / (1 - K_PAIR_L)
    c_ground = c_odd / (1 + 2 * K_PAIR_C / (1 - K_PAIR_C))
    c_pair = c_ground * K_PAIR_C / (1 - K_PAIR_C)
    c_neighbour = c_ground * K_NEIGHBOUR_C / (1 - K_NEIGHBOUR_C)

    # R and G scale together, the reactive parts at 6 GHz stay put
    skin = [(r * loss_scale, tau) for r, tau in fit_skin(r_reference)]
    dielectric = [(c * loss_scale, tau) for c, tau in fit_dielectric(c_ground)]
    l_internal = skin_impedance(skin, omega).imag / omega
    c_dispersive = dielectric_admittance(dielectric, omega).imag / omega
    l_main = l_self - l_internal

    inside, facing = coupled_pairs(pairs)
    k_mutual = {pair: K_PAIR_L * l_self / l_main for pair in inside}
    k_mutual.update({pair: K_NEIGHBOUR_L * l_self / l_main for pair in facing})
    c_mutual = {pair: c_pair for pair in inside}
    c_mutual.update({pair: c_neighbour for pair in facing})
    return Ladder(conductor_names(pairs), l_main, k_mutual, skin, c_ground - c_dispersive, dielectric, c_mutual)


# FREQUENCY-DOMAIN MODEL OF THE NETLIST

def section_matrices(ladder, omega):
    count = len(ladder.conductors)
    inductance = np.eye(count) * ladder.l_main
    for (i, j), k in ladder.k_mutual.items():
        inductance[i, j] = inductance[j, i] = k * ladder.l_main
    capacitance = np.eye(count) * ladder.c_ground
    for (i, j), c in ladder.c_mutual.items():
        capacitance[i, j] = capacitance[j, i] = -c
        capacitance[i, i] += c
        capacitance[j, j] += c
    w = omega[:, None, None]
    eye = np.eye(count)
    series = (1j * w * inductance + skin_impedance(ladder.skin, w) * eye) * SECTION
    shunt = (1j * w * capacitance + dielectric_admittance(ladder.dielectric, w) * eye) * SECTION
    return series, shunt


def s_parameters(ladder, frequency):
    """Ports are the near ends of every conductor, then the far ends."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    series, shunt = section_matrices(ladder, omega)
    count = series.shape[-1]
    eye = np.broadcast_to(np.eye(count), series.shape)
    zero = np.zeros_like(series)
    series_abcd = np.block([[eye, series], [zero, eye]])
    shunt_abcd = np.block([[eye, zero], [shunt, eye]])
    half_abcd = np.block([[eye, zero], [shunt / 2, eye]])

    abcd = half_abcd
    for index in range(SECTIONS):
        abcd = abcd @ series_abcd
        abcd = abcd @ (shunt_abcd if index < SECTIONS - 1 else half_abcd)

    a, b = abcd[:, :count, :count], abcd[:, :count, count:]
    c, d = abcd[:, count:, :count], abcd[:, count:, count:]
    b_inverse = np.linalg.inv(b)
    admittance = np.block([[d @ b_inverse, c - d @ b_inverse @ a], [-b_inverse, b_inverse @ a]])
    identity = np.eye(2 * count)
    return np.linalg.solve(identity + Z_PORT * admittance, identity - Z_PORT * admittance)


def differential(s, out_pair, in_pair):
    """Mixed-mode transfer between two (positive, negative) port pairs."""
    (op, on), (ip, in_) = out_pair, in_pair
    return 0.5 * (s[:, op, ip] - s[:, op, in_] - s[:, on, ip] + s[:, on, in_])


def victim_ports(pairs):
    count = 2 * pairs
    pair = pairs // 2
    return (2 * pair, 2 * pair + 1), (count + 2 * pair, count + 2 * pair + 1)


def sdd21_model(ladder, frequency):
    near, far = victim_ports(len(ladder.conductors) // 2)
    return differential(s_parameters(ladder, frequency), far, near)


def loss_db(ladder, frequency=F_REFERENCE):
    return -20 * np.log10(abs(sdd21_model(ladder, [frequency])[0]))


def tune():
    r_reference = brentq(lambda r: loss_db(build_ladder(3, 1.0, r)) - 6.0, R_DC * 1.5, R_DC * 30, xtol=1e-3)
    factor = brentq(lambda s: loss_db(build_ladder(3, s, r_reference)) - 9.0, 1.0, 3.0, xtol=1e-6)
    return r_reference, factor


def modal_figures(ladder):
    """Odd and even mode impedance (ohm) and phase delay (s/m) of the first pair at 6 GHz, neighbours left out."""
    omega = 2 * np.pi * F_REFERENCE
    series, shunt = section_matrices(ladder, np.array([omega]))
    series, shunt = series[0, :2, :2] / SECTION, shunt[0, :2, :2] / SECTION
    figures = {}
    for mode, sign in (("odd", -1), ("even", 1)):
        z = series[0, 0] + sign * series[0, 1]
        y = shunt[0, 0] + sign * shunt[0, 1]
        gamma = np.sqrt(z * y)
        figures[mode] = (abs(np.sqrt(z / y)), gamma.imag / omega)
    return figures


# NETLIST

def number(value):
    return f"{value:.6g}"


def write_subckt(ladder, name):
    names = ladder.conductors
    ports = [f"n{c}" for c in names] + [f"f{c}" for c in names]

    def node(conductor, index):
        if index == 0:
            return f"n{conductor}"
        if index == SECTIONS:
            return f"f{conductor}"
        return f"x{conductor}_{index}"

    lines = [
        "* Generated by channel/ladder.py, do not edit by hand.",
        f".subckt {name} {' '.join(ports)}",
    ]
    for index in range(SECTIONS + 1):
        scale = 0.5 if index in (0, SECTIONS) else 1.0
        lines.append("")
        lines.append(f"* NODE {index}" + (" (HALF SHUNT)" if scale < 1 else ""))
        for c in names:
            here = node(c, index)
            lines.append(f"C{c}_{index} {here} 0 {number(ladder.c_ground * SECTION * scale)}")
            for branch, (c_branch, tau) in enumerate(ladder.dielectric):
                capacitance = c_branch * SECTION * scale
                lines.append(f"Rd{c}_{index}_{branch} {here} d{c}_{index}_{branch} {number(tau / capacitance)}")
                lines.append(f"Cd{c}_{index}_{branch} d{c}_{index}_{branch} 0 {number(capacitance)}")
        for (i, j), c_value in ladder.c_mutual.items():
            a, b = names[i], names[j]
            lines.append(f"Cm{a}{b}_{index} {node(a, index)} {node(b, index)} {number(c_value * SECTION * scale)}")
        if index == SECTIONS:
            break

        section = index + 1
        lines.append("")
        lines.append(f"* SECTION {section}")
        for c in names:
            middle = f"m{c}_{section}"
            lines.append(f"L{c}_{section} {node(c, index)} {middle} {number(ladder.l_main * SECTION)}")
            for branch, (r_branch, tau) in enumerate(ladder.skin):
                resistance = r_branch * SECTION
                lines.append(f"Rs{c}_{section}_{branch} {middle} s{c}_{section}_{branch} {number(resistance)}")
                lines.append(f"Ls{c}_{section}_{branch} s{c}_{section}_{branch} {node(c, index + 1)} {number(resistance * tau)}")
        for (i, j), k in ladder.k_mutual.items():
            a, b = names[i], names[j]
            lines.append(f"K{a}{b}_{section} L{a}_{section} L{b}_{section} {number(k)}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def element_count(text):
    return sum(1 for line in text.splitlines() if line[:1].upper() in "RLCK" and not line.startswith("."))


def generate(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = {}
    for loss, scale in (("6db", 1.0), ("9db", LOSS_FACTOR_9DB)):
        for prefix, pairs in (("channel", 3), ("pair", 1)):
            name = f"channel_{loss}" if pairs == 3 else f"channel_pair_{loss}"
            path = folder / f"{prefix}_{loss}.sp"
            path.write_text(write_subckt(build_ladder(pairs, scale), name))
            written[path.name] = path
    return written


# NGSPICE

class NgspiceOutputError(RuntimeError):
    pass


def run_ngspice(deck, folder, timeout=600):
    """Runs one deck single-threaded in folder and returns the log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    deck_path = folder / "deck.sp"
    deck_path.write_text(deck)
    result = subprocess.run(
        [NGSPICE, "-b", deck_path.name], cwd=folder, capture_output=True, text=True, timeout=timeout
    )
    log = result.stdout + result.stderr
    (folder / "deck.log").write_text(log)
    if result.returncode != 0:
        raise NgspiceOutputError(f"ngspice exited with {result.returncode} in {folder}:\n{log[-2000:]}")
    return log


def read_raw(path):
    """Reads an ASCII raw file into {vector name: numpy array}."""
    path = Path(path)
    if not path.is_file():
        raise NgspiceOutputError(f"ngspice output {path} is missing")
    text = path.read_text(errors="replace")
    if "Values:\n" not in text:
        raise NgspiceOutputError(f"ngspice output {path} has no ASCII 'Values:' section")
    header, body = text.split("Values:\n", 1)

    fields = {}
    names = []
    in_variables = False
    for line in header.splitlines():
        if in_variables:
            parts = line.split()
            if len(parts) >= 2:
                names.append(parts[1])
            continue
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
        if key.strip() == "Variables":
            in_variables = True
    try:
        variable_count = int(fields["No. Variables"])
        point_count = int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise NgspiceOutputError(f"ngspice output {path} has a garbled header: {error}") from None
    if len(names) != variable_count:
        raise NgspiceOutputError(f"ngspice output {path} lists {len(names)} of {variable_count} variables")
    complex_data = "complex" in fields.get("Flags", "")

    tokens = body.split()
    expected = point_count * (variable_count + 1)
    if len(tokens) != expected:
        raise NgspiceOutputError(
            f"ngspice output {path} holds {len(tokens)} values where {expected} were expected (truncated run?)"
        )
    table = np.array(tokens, dtype=object).reshape(point_count, variable_count + 1)[:, 1:]
    try:
        if complex_data:
            data = np.array([[complex(*map(float, cell.split(","))) for cell in row] for row in table])
        else:
            data = table.astype(float)
    except (ValueError, TypeError) as error:
        raise NgspiceOutputError(f"ngspice output {path} holds a value that is not a number: {error}") from None
    if point_count == 0 or not np.all(np.isfinite(data)):
        raise NgspiceOutputError(f"ngspice output {path} is empty or not finite")
    return {name: data[:, index] for index, name in enumerate(names)}


def port_names(pairs):
    names = conductor_names(pairs)
    return [f"n{c}" for c in names] + [f"f{c}" for c in names]


def ac_columns(netlist, subckt, pairs, excited, folder, points=161, stop=80e9):
    """S-parameter columns of the excited ports, each port behind 50 ohm.

    Returns the frequencies and {excited port: {port: S}}.
    """
    ports = port_names(pairs)
    deck = [f"{subckt} s-parameter columns", f".include {Path(netlist).resolve()}"]
    deck.append(f"X1 {' '.join(ports)} {subckt}")
    for port in ports:
        deck.append(f"V{port} s{port} 0 dc 0 ac 0")
        deck.append(f"R{port} s{port} {port} {Z_PORT}")
    deck += [".control", "set filetype=ascii"]
    previous = None
    for port in excited:
        if previous:
            deck.append(f"alter V{previous} acmag=0")
        deck.append(f"alter V{port} acmag=1")
        deck.append(f"ac lin {points} 1 {stop:g}")
        deck.append(f"write col_{port}.raw {' '.join(f'v({p})' for p in ports)}")
        previous = port
    deck += [".endc", ".end", ""]
    run_ngspice("\n".join(deck), folder)

    columns = {}
    frequency = None
    for port in excited:
        vectors = read_raw(Path(folder) / f"col_{port}.raw")
        frequency = vectors["frequency"].real
        columns[port] = {p: 2 * vectors[f"v({p})"] - (1.0 if p == port else 0.0) for p in ports}
    return frequency, columns


def pulse_transient(netlist, subckt, pairs, driven, folder, source, stop="1n", step="0.5p"):
    """Drives one pair differentially through 50 ohm, every other port ends in 50 ohm.

    source is the PULSE or PWL of the positive side (the negative side is its mirror).
    Returns the time, the far-end differential voltage of every pair and the run's CPU seconds.
    """
    ports = port_names(pairs)
    names = conductor_names(pairs)
    deck = [f"{subckt} pulse response", f".include {Path(netlist).resolve()}"]
    deck.append(f"X1 {' '.join(ports)} {subckt}")
    positive, negative = driven
    deck.append(f"V{positive} s{positive} 0 {source}")
    deck.append(f"E{negative} s{negative} 0 s{positive} 0 -1")
    for port in ports:
        deck.append(f"R{port} {f's{port}' if port in driven else '0'} {port} {Z_PORT}")
    deck.append(".options klu")
    deck.append(f".tran {step} {stop} 0 {step}")
    deck += [".control", "set filetype=ascii", "run"]
    deck.append(f"write tran.raw {' '.join(f'v({p})' for p in ports)}")
    deck += [".endc", ".end", ""]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run_ngspice("\n".join(deck), folder)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime

    vectors = read_raw(Path(folder) / "tran.raw")
    time = vectors["time"]
    if abs(time[-1] - spice_number(stop)) > 1e-15:
        raise NgspiceOutputError(f"transient in {folder} stopped at {time[-1]:.4g} s")
    far = {}
    for pair in range(0, len(names), 2):
        p, n = names[pair], names[pair + 1]
        far[p[:-1] or "pair"] = vectors[f"v(f{p})"] - vectors[f"v(f{n})"]
    return time, far, seconds


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "g": 1e9}
    text = text.strip().lower()
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def sdd_from_columns(columns, out_pair, in_pair):
    (op, on), (ip, in_) = out_pair, in_pair
    return 0.5 * (columns[ip][op] - columns[in_][op] - columns[ip][on] + columns[in_][on])


# PLOT

def plot(folder, output, work):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for loss, colour in (("6db", "tab:blue"), ("9db", "tab:red")):
        frequency, columns = ac_columns(
            Path(folder) / f"channel_{loss}.sp", f"channel_{loss}", 3,
            ["n2p", "n2n", "n1p", "n1n"], Path(work) / loss, points=81, stop=20e9,
        )
        through = sdd_from_columns(columns, ("f2p", "f2n"), ("n2p", "n2n"))
        fext = sdd_from_columns(columns, ("f2p", "f2n"), ("n1p", "n1n"))
        label = loss.replace("db", " dB")
        axis.plot(frequency / 1e9, 20 * np.log10(abs(through)), color=colour, label=f"SDD21, {label} channel")
        axis.plot(frequency / 1e9, 20 * np.log10(abs(fext) + 1e-12), "--", color=colour, label=f"FEXT from one aggressor, {label}")
    axis.axvline(6, color="grey", linewidth=0.8)
    axis.set_xlim(0, 20)
    axis.set_ylim(-60, 0)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("magnitude (dB)")
    axis.set_title("15 mm stripline, victim pair, 50 ohm ports")
    axis.grid(True, linewidth=0.4)
    axis.legend(fontsize=8, loc="lower left")
    figure.tight_layout()
    figure.savefig(output, dpi=100)
    plt.close(figure)


# COMMAND LINE

def main(argv=None):
    here = Path(__file__).resolve().parent
    parser = argparse.ArgumentParser(description="Writes the lumped-ladder channel netlists.")
    parser.add_argument("--out", default=str(here), help="folder for the .sp files")
    parser.add_argument("--tune", action="store_true", help="solve R at 6 GHz and the 9 dB factor, then print them")
    parser.add_argument("--plot", metavar="PNG", help="simulate the written channels and plot SDD21")
    parser.add_argument("--work", default="/tmp/pp_channel/plot", help="run folder for --plot")
    arguments = parser.parse_args(argv)

    if arguments.tune:
        r_reference, factor = tune()
        print(f"R_REFERENCE = {r_reference:.1f} ohm/m, LOSS_FACTOR_9DB = {factor:.4f}")
        for scale in (1.0, LOSS_FACTOR_9DB):
            print(f"loss factor {scale}: SDD21 at 6 GHz = {-loss_db(build_ladder(3, scale)):.3f} dB (stored values)")
        for mode, (impedance, delay) in modal_figures(build_ladder(1)).items():
            print(f"{mode} mode: {impedance:.2f} ohm, {delay * 1e9:.3f} ps/mm")
        return 0

    written = generate(arguments.out)
    for name, path in sorted(written.items()):
        print(f"{path}: {element_count(path.read_text())} elements")
    if arguments.plot:
        plot(arguments.out, arguments.plot, arguments.work)
    return 0


if __name__ == "__main__":
    sys.exit(main())
