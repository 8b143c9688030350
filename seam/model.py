# ----------------------------------------------------------------------------
# model.py    block figures, model parameters and model runs
# ----------------------------------------------------------------------------

import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

import numpy as np

from seam.decimate import dc_decode
from seam.errors import MeasurementError
from seam.spectrum import sndr

ROOT    = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
SOURCES = [ROOT / "model/seam_model.sv", ROOT / "model/seam_model_tb.sv"]

PERIOD     = 31.25e-9
DECIMATION = 64
BAND       = 250e3
NOISE_LOW  = 1e3            # lower end of the loop_noise.sp noise band
FIT_LOW    = 1.0            # lower end of the flicker fits
SPECTRA    = "loop_noise_spectra.raw"
RESET      = 2
SETTLE     = 24
DC_BITS    = 5 * DECIMATION + 1
TONE_BITS  = 2**14
TONE_CYCLES = 31            # coherent, odd, third harmonic still in band
TONE_DBFS  = -6.0


# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------

def simulate(name, body):
    """Run one deck at the corner of this command bench and return its log."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([
        f"* {name}",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        body,
        ".end",
    ]) + "\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|ERROR)\b|Timestep too small|simulation\(s\) aborted", log):
        raise MeasurementError(f"ngspice failed on {deck}; see {name}.log")
    return log


def deck(name, replaced=None):
    """Body of a bench deck with its includes made absolute and lines replaced."""
    replaced = dict(replaced or {})
    body = []
    for line in (BENCHES / name).read_text().splitlines()[1:]:
        words = line.split()
        if line.strip().lower() == ".end":
            continue
        if words and words[0].lower() == ".include" and not words[1].startswith("/"):
            line = f".include {(BENCHES / words[1]).resolve()}"
        if line.strip() in replaced:
            line = replaced.pop(line.strip())
        body.append(line)
    if replaced:
        raise MeasurementError(f"benches/{name} no longer has {sorted(replaced)}")
    return "\n".join(body)


def figure(log, name):
    """The last value that ngspice printed under a name; a missing or non-finite one fails."""
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", log)
    if not found:
        raise MeasurementError(f"ngspice printed no {name}")
    try:
        value = float(found[-1])
    except ValueError:
        raise MeasurementError(f"{name} = {found[-1]} is not a number") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{name} = {found[-1]} is not finite")
    return value


def figures(log, names):
    return {name: figure(log, name) for name in names}


# ----------------------------------------------------------------------------
# Parameter benches
# ----------------------------------------------------------------------------

DAC1_CASES = ["charge_plus_after_plus_fc", "charge_plus_after_minus_fc",
              "charge_minus_after_plus_fc", "charge_minus_after_minus_fc"]
DAC2_CASES = ["dac2_plus_after_plus_fc", "dac2_plus_after_minus_fc",
              "dac2_minus_after_plus_fc", "dac2_minus_after_minus_fc"]


# Windows 0 to 3 of the full-scale runs repeat as windows 4 to 7, so each
# pair is averaged into one figure.
WINDOW_PRINTS = "\n".join(
    [f"  let {run}_window_{k}_fc = (({plot}{run}[{k}] + {plot}{run}[{k + 4}]) / 2"
     f" - ({{$parked_plot}}.rest[{k}] + {{$parked_plot}}.rest[{k + 4}]) / 2) * 1e15"
     for run, plot in (("heavy", "{$heavy_plot}."), ("light", "")) for k in range(4)]
    + ["  print " + " ".join(f"{run}_window_{k}_fc" for run in ("heavy", "light") for k in range(4))])
WINDOWS = [f"{run}_window_{k}_fc" for run in ("heavy", "light") for k in range(4)]


def dac1_bench(run=simulate, chop=False):
    """Four DAC1 charges, the charges of the full-scale runs and the DC full scale, from the dac1 testbench.

    With chop the chopper runs through every transient, as it does in CHOP mode.
    """
    printed = "  print dc_full_scale_ua y1_drift_mv"
    start = "let dc_full_scale = 1" + ("\nalterparam chop = 1\nreset" if chop else "")
    body = deck("dac1.sp", {"let dc_full_scale = 0": start,
                            printed.strip(): printed + "\n" + WINDOW_PRINTS})
    log = run("dac1_full_scale", body)
    if figure(log, "y1_drift_mv") > 20:
        raise MeasurementError("Y1 drifted in the full-scale runs, so X1 may not have been held")
    return figures(log, DAC1_CASES + WINDOWS + ["dc_full_scale_ua", "dac1_charge_fc"])


def dac2_bench(run=simulate):
    return figures(run("dac2", deck("dac2.sp")), DAC2_CASES + ["dac2_charge_fc", "y2_low_mv", "y2_high_mv"])


def pulse_width_bench(run=simulate):
    log = run("pulse_width", deck("pulse_width.sp"))
    return figures(log, ["tau_ns", "dac1_signed_pct", "dac2_signed_pct", "dac1_change_pct", "dac2_change_pct"])


def integrator_bench(run=simulate):
    log = run("integrator", deck("integrator.sp"))
    return figures(log, ["int1_gain_db", "int2_gain_db", "y1_node_mohm", "y2_node_mohm"])


def loop_filter_bench(run=simulate):
    log = run("loop_filter", deck("loop_filter.sp"))
    found = figures(log, ["y1_pf", "y2_pf", "int1_gm_us", "int2_gm_us", "y1_phase_deg", "y2_phase_deg",
                          "y1_high_mv", "y1_low_mv", "y2_high_mv", "y2_low_mv"])
    for node in ("y1", "y2"):
        if not 80 < found[f"{node}_phase_deg"] < 100:
            raise MeasurementError(f"{node.upper()} is not capacitive at the probe frequency")
    spectra = Path(os.environ["SIGNOFF_DIR"]) / SPECTRA
    spectra.unlink(missing_ok=True)
    noise = run("loop_noise", noise_deck(run))
    found["inband_noise_na"] = figure(noise, "inband_noise_na")
    found["rppd_noise_share_pct"] = rppd_share(noise_totals(noise)) * 100
    found.update(noise_fits(spectra, netlist_text()))
    return found


def noise_deck(run=simulate):
    """loop_noise.sp with a .nodeset of every node at the operating point that KLU finds.

    Sparse, which .noise needs, lost the operating point at ss_cold once the
    chopper was in the netlist, while KLU finds it at once, so the noise run
    starts from KLU's solution.
    """
    body = deck("loop_noise.sp", {".option sparse": "* operating point on KLU"})
    head = body[:body.index(".control")]
    log = run("loop_noise_op", head + ".control\nop\nprint all\n.endc")
    nodes = [(name, value) for name, value in re.findall(r"(?m)^(\S+) = (\S+)$", log)
             if "#" not in name and name != "temp"]
    if len(nodes) < 50:
        raise MeasurementError(f"the KLU operating point of loop_noise printed {len(nodes)} nodes")
    nodeset = "\n".join([".nodeset"] + [f"+ v({name})={value}" for name, value in nodes])
    body = deck("loop_noise.sp")
    return body.replace(".control", nodeset + "\n.control", 1)


def comparator_bench(run=simulate):
    log = run("comparator_offset", deck("comparator_offset.sp"))
    found = figures(log, ["q_early_v", "comparator_offset_na", "comparator_hysteresis_na"])
    found["comparator_resolution_na"] = figure(log, "resolution_na")
    if found["q_early_v"] > float(os.environ.get("SIGNOFF_VDD", "1.2")) / 2:
        raise MeasurementError("Q was high after a decision at the low end of the span, so the bisection read no threshold")
    return found


PARAMETER_BENCHES = [dac1_bench, dac2_bench, pulse_width_bench, integrator_bench,
                     loop_filter_bench, comparator_bench]


def block_figures(pool=None, run=simulate, threads=3):
    """Every parameter bench at this corner, side by side on the pool's threads."""
    own = pool is None
    pool = pool or ThreadPoolExecutor(max_workers=threads)
    try:
        runs = [pool.submit(bench, run) for bench in PARAMETER_BENCHES]
        merged = {}
        for future in runs:
            merged.update(future.result())
        return merged
    finally:
        if own:
            pool.shutdown()


