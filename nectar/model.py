"""Stage model: parameters from the transistors at the corner, settling agreement and SNDR."""

import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

from . import backend, loopfit, phases, settling, wrdata
from .function import MeasureError
from .post import progress, run_logged, show

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"

STEP_LEVELS = (1.0, -1.0, 1.0)
STEP_STRETCHED = (False, True, True)
STEP_DECISIONS = (0, 1, -1)
STEP_START = 10e-9
STEP_PERIODS = len(STEP_LEVELS)

RECORD = 1024
TONE_BIN = 943
WARMUP = 8
AMPLITUDE = 10 ** (-1 / 20)
SEED = 1

# Kit parameter of the cap_mim_m3_1 area mismatch (relative sigma times sqrt(W L), um)
MIM_MISMATCH = "sw_mm_cmim"


class CommandError(Exception):
    """A step of the model bench that failed."""


# Netlist and decks

def subckt_names(text):
    return {match.lower() for match in re.findall(r"(?im)^\.subckt\s+(\S+)", text)}


def drop_subckts(text, names):
    """Remove the definitions of the named subcircuits."""
    kept, skipping = [], False
    for line in text.splitlines():
        opening = re.match(r"(?i)\.subckt\s+(\S+)", line)
        if opening and opening[1].lower() in names:
            skipping = True
        if not skipping:
            kept.append(line)
        if skipping and re.match(r"(?i)\.ends\b", line):
            skipping = False
    return "\n".join(kept)


def expand(path, supplied, seen=()):
    """A deck body with its project includes written out and the netlist's cells left out."""
    path = Path(path)
    if path in seen:
        raise CommandError(f"{path} includes itself")
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"(?i)\.include\s+\$ROOT/(\S+)", line)
        if match:
            lines.append(expand(ROOT / match[1], supplied, (*seen, path)))
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return drop_subckts("\n".join(lines), supplied)


def write_deck(template, folder, name, header, netlist, tokens=None):
    """Deck from a template under benches/model, with the corner's header and netlist."""
    supplied = subckt_names(Path(netlist).read_text())
    body = expand(DECKS / template, supplied)
    title, _, rest = body.partition("\n")
    for token, value in (tokens or {}).items():
        rest = rest.replace(f"${token}", value)
    if re.search(r"\$[A-Z_]+\b", rest):
        raise CommandError(f"{template}: token {re.search(r'[$][A-Z_]+', rest)[0]} left unfilled")
    deck = folder / name
    deck.write_text(f"{title}\n.include {header}\n.include {netlist}\n{rest}\n")
    return deck


ERROR_LINE = re.compile(r"(?im)^\s*(error\b|fatal\b).*|Timestep too small.*|simulation\(s\) aborted.*")


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_ngspice(deck, folder):
    """Run a deck in batch mode; any error or a non-zero exit fails."""
    log = deck.with_suffix(".log")
    code, text, _ = run_logged(["ngspice", "-b", deck.name], log, folder)
    progress(f"model: {deck.name} done, {child_cpu():.1f} s CPU so far")
    errors = ERROR_LINE.findall(text)
    if code != 0 or errors:
        first = next((match.group(0) for match in ERROR_LINE.finditer(text)), f"exit code {code}")
        raise CommandError(f"ngspice failed on {deck.name}: {first.strip()[:160]} (see {log})")
    return text


def echoed(text, names):
    """Values printed as 'name = number', the last of each; every name must be there."""
    found = {}
    for match in re.finditer(r"(?m)^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", text):
        found[match[1].lower()] = float(match[2])
    missing = [name for name in names if name not in found or not np.isfinite(found[name])]
    if missing:
        raise CommandError(f"no value printed for {', '.join(missing)}")
    return {name: found[name] for name in names}


# Capacitor array

CAPACITOR = re.compile(r"(?i)^x\S*\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\b(.*)$")
ROLES = {
    "cs": ({"ap"}, {"an"}),
    "cff": ({"vgp", "voutp"}, {"vgn", "voutn"}),
    "cfs": ({"vgp", "bp"}, {"vgn", "bn"}),
}