# ----------------------------------------------------------------------------
# Noise sources
# ----------------------------------------------------------------------------

def noise_totals(log):
    """Input-referred band totals of every noise source from the noise2 plot, A rms by name.

    The input-referred totals are used, not the output ones, because the
    integrators weight the output towards the low end of the band.
    """
    found = dict(re.findall(r"(?m)^inoise_total_(\S+) = (\S+)$", log))
    if not found:
        raise MeasurementError("ngspice printed no noise totals a source")
    # a generator inside a device extends the device's name
    devices = {name: float(value) for name, value in found.items()
               if not any(name != other and name.startswith(other + "_") for other in found)}
    devices["total"] = figure(log, "inoise_total")
    return devices


def rppd_share(totals):
    """Share of the input noise power made by rppd resistors (OSDI devices named nr1)."""
    total = totals["total"] ** 2
    if not total > 0:
        raise MeasurementError("input noise total is zero")
    listed = sum(value**2 for name, value in totals.items() if name != "total")
    if abs(listed / total - 1) > 0.02:
        raise MeasurementError(f"noise sources add up to {listed / total:.3f} of the total")
    return sum(value**2 for name, value in totals.items() if name.endswith(".nr1")) / total


# ----------------------------------------------------------------------------
# Noise spectra
# ----------------------------------------------------------------------------

# Devices that a chopper of integrator 1 moves, by the subcircuit that holds
# them: its MOS gated by one of the listed ports and every rppd on their
# sources. Matching by connection rather than by name also finds them in the
# extracted core, whose devices are renumbered. Every device of the chopper
# itself is chopped.
CHOPPED_GATES = {"seam_core": {"vsn1", "vpl1"}, "integrator1": {"cmg1"}}
CHOPPER       = "chopper"


def read_raw(path):
    """Plot name, vector names and values of an ngspice binary raw file of real vectors."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: ngspice wrote no raw file")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasurementError(f"{path}: not a binary raw file")
    header = data[:marker].decode(errors="replace").splitlines()
    fields = {line.split(":", 1)[0]: line.split(":", 1)[1].strip() for line in header if ":" in line}
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
        if fields["Flags"].split()[0] != "real":
            raise MeasurementError(f"{path}: {fields['Flags']} vectors, real expected")
        start = header.index("Variables:") + 1
        names = [header[start + k].split("\t")[2] for k in range(count)]
    except (KeyError, ValueError, IndexError):
        raise MeasurementError(f"{path}: raw header cannot be read") from None
    payload = data[marker + len(b"Binary:\n"):]
    if points < 2 or len(payload) != 8 * count * points:
        raise MeasurementError(f"{path}: {len(payload)} bytes of values, {count} vectors of {points} points expected")
    return fields.get("Plotname", ""), names, np.frombuffer(payload, dtype="<f8").reshape(points, count)


def source_spectra(path):
    """Frequency, total input-referred density and each source's, A^2/Hz, from a noise1 plot.

    Each source is referred to the input through the gain that the total
    output and input densities give at that frequency.
    """
    plot, names, values = read_raw(path)
    if plot != "Noise Spectral Density Curves":
        raise MeasurementError(f"{path}: plot {plot!r} holds no noise densities")
    column = {}
    for index, name in enumerate(names):
        column.setdefault(name, index)
    for name in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if name not in column:
            raise MeasurementError(f"{path}: no vector {name}")
    frequency = values[:, column["frequency"]]
    total = values[:, column["inoise_spectrum"]] ** 2
    output = values[:, column["onoise_spectrum"]] ** 2
    if not (np.all(np.isfinite(values)) and np.all(np.diff(frequency) > 0) and np.all(total > 0)):
        raise MeasurementError(f"{path}: densities not finite and positive on a rising frequency grid")

    # a generator inside a device extends the device's name
    sources = [name for name in column if name.startswith("onoise_") and name != "onoise_spectrum"]
    known = set(sources)
    devices = [name for name in sources
               if not any(name[:cut] in known for cut in range(len(name)) if name[cut] == "_")]
    spectra = {name[len("onoise_"):]: values[:, column[name]] ** 2 * total / output for name in devices}
    listed = sum(spectra.values())
    if not np.all(np.abs(listed / total - 1) < 0.02):
        raise MeasurementError(f"{path}: noise sources add up to {np.min(listed / total):.3f} "
                               f"to {np.max(listed / total):.3f} of the total")
    return frequency, total, spectra


def netlist_text():
    """The top level and the leaves that the bench decks include."""
    return (ROOT / "circuits/seam.spice").read_text() + "\n" + Path(os.environ["SIGNOFF_NETLIST"]).read_text()


def subcircuits(text):
    """Device lines of every subcircuit, as lists of lower-case words, by subcircuit name."""
    lines = []
    for line in text.splitlines():
        line = line.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found, current = {}, None
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt":
            current = found.setdefault(words[1], [])
        elif words[0] == ".ends":
            current = None
        elif current is not None and not words[0].startswith("."):
            current.append([word for word in words if "=" not in word])
    return found


def chopped_instances(text):
    """(instance, device) pairs below the modulator's top level that a chopper moves."""
    cells = subcircuits(text)
    if "seam_open" not in cells:
        raise MeasurementError("the netlist holds no seam_open")
    pairs = set()
    for words in cells["seam_open"]:
        instance, cell = words[0], words[-1]
        if cell not in CHOPPED_GATES and cell != CHOPPER:
            continue
        if cell not in cells:
            raise MeasurementError(f"the netlist holds no {cell}")
        if cell == CHOPPER:
            pairs |= {(instance, device[0]) for device in cells[cell]}
            continue
        sources = set()
        for device in cells[cell]:
            if device[-1].startswith("sg13_") and len(device) == 6 and device[2] in CHOPPED_GATES[cell]:
                pairs.add((instance, device[0]))
                sources.add(device[3])
        resistors = [device for device in cells[cell] if device[-1] == "rppd"
                     and sources & set(device[1:3]) - {"vdd", "vss"}]
        pairs |= {(instance, device[0]) for device in resistors}
        if len(sources) < 2 or not resistors:
            raise MeasurementError(f"{cell} has {len(sources)} sources gated by {sorted(CHOPPED_GATES[cell])} "
                                   f"and {len(resistors)} rppd on them")
    return pairs