def subckt_body(text, name):
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\b.*?^\.ends\b", text)
    if not match:
        raise CommandError(f"no subcircuit {name} in the netlist")
    return match[0]


def array_capacitors(text):
    """Each drawn capacitor of the core's array: {role: ([sizes of side p], [sizes of side n])}.

    A size is (w, l, count). Cs is recognised by its input plate, Cff and Cfs by the pair of
    nets that they join.
    """
    found = {role: ([], []) for role in ROLES}
    for line in subckt_body(text, "smdac_core").splitlines():
        match = CAPACITOR.match(line.strip())
        if not match:
            continue
        nets = {match[1].lower(), match[2].lower()}
        settings = dict(re.findall(r"(?i)\b(\w+)\s*=\s*([-+0-9.eE]+)", match[3]))
        settings = {key.lower(): float(value) for key, value in settings.items()}
        if "w" not in settings or "l" not in settings:
            raise CommandError(f"capacitor without w and l: {line.strip()[:80]}")
        count = settings.get("m", 1.0)
        for role, sides in ROLES.items():
            for side, names in enumerate(sides):
                if (role == "cs" and names <= nets) or (role != "cs" and nets == names):
                    found[role][side].append((settings["w"], settings["l"], count))
    for role, sides in found.items():
        if not sides[0] or not sides[1]:
            raise CommandError(f"no {role} capacitor found on both sides of smdac_core")
    return found


def sizes(found):
    return sorted({(w, l) for sides in found.values() for side in sides for w, l, _ in side})


def capacitor_lines(size_list):
    """Reference capacitors, one for each size, and their measures at 1 MHz."""
    elements, measures = [], []
    for k, (w, l) in enumerate(size_list):
        elements.append(f"vcapref{k} capref{k} 0 dc 0 ac 1")
        elements.append(f"xcapref{k} capref{k} 0 sky130_fd_pr__cap_mim_m3_1 W={w:g} L={l:g} MF=1 m=1")
        measures.append(f"let capref{k} = abs(imag(i(vcapref{k})))/(2*pi*frequency)")
        measures.append(f"meas ac capref{k}_f find capref{k} at=1e6")
    return "\n".join(elements), "\n".join(measures)


def array_values(found, unit_values):
    """Differential value of each role: the mean of its two sides."""
    values = {}
    for role, sides in found.items():
        totals = [sum(unit_values[(w, l)] * count for w, l, count in side) for side in sides]
        values[role] = float(np.mean(totals))
        values[f"{role}_p"], values[f"{role}_n"] = totals
    return values


def kit_mismatch(header):
    """The kit's cap_mim_m3_1 area mismatch coefficient, from the files that the header loads."""
    for path in re.findall(r"(?im)^\.include\s+\"?([^\"\s]+)", Path(header).read_text()):
        path = Path(path)
        if path.is_file():
            match = re.search(rf"(?i)\b{MIM_MISMATCH}\s*=\s*([-+0-9.eE]+)", path.read_text(errors="replace"))
            if match:
                return float(match[1])
    raise CommandError(f"{MIM_MISMATCH} not found in the models that {header} loads")


# Blocks

def slew_rate(path):
    """Largest differential output slope of the charge-step run toward its final value, V/s.

    The step first kicks the output the other way through the feedback capacitors, so the
    slope is taken only once the output is 10% of the way to its final value.
    """
    data = wrdata.read(path, ("out",))
    time, out = data["time"], data["out"]
    swing = out[-1] - out[0]
    if abs(swing) < 0.5:
        raise MeasureError(f"the charge step moved the output by only {abs(swing):.3f} V")
    toward = (out - out[0]) / swing
    start = int(np.argmax(toward >= 0.1))
    if start == 0:
        raise MeasureError("the output never moved toward its final value")
    time, toward = time[start:], toward[start:]
    keep = np.diff(time) > 0
    slope = np.diff(toward)[keep] / np.diff(time)[keep]
    return float(np.max(slope) * abs(swing))


def loop_fits(path):
    data = loopfit.read(path, ("hold_re", "hold_im", "residue_re", "residue_im"))
    hold = loopfit.fit(data["frequency"], data["hold_re"] + 1j * data["hold_im"])
    residue = loopfit.fit(data["frequency"], data["residue_re"] + 1j * data["residue_im"])
    return hold, residue