def is_chopped(source, pairs):
    """Whether a noise source, named by its path (n.xdut.xcore.xm3.nsg13_lv_nmos), is in a chopped device."""
    path = source.lower().split(".")
    return any((outer, inner) in pairs for outer, inner in zip(path, path[1:]))


def band_power(frequency, density, low, high):
    """Integral of a density from low to high, power law between grid points."""
    if not frequency[0] <= low < high <= frequency[-1]:
        raise MeasurementError(f"band {low:g} to {high:g} Hz is outside the grid {frequency[0]:g} to {frequency[-1]:g}")
    edges = np.unique(np.concatenate([[low, high], frequency[(frequency > low) & (frequency < high)]]))
    values = np.exp(np.interp(np.log(edges), np.log(frequency), np.log(density)))
    total = 0.0
    for f0, f1, s0, s1 in zip(edges, edges[1:], values, values[1:]):
        slope = math.log(s1 / s0) / math.log(f1 / f0)
        if abs(slope + 1) < 1e-9:
            total += s0 * f0 * math.log(f1 / f0)
        else:
            total += s0 * f0 / (slope + 1) * ((f1 / f0) ** (slope + 1) - 1)
    return total


def fit_flicker(frequency, density, low=FIT_LOW, high=BAND):
    """White level (A^2/Hz) and corner (Hz) of S_w (1 + f_c / f), and the largest misfit (dB).

    The relative misfit is weighted alike at every grid point from low to
    high, which are evenly spaced in log f. A corner that comes out negative
    is taken as none, and the white level fitted alone.
    """
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if np.count_nonzero(inside) < 4:
        raise MeasurementError(f"fewer than four points from {low:g} to {high:g} Hz")
    f, s = frequency[inside], density[inside]
    white, flicker = np.linalg.lstsq(np.column_stack([1 / s, 1 / (f * s)]), np.ones_like(f), rcond=None)[0]
    if flicker < 0:
        white, flicker = float(np.sum(1 / s) / np.sum(1 / s**2)), 0.0
    if not white > 0:
        raise MeasurementError("the fitted white level is not positive")
    misfit = float(np.max(np.abs(10 * np.log10((white + flicker / f) / s))))
    return float(white), float(flicker / white), misfit


def fitted_band_power(white, corner, low=NOISE_LOW, high=BAND):
    return white * ((high - low) + corner * math.log(high / low))


def noise_fits(path, text):
    """Fits of the chopped and the other noise sources, with the in-band totals, as block figures."""
    frequency, total, spectra = source_spectra(path)
    pairs = chopped_instances(text)
    chopped = [name for name in spectra if is_chopped(name, pairs)]
    if not chopped:
        raise MeasurementError(f"{path}: no noise source lies in a chopped device")
    parts = {"chopped": sum(spectra[name] for name in chopped),
             "rest": sum(spectra[name] for name in spectra if name not in chopped)}
    found = {}
    fitted = 0.0
    for part, density in parts.items():
        white, corner, misfit = fit_flicker(frequency, density)
        found[f"noise_{part}_white_pa"] = math.sqrt(white) * 1e12
        found[f"noise_{part}_corner_hz"] = corner
        found[f"noise_{part}_misfit_db"] = misfit
        fitted += fitted_band_power(white, corner)
    # The unchopped part rises towards the band's top, where integrator 1's
    # gain falls, so its fit holds a little less than its in-band power.
    inband = band_power(frequency, total, NOISE_LOW, BAND)
    if abs(fitted / inband - 1) > 0.1:
        raise MeasurementError(f"the fits hold {fitted / inband:.3f} of the in-band noise power of the spectrum")
    found["noise_inband_na"] = math.sqrt(inband) * 1e9
    found["noise_fit_inband_na"] = math.sqrt(fitted) * 1e9
    found["noise_chopped_share_pct"] = band_power(frequency, parts["chopped"], NOISE_LOW, BAND) / inband * 100
    found["noise_chopped_sources"] = len(chopped)
    return found


# ----------------------------------------------------------------------------
# Model parameters
# ----------------------------------------------------------------------------

def exponential_slope(shape):
    """Charge change per width change of a truncated exponential, width over RC = shape."""
    return shape * math.exp(-shape) / -math.expm1(-shape)


def charge_shape(slope):
    """Width over RC of the exponential whose slope at the nominal width is slope.

    A slope at or below zero gives 0, which the model takes as a straight line.
    """
    if not math.isfinite(slope) or slope >= 1:
        raise MeasurementError(f"width slope {slope} fits no exponential")
    if slope <= 1e-6:
        return 0.0
    low, high = 1e-6, 40.0
    for _ in range(200):
        middle = (low + high) / 2
        if exponential_slope(middle) > slope:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def centroid(width, shape, slope, rectangular=False):
    """Charge centroid of a pulse that ends at the period's end, over T."""
    start = PERIOD - width
    if rectangular:
        return (start + width / 2) / PERIOD
    rc = width / shape if shape > 0 else PERIOD / 10
    return (start + rc * (1 - max(slope, 0.0))) / PERIOD


# ----------------------------------------------------------------------------
# DAC memory
# ----------------------------------------------------------------------------

# The dac1 fixture forces Q high from 3.25 T for ones periods in every four,
# and the DACs first fire in period 2. Alternating is ones = 2, the
# full-scale runs 3 (heavy) and 1 (light).
FIXTURE_RUNS = {"alternating": 2, "heavy": 3, "light": 1}
FIRST_WINDOW = 6