def parameters(blocks, thresholds, capacitors, unit_values, mismatch, hold, residue, slew):
    """Model parameters, one name and value a line."""
    caps = array_values(capacitors, unit_values)
    cs, cfs, cff = caps["cs"], caps["cfs"], caps["cff"]
    cp = blocks["cvg_f"] - cfs - cff
    if cp <= 0:
        raise CommandError(f"virtual-ground capacitance {blocks['cvg_f'] * 1e12:.3f} pF is below Cfs + Cff")
    beta_hold = (cfs + cff) / (cs + cfs + cff + cp)
    beta_residue = cff / (cfs + cff + cp)

    # relative sigma of 1 pF from the kit's coefficient and the unit's capacitance per area
    w, l = sizes(capacitors)[0]
    per_area = unit_values[(w, l)] / (w * l)
    cap_mismatch = mismatch * np.sqrt(per_area / 1e-12)

    return {
        "cs": cs, "cfs": cfs, "cff": cff, "cp": cp, "cap_mismatch": cap_mismatch,
        "a0_hold": hold.dc_gain / beta_hold,
        "fu_hold": hold.gain_bandwidth_hz / beta_hold,
        "p2_hold": hold.second_pole_hz,
        "a0_residue": residue.dc_gain / beta_residue,
        "fu_residue": residue.gain_bandwidth_hz / beta_residue,
        "p2_residue": residue.second_pole_hz,
        "slew": slew,
        "vref": blocks["vref_v"],
        "threshold_p": thresholds["threshold_p_mv"] * 1e-3,
        "threshold_n": thresholds["threshold_n_mv"] * 1e-3,
        "kelvin": blocks["kelvin"],
        "noise_hold": blocks["noise_hold_v"],
        "noise_residue": blocks["noise_residue_v"],
        "seed": SEED,
    }


# Model run

def model_binary():
    """The Verilated model testbench that make model builds."""
    binary = ROOT / "build" / "model" / "Vmodel_bench"
    if not binary.is_file():
        raise CommandError(f"{binary} is missing: run make model")
    return binary


def run_model(binary, folder, parameter_file):
    record = folder / "model.dat"
    command = [str(binary), f"+params={parameter_file.name}", f"+out={record.name}", f"+samples={RECORD}",
               f"+warmup={WARMUP}", f"+tone_bin={TONE_BIN}", f"+amplitude={AMPLITUDE:.6f}"]
    code, _, _ = run_logged(command, folder / "model.log", folder)
    if code != 0:
        raise CommandError(f"the model run failed (see {folder / 'model.log'})")
    progress(f"model: model run done, {child_cpu():.1f} s CPU so far")
    return backend.read(record)


def model_settling(record):
    """Settling error of each stretched hold, by direction, V."""
    errors = {}
    for k in np.nonzero(record.stretched > 0)[0]:
        previous = record.held[k - 1] if k else 0.0
        direction = "rise" if record.final[k] > previous else "fall"
        errors[direction] = max(errors.get(direction, 0.0), abs(record.nominal[k] - record.final[k]))
    if not errors:
        raise MeasureError("the model record has no stretched hold")
    return errors


def transistor_settling(path):
    data = wrdata.read(path, ("voutp", "voutn", "ph"))
    errors = {}
    for result in settling.settle(data):
        errors[result.direction] = max(errors.get(result.direction, 0.0), result.error)
    return errors


def agreement(model, transistors):
    """Worst |model - transistors| over the directions that both show, V."""
    common = sorted(set(model) & set(transistors))
    if not common:
        raise MeasureError("the model and the transistors share no step direction")
    return max(abs(model[direction] - transistors[direction]) for direction in common)


def tone_sndr(record, vref):
    first = STEP_PERIODS + WARMUP
    keep = (record.period >= first) & (record.period < first + RECORD)
    if keep.sum() != RECORD:
        raise MeasureError(f"the model record holds {int(keep.sum())} tone samples, expected {RECORD}")
    codes = backend.corrected(record.decision[keep].astype(int), record.residue[keep], vref)
    return backend.sndr_db(codes)