def forced_signs(ones, periods=FIRST_WINDOW + 8):
    """Sign of each period's pulse in the fixture: +1 into X+, -1 out of it, 0 before the first."""
    signs = []
    for period in range(periods):
        middle = period + 0.5
        high = middle >= 3.25 and (middle - 3.25) % 4 < ones
        signs.append(0 if period < 2 else (-1 if high else 1))
    return signs


def older(signs, period, decay):
    """Signs before the previous one, each weighted by decay once a period."""
    return sum(decay ** (back - 1) * signs[period - back] for back in range(2, period + 1))


def fit_memory(found, decays=np.linspace(0, 0.9, 181)):
    """Charge table, memory charge and decay that fit the alternating and full-scale runs of DAC1.

    Each window's charge is the table entry of its sign and previous sign
    plus the memory charge times the older signs. Returns the table as
    {(sign, previous): charge in fC}, the memory charge in fC, the decay and
    the RMS misfit in fC.
    """
    cases, charges = [], []
    for run, ones in FIXTURE_RUNS.items():
        signs = forced_signs(ones)
        for k in range(4):
            period = FIRST_WINDOW + k
            if run == "alternating":
                name = DAC1_CASES[["plus_after_plus", "plus_after_minus", "minus_after_plus",
                                   "minus_after_minus"].index(
                    f"{'plus' if signs[period] > 0 else 'minus'}_after_{'plus' if signs[period - 1] > 0 else 'minus'}")]
            else:
                name = f"{run}_window_{k}_fc"
            if name not in found:
                raise MeasurementError(f"no block figure {name}")
            cases.append((signs, period))
            charges.append(found[name])
    keys = [(1, 1), (1, -1), (-1, 1), (-1, -1)]
    charges = np.array(charges)
    best = None
    for decay in decays:
        matrix = np.array([[float((signs[period], signs[period - 1]) == key) for key in keys]
                           + [older(signs, period, decay)] for signs, period in cases])
        solution = np.linalg.lstsq(matrix, charges, rcond=None)[0]
        misfit = float(np.sqrt(np.mean((charges - matrix @ solution) ** 2)))
        if best is None or misfit < best[0] - 1e-12:
            best = (misfit, float(decay), solution)
    misfit, decay, solution = best
    return dict(zip(keys, solution[:4])), float(solution[4]), decay, misfit


def limit(high, low):
    """The smaller of the two rail distances."""
    return min(abs(high), abs(low))


def parameters(found, jitter=0.0, noise=True, rectangular=False):
    """Model plusargs in SI units from the block figures of one corner."""
    try:
        width = found["tau_ns"] * 1e-9
        # percent of charge per percent of width is already a ratio
        slope1 = found["dac1_signed_pct"]
        slope2 = found["dac2_signed_pct"]
        shape1, shape2 = charge_shape(slope1), charge_shape(slope2)
        # white densities of the fits, then an RMS charge a period
        chopped = (found["noise_chopped_white_pa"] * 1e-12) ** 2
        rest = (found["noise_rest_white_pa"] * 1e-12) ** 2
        table, memory, decay, _ = fit_memory(found)
        values = {
            "dac1_pp": table[(1, 1)] * 1e-15,
            "dac1_pm": table[(1, -1)] * 1e-15,
            "dac1_mp": table[(-1, 1)] * 1e-15,
            "dac1_mm": table[(-1, -1)] * 1e-15,
            "dac1_memory": memory * 1e-15,
            "dac1_decay": decay,
            "dac2_pp": found["dac2_plus_after_plus_fc"] * 1e-15,
            "dac2_pm": found["dac2_plus_after_minus_fc"] * 1e-15,
            "dac2_mp": found["dac2_minus_after_plus_fc"] * 1e-15,
            "dac2_mm": found["dac2_minus_after_minus_fc"] * 1e-15,
            "period": PERIOD,
            "shape1": shape1, "shape2": shape2, "slope1": slope1, "slope2": slope2,
            "rectangular": int(rectangular),
            "centroid": centroid(width, shape1, slope1, rectangular),
            "c1": found["y1_pf"] * 1e-12,
            "c2": found["y2_pf"] * 1e-12,
            "r1": found["y1_node_mohm"] * 1e6,
            "r2": found["y2_node_mohm"] * 1e6,
            "gm1": found["int1_gm_us"] * 1e-6,
            "gm2": found["int2_gm_us"] * 1e-6,
            "offset": found["comparator_offset_na"] * 1e-9,
            "noise": math.sqrt((chopped + rest) * PERIOD / 2) if noise else 0.0,
            "noise_chopped_share": chopped / (chopped + rest),
            "flicker": rest * found["noise_rest_corner_hz"] if noise else 0.0,
            "flicker_chopped": chopped * found["noise_chopped_corner_hz"] if noise else 0.0,
            "jitter": jitter,
            "y1_limit": limit(found["y1_high_mv"], found["y1_low_mv"]) * 1e-3,
            "y2_limit": limit(found["y2_high_mv"], found["y2_low_mv"]) * 1e-3,
        }
    except KeyError as missing:
        raise MeasurementError(f"no block figure {missing}") from None
    check(values)
    return values