# Command

def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise CommandError(f"{', '.join(missing)} not set")
    folder, header, netlist = (Path(os.environ[name]) for name in names)
    for path in (header, netlist):
        if not path.is_file():
            raise CommandError(f"{path}: no such file")
    return folder, header, netlist


def measure():
    folder, header, netlist = environment()
    figures = {}

    # Capacitor array as drawn
    capacitors = array_capacitors(netlist.read_text())
    size_list = sizes(capacitors)
    counts = {role: [sum(count for _, _, count in side) for side in sides] for role, sides in capacitors.items()}
    progress(f"model: array units {counts}, sizes {size_list}")

    # Loop gain, noise, vg capacitance, slew and reference capacitors of the core
    elements, measures = capacitor_lines(size_list)
    deck = write_deck("blocks.sp", folder, "blocks.sp", header, netlist,
                      {"CAPACITORS": elements, "CAPACITOR_MEASURES": measures})
    progress("model: blocks deck")
    text = run_ngspice(deck, folder)
    names = ["kelvin", "control_reset_v", "vref_v", "cvg_f", "noise_hold_v", "noise_residue_v",
             *(f"capref{k}_f" for k in range(len(size_list)))]
    blocks = echoed(text, names)
    unit_values = {size: blocks[f"capref{k}_f"] for k, size in enumerate(size_list)}
    hold, residue = loop_fits(folder / "loop.dat")
    slew = slew_rate(folder / "slew.dat")
    for name, fit in (("hold", hold), ("residue", residue)):
        progress(f"model: {name} loop {20 * np.log10(fit.dc_gain):.1f} dB, crossover {fit.crossover_hz / 1e6:.1f} MHz, "
                 f"margin {fit.phase_margin_deg:.1f} deg, second pole {fit.second_pole_hz / 1e6:.1f} MHz")
    progress(f"model: slew {slew * 1e-6:.1f} V/us differential")

    # Comparator thresholds
    deck = write_deck("threshold.sp", folder, "threshold.sp", header, netlist)
    progress("model: threshold deck")
    thresholds = echoed(run_ngspice(deck, folder), ["threshold_p_mv", "threshold_n_mv"])

    # Parameters file
    values = parameters(blocks, thresholds, capacitors, unit_values, kit_mismatch(header), hold, residue, slew)
    parameter_file = folder / "model.params"
    parameter_file.write_text("".join(f"{name} {value:.9e}\n" for name, value in values.items()))
    for name, value in values.items():
        progress(f"model: {name} {value:.6g}")

    # Transistor steps, phases from the bench's own sources
    periods = phases.schedule(STEP_LEVELS, STEP_STRETCHED, STEP_DECISIONS, STEP_START)
    (folder / "phases.inc").write_text(phases.spice_sources(periods))
    stop = periods[-1].time(phases.PHASES["ph"][1]) + 2e-9
    deck = write_deck("step.sp", folder, "step.sp", header, netlist,
                      {"STOP": f"{stop * 1e9:.3f}n", "CONTROL": f"{blocks['control_reset_v']:.6f}"})
    progress(f"model: transistor step deck, {stop * 1e9:.1f} ns")
    run_ngspice(deck, folder)
    transistors = transistor_settling(folder / "step.dat")

    # Model run
    record = run_model(model_binary(), folder, parameter_file)
    model = model_settling(record)
    for direction in sorted(model):
        progress(f"model: {direction} settling error, model {model[direction] * 1e3:.4f} mV, "
                 f"transistors {transistors.get(direction, float('nan')) * 1e3:.4f} mV")

    figures["settle_agreement_mv"] = agreement(model, transistors) * 1e3
    figures["settle_model_mv"] = max(model.values()) * 1e3
    figures["settle_transistors_mv"] = max(transistors.values()) * 1e3
    figures["sndr_db"] = tone_sndr(record, values["vref"])
    return figures


def main():
    try:
        figures = measure()
    except (CommandError, MeasureError, loopfit.FitError, backend.RecordError, wrdata.DataError, ValueError) as error:
        progress(f"error: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {show(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