def check(values, measured=True):
    for name, value in values.items():
        if not math.isfinite(value):
            raise MeasurementError(f"model parameter {name} = {value} is not finite")
    for name in ("dac1_pp", "dac1_pm", "dac2_pp", "dac2_pm"):
        if not values[name] > 0:
            raise MeasurementError(f"{name} = {values[name]:.4g} C: a plus pulse must put charge into X+")
    for name in ("dac1_mp", "dac1_mm", "dac2_mp", "dac2_mm"):
        if not values[name] < 0:
            raise MeasurementError(f"{name} = {values[name]:.4g} C: a minus pulse must take charge out of X+")
    # a node resistance of 0 stands for none in the ideal set
    for name in ("c1", "c2", "gm1", "gm2", "y1_limit", "y2_limit") + (("r1", "r2") if measured else ()):
        if not values[name] > 0:
            raise MeasurementError(f"model parameter {name} = {values[name]} must be positive")


def ideal_parameters():
    """Design values with no leakage, noise, offset, jitter or clipping.

    DAC1 gives one full-scale charge, DAC2 0.4, and gm1 T / C1 is 1/4, so the
    loop's noise transfer is (1 - z^-1)^2.
    """
    c1 = 19e-12
    charge = 10e-6 * PERIOD
    return {
        "dac1_pp": charge, "dac1_pm": charge, "dac1_mp": -charge, "dac1_mm": -charge,
        "dac1_memory": 0.0, "dac1_decay": 0.0,
        "dac2_pp": 0.4 * charge, "dac2_pm": 0.4 * charge, "dac2_mp": -0.4 * charge, "dac2_mm": -0.4 * charge,
        "period": PERIOD, "shape1": 0.0, "shape2": 0.0, "slope1": 0.0, "slope2": 0.0,
        "rectangular": 0, "centroid": 0.6, "c1": c1, "c2": 6.5e-12, "r1": 0.0, "r2": 0.0,
        "gm1": c1 / (4 * PERIOD), "gm2": 77e-6, "offset": 0.0, "jitter": 0.0,
        "noise": 0.0, "noise_chopped_share": 0.0, "flicker": 0.0, "flicker_chopped": 0.0,
        "y1_limit": 1e9, "y2_limit": 1e9,
    }


def quiet(values):
    """The same parameters with every noise term at zero."""
    return dict(values, noise=0.0, flicker=0.0, flicker_chopped=0.0)


def full_scale(values):
    """DC full scale that the model's DAC1 charges give, in A."""
    return (values["dac1_pp"] + values["dac1_pm"] - values["dac1_mp"] - values["dac1_mm"]) / 4 / values["period"]


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------

class Record(NamedTuple):
    bits:     np.ndarray    # decisions, from the first period after reset
    y1:       np.ndarray    # states at each rising edge, V
    y2:       np.ndarray
    y1_pulse: np.ndarray    # states as each pulse starts
    y2_pulse: np.ndarray

    def y1_peak(self, first=0):
        return float(max(np.max(np.abs(self.y1[first:])), np.max(np.abs(self.y1_pulse[first:]))))

    def y2_peak(self, first=0):
        return float(max(np.max(np.abs(self.y2[first:])), np.max(np.abs(self.y2_pulse[first:]))))


def compile_model(folder):
    """Compile the model and its clock bench once into a folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "seam_model.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(source) for source in SOURCES],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise MeasurementError(f"iverilog failed: {done.stderr.strip()}")
    return image


def run_model(image, values, name, periods, seed=1, record=None, chop=False, **inputs):
    """One model run; inputs are dc_input, tone (peak, A) and tone_cycles over record periods."""
    image = Path(image)
    bits_file = image.parent / f"{name}.txt"
    bits_file.unlink(missing_ok=True)
    check(values, measured=False)
    settings = dict(values, **inputs)
    arguments = [f"+{key}={value:.17g}" for key, value in settings.items()]
    arguments += [f"+seed={seed}", f"+periods={periods}", f"+reset={RESET}", f"+record={record or periods}",
                  f"+chop={int(chop)}", f"+bits_file={bits_file}"]
    done = subprocess.run(["vvp", "-n", str(image)] + arguments, capture_output=True, text=True)
    if done.returncode != 0 or "ERROR" in done.stdout + done.stderr:
        raise MeasurementError(f"model run {name} failed: {(done.stdout + done.stderr).strip()}")
    return read_record(bits_file, periods)


def read_record(path, periods):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: the model wrote no record")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from None
    if table.shape != (periods, 5):
        raise MeasurementError(f"{path}: {table.shape[0]} periods of {table.shape[1]} columns, "
                               f"{periods} of 5 expected")
    if not np.all(np.isfinite(table)) or not np.all(np.isin(table[:, 0], (0, 1))):
        raise MeasurementError(f"{path}: decisions other than 0 and 1, or states not finite")
    return Record(table[:, 0].astype(np.uint8), *table[:, 1:].T)


def dc_run(image, values, fraction, name, seed=1, bits=DC_BITS, scale=None, chop=False):
    """Decoded mean at a DC input given as a fraction of full scale, as the transistor bench runs it."""
    scale = full_scale(values) if scale is None else scale
    record = run_model(image, values, name, SETTLE + bits, seed=seed, chop=chop, dc_input=fraction * scale)
    return dc_decode(record.bits[SETTLE:], DECIMATION), record


def tone_run(image, values, name, dbfs=TONE_DBFS, seed=1, bits=TONE_BITS, cycles=TONE_CYCLES, scale=None,
             chop=False):
    """SNDR of a coherent tone, and the record."""
    scale = full_scale(values) if scale is None else scale
    peak = 10 ** (dbfs / 20) * scale
    record = run_model(image, values, name, SETTLE + bits, seed=seed, record=bits, chop=chop,
                       tone=peak, tone_cycles=cycles)
    return sndr(2.0 * record.bits[SETTLE:] - 1.0, 1 / values["period"], BAND), record


def largest_difference(model, transistor):
    """Largest absolute difference between paired values, and its index."""
    model, transistor = np.asarray(model, dtype=float), np.asarray(transistor, dtype=float)
    if model.shape != transistor.shape or model.size == 0 or not np.all(np.isfinite(model - transistor)):
        raise MeasurementError(f"cannot pair {model.size} model values with {transistor.size} transistor values")
    difference = np.abs(model - transistor)
    index = int(np.argmax(difference))
    return float(difference[index]), index


def logged_figures(path):
    """Figures that a run of the model bench printed into its log."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no model bench log")
    text = path.read_text()
    found = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text):
        found[name] = figure(f"{name} = {value}", name)
    if "sndr_db" not in found:
        raise MeasurementError(f"{path}: the model bench did not finish")
    return found


def corner_runs(folder):
    """Model bench logs under a signoff output folder, by corner."""
    logs = sorted(Path(folder).glob("spec/model/*/command.log"))
    if not logs:
        raise MeasurementError(f"{folder}: no model bench runs")
    return {log.parent.name: logged_figures(log) for log in logs}
