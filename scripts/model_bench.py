"""Tintap model benches"""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

USAGE = """usage: python3 scripts/model_bench.py inl|match, as a signoff command bench

  inl     model_inl: end-point INL, smallest step and boundary DNL of the model
  match   model_match: model boundary DNL and INL against VOUT of the same core deck

Each run takes the model's figures from one core deck and one buffer deck at
its corner and seed, writes them into the model's instance and sweeps all 1024
codes. In match the core deck also carries the fine switches and the loaded
buffer, and the buffer offset comes from it, so that the model and VOUT
describe one die."""

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CODES = 1024
UNITS = 32
BOUNDARIES = {"bottom": 1, "middle": 16, "top": 31}
RESIDUAL_CODES = {"bottom": 0, "middle": 512, "top": 992}
OFFSET_CODES = {"bottom": 0, "middle": 512, "top": 992}
# Coarse taps read after calibration at tap 16, in one pass for each fine tap
READS = {"inl": {0: (0, 31)}, "match": {0: (15, 1, 0, 31), 31: (31, 30, 23, 15, 7, 0)}}
# Coarse taps whose select sources the core deck holds, and those that the output path adds
DECK_TAPS = (0, 1, 15, 16, 30, 31)
OUTPUT_TAPS = (7, 23)
# Codes where the model's INL is held against VOUT's, the end points left out
INL_CODES = (31, 32, 255, 480, 511, 512, 767, 991, 992)
# Sweep points of each move; fewer left points that fell back to gmin stepping
LEG_STEPS = 16
TAP_STEPS = 8
NEAR_STEPS = 2
# An operating point short of the working one leaves X about 0.5 V below VREFP
X_TOLERANCE = 0.02
# IB at one coarse tap read twice, about 1 uV apart at reltol 1e-6
REPEAT_TOLERANCE = 1e-5
RESIDUAL_COLUMNS = ("@n.xsense.xrun.xn.nsg13_hv_nmos[ids]",
                    "@n.xsense.xrun.xp.nsg13_hv_pmos[ids]",
                    "@n.xsense.xsense1.nr1[ibody]")
TAP_SWITCH = ("@n.xgate16.xn.nsg13_hv_nmos[gds]", "@n.xgate16.xp.nsg13_hv_pmos[gds]")
RUN_SWITCH = ("@n.xsense.xrun.xn.nsg13_hv_nmos[gds]", "@n.xsense.xrun.xp.nsg13_hv_pmos[gds]")
POINT_LINE = re.compile(r"model_core: point (\d+) (search|final) trim (\d+)(?:, tap (\d+), fine (\d+))?")


class BenchError(Exception):
    pass


def report(message):
    print(f"model: {message}", flush=True)


def fractions(count):
    """Sweep steps of one move, as ngspice words."""
    return " ".join(repr((index + 1) / count) for index in range(count))


def off_fractions():
    """Steps of a leg turning off: 1/16, and 1/64 from 7/16 to 11/16 where its stack jumps."""
    steps = [index / 16 for index in range(1, 7)] + [28 / 64 + index / 64 for index in range(0, 17)] \
        + [index / 16 for index in range(12, 17)]
    return " ".join(repr(step) for step in steps)


def render(template, values):
    """Fill the @NAME@ markers of a deck template."""
    text = template.read_text()
    for name, value in values.items():
        text = text.replace(f"@{name}@", str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise BenchError(f"{template.name} has unfilled markers {sorted(set(left))}")
    return text


def run_ngspice(folder, name, text):
    """Write a deck, run it, and fail on any ngspice error; return its output lines."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    errors_log = folder / f"{name}.err"
    deck.write_text(text)

    # Keep stderr apart, since its unbuffered notes would split stdout's lines
    with log.open("w") as output, errors_log.open("w") as errors:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=output, stderr=errors)
    lines = log.read_text(errors="replace").splitlines()
    both = lines + errors_log.read_text(errors="replace").splitlines()
    failures = [line for line in both if re.match(r"\s*(Error|ERROR|Fatal)", line)]
    if result.returncode != 0 or failures:
        detail = failures[0] if failures else f"exit {result.returncode}"
        raise BenchError(f"{name} deck failed: {detail} (see {log} and {errors_log})")
    return lines


def read_table(path):
    """Read a wrdata file with vector names into a dict of columns."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    with path.open() as handle:
        names = handle.readline().split()
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path} has an unreadable line: {error}") from error
    if data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise BenchError(f"{path} holds {data.shape[1]} columns for {len(names)} names, or a non-finite value")
    return {name: data[:, index] for index, name in enumerate(names)}


def read_codes(mode):
    """Codes that the core deck reads after calibration, in order."""
    codes = []
    for fine, taps in READS[mode].items():
        codes += [UNITS * tap + fine for tap in (16,) + taps]
    return codes


def read_points(lines, codes, passes=1):
    """Sweep point of each search trial and of each code read after calibration."""
    search, final, trims, trim = [], {}, set(), None
    for line in lines:
        match = POINT_LINE.search(line)
        if match:
            point, kind, code = int(match.group(1)), match.group(2), int(match.group(3))
            if kind == "search":
                search.append((point, code))
            elif match.group(4) is None:
                raise BenchError(f"core deck line names no tap: {line.strip()}")
            else:
                final[UNITS * int(match.group(4)) + int(match.group(5))] = point
                trims.add(code)
        found = re.match(r"trim_code = ([0-9.e+-]+)\s*$", line)
        if found:
            trim = int(round(float(found.group(1))))
    missing = [code for code in codes if code not in final]
    if trim is None or len(search) != 4 + passes or missing:
        raise BenchError(f"core deck log lacks the trim code, a search trial or codes {missing}")
    if trims != {trim}:
        raise BenchError(f"the core deck's passes read codes at trim codes {sorted(trims)}, not at {trim} alone")
    return search, final, trim


def residual(columns, point):
    """Current from IB into the coarse tap through the run switch and sense resistor."""
    # PSP reports ids unsigned when the channel runs source to drain
    direction = 1.0 if columns["v(ib)"][point] - columns["v(ct)"][point] >= 0 else -1.0
    switch, sense = RESIDUAL_COLUMNS[:2], RESIDUAL_COLUMNS[2]
    return direction * sum(columns[name][point] for name in switch) - columns[sense][point]


def coarse_taps(columns, point):
    """VREFN, taps c1 to c31 and VREFP at one point."""
    names = ["v(vrefn)"] + [f"v(c{tap})" for tap in range(1, UNITS)] + ["v(vrefp)"]
    return np.array([columns[name][point] for name in names])


def interp_taps(columns, point):
    """IB, taps t1 to t31 and the top at one point."""
    names = ["v(ib)"] + [f"v(t{tap})" for tap in range(1, UNITS)] + ["v(top)"]
    return np.array([columns[name][point] for name in names])


def unit_errors(steps):
    """Relative error of each unit against the mean of all."""
    steps = np.asarray(steps, dtype=float)
    if np.any(steps <= 0):
        raise BenchError("a unit has a zero or negative value")
    return steps / steps.mean() - 1.0


def parameters(columns, final):
    """The model's parameters from the core deck's points after calibration, by code."""
    middle = final[512]
    taps = coarse_taps(columns, middle)
    currents = np.array([columns[f"@n.xstring.xunit{unit}.nr1[ibody]"][middle] for unit in range(UNITS)])
    if not (np.all(currents > 0) or np.all(currents < 0)):
        raise BenchError("the coarse unit currents do not all flow one way")
    resistances = np.diff(taps) / np.abs(currents)
    interp = interp_taps(columns, middle)
    step = (taps[-1] - taps[0]) / UNITS

    # The 1 Mohm sense resistor across the run switch moves it by under 1%, left out
    tap_switch = 1.0 / sum(columns[name][middle] for name in TAP_SWITCH)
    run_switch = 1.0 / sum(columns[name][middle] for name in RUN_SWITCH)
    if not 1e3 < tap_switch + run_switch < 1e5:
        raise BenchError(f"the tap and run switches read {tap_switch + run_switch:.4g} ohm, an unsaved or off switch")
    values = {f"coarse_error{unit}": error for unit, error in enumerate(unit_errors(resistances))}
    values.update({f"interp_error{unit}": error for unit, error in enumerate(unit_errors(np.diff(interp)))})
    values["span_error"] = (interp[-1] - interp[0]) / step - 1.0
    values["coarse_unit_ohm"] = float(resistances.mean())
    values["switch_ohm"] = tap_switch + run_switch
    for name, code in RESIDUAL_CODES.items():
        values[f"residual_{name}"] = residual(columns, final[code])
    return values


def output_offsets(columns, final):
    """Buffer offset at the offset codes, from VOUT and the buffer input of the core deck."""
    return {f"offset_{name}": columns["v(vout)"][final[code]] - columns["v(buffer_in)"][final[code]]
            for name, code in OFFSET_CODES.items()}


def buffer_offsets(columns, vrefn=0.3, vrefp=1.3):
    """Buffer offset at the offset codes' levels, from the buffer deck's DC sweep."""
    values = {}
    for name, code in OFFSET_CODES.items():
        level = vrefn + (vrefp - vrefn) * code / CODES
        found = np.nonzero(np.abs(columns["v(input)"] - level) < 1e-6)[0]
        if found.size != 1:
            raise BenchError(f"buffer sweep has no single point at {level:.6f} V")
        values[f"offset_{name}"] = columns["v(vout)"][found[0]] - columns["v(input)"][found[0]]
    return values


def output_dnl(columns, final):
    """Boundary DNL at VOUT: code 32k against code 32k-1."""
    result = {}
    for name, tap in BOUNDARIES.items():
        high, low = final[UNITS * tap], final[UNITS * tap - 1]
        lsb = (columns["v(vrefp)"][high] - columns["v(vrefn)"][high]) / CODES
        result[name] = (columns["v(vout)"][high] - columns["v(vout)"][low]) / lsb - 1.0
    return result


def output_inl(columns, final, codes):
    """End-point INL at VOUT of the given codes, against codes 0 and 1023."""
    bottom = columns["v(vout)"][final[0]]
    lsb = (columns["v(vout)"][final[CODES - 1]] - bottom) / (CODES - 1)
    if lsb <= 0:
        raise BenchError("VOUT does not rise from code 0 to full scale")
    return {code: (columns["v(vout)"][final[code]] - bottom) / lsb - code for code in codes}


def time_constant(columns, step_time=1.0e-6):
    """Time from the input step to 63.2% of the output step."""
    time, output = columns["time"], columns["v(vout)"]
    before = time < 0.95 * step_time
    if before.sum() < 5 or time[-1] < 4 * step_time:
        raise BenchError("buffer step holds too few points before or after the step")
    start = float(output[before][-1])
    end = float(output[-1])
    if abs(end - start) < 1e-3:
        raise BenchError("buffer output did not follow the step")
    level = start + (1.0 - math.exp(-1.0)) * (end - start)
    after = np.nonzero((time > step_time) & ((output - level) * np.sign(end - start) >= 0))[0]
    if after.size == 0:
        raise BenchError("buffer output never reached 63% of the step")
    index = after[0]
    fraction = (level - output[index - 1]) / (output[index] - output[index - 1])
    crossing = time[index - 1] + fraction * (time[index] - time[index - 1])
    return crossing - step_time


def endpoint_inl(volts):
    """INL of each code against the end-point line, in end-point LSB."""
    volts = np.asarray(volts, dtype=float)
    lsb = (volts[-1] - volts[0]) / (len(volts) - 1)
    if lsb <= 0:
        raise BenchError("the transfer curve does not rise from code 0 to full scale")
    return (volts - volts[0] - np.arange(len(volts)) * lsb) / lsb, lsb


def largest(values):
    """The signed value of largest magnitude."""
    values = np.asarray(values, dtype=float)
    return float(values[np.argmax(np.abs(values))])


def model_figures(volts, vrefp, vrefn):
    """INL of every code, smallest step and boundary DNL of the swept model."""
    volts = np.asarray(volts, dtype=float)
    if volts.shape != (CODES,) or not np.all(np.isfinite(volts)):
        raise BenchError(f"model sweep holds {volts.shape} values, not {CODES}")
    inl, lsb = endpoint_inl(volts)
    ideal = (vrefp - vrefn) / CODES
    dnl = {name: (volts[UNITS * tap] - volts[UNITS * tap - 1]) / ideal - 1.0
           for name, tap in BOUNDARIES.items()}
    return inl, float(np.min(np.diff(volts)) / lsb), dnl


def instance_lines(values):
    """Continuation lines of the model card."""
    return "\n".join(f"+ {name}={value:.12g}" for name, value in values.items())


def environment():
    """The run's folder, header, netlist and corner, as signoff sets them."""
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD_LOGIC"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"run it as a signoff command bench; {', '.join(missing)} not set")
    return {name: os.environ[name] for name in names}


def core_deck(settings, mode):
    """The core deck of one mode, with the output path and a pass at fine tap 31 in match."""
    output = mode == "match"
    reads = READS[mode]
    taps = DECK_TAPS + OUTPUT_TAPS if output else DECK_TAPS
    resets = [f"alter vtap{tap} dc = {int(tap == 16)}" for tap in taps]
    return render(BENCHES / "model_core.sp", {
        "HEADER": settings["SIGNOFF_HEADER"], "NETLIST": settings["SIGNOFF_NETLIST"],
        "OUTPUT": f".include {BENCHES / 'model_output.sp'}" if output else "* Output path left out",
        "OUTPUT_NODES": "v(buffer_in) v(vout)" if output else "", "OUTPUT_ON": int(output),
        "BUFFER_FRACTIONS": fractions(LEG_STEPS),
        "FRACTIONS": fractions(LEG_STEPS), "OFF_FRACTIONS": off_fractions(),
        "TAP_FRACTIONS": fractions(TAP_STEPS), "NEAR": fractions(NEAR_STEPS),
        "STEPS": LEG_STEPS, "TAP_STEPS": TAP_STEPS, "NEAR_STEPS": NEAR_STEPS,
        "PASSES": " ".join(str(fine) for fine in reads), "TAP_RESET": "\n  ".join(resets),
        "GATE7": "on7 off7" if output else "idle_on idle_off",
        "GATE23": "on23 off23" if output else "idle_on idle_off",
        "TAPS0": " ".join(str(tap) for tap in reads[0]),
        "TAPS31": " ".join(str(tap) for tap in reads.get(UNITS - 1, reads[0]))})


def run_core(folder, settings, mode):
    codes = read_codes(mode)
    output = mode == "match"
    where = " at VOUT" if output else ", without the output path"
    report(f"core deck: DC trim search at tap 16, then codes {', '.join(str(code) for code in codes)}{where}, "
           f"in one sweep for each fine tap")
    text = core_deck(settings, mode)
    lines = run_ngspice(folder, "core", text)
    search, final, trim = read_points(lines, codes, len(READS[mode]))
    tables = [read_table(folder / f"core_fine{fine}") for fine in READS[mode]]
    columns = {name: np.concatenate([table[name] for table in tables]) for name in tables[0]}
    if len(columns["v(ib)"]) != max(final.values()) + 1:
        raise BenchError(f"the core tables hold {len(columns['v(ib)'])} points, the log {max(final.values()) + 1}")
    for point, code in search:
        report(f"core deck: trial {code}, residual {residual(columns, point) * 1e9:.3f} nA")
    for code, point in sorted(final.items()):
        offset = columns["v(x)"][point] - columns["v(vrefp)"][point]
        if abs(offset) > X_TOLERANCE:
            raise BenchError(f"X sits {offset * 1e3:.1f} mV from VREFP at code {code}: the operating point is not the working one")
        if output:
            tap = columns["v(ib)"][point] if code % UNITS == 0 else columns["v(t31)"][point]
            report(f"core deck: code {code}, buffer input {columns['v(buffer_in)'][point]:.6f} V "
                   f"({(columns['v(buffer_in)'][point] - tap) * 1e6:.3f} uV from its tap), "
                   f"VOUT {columns['v(vout)'][point]:.6f} V")
    check_repeats(columns, final)
    report(f"core deck: trim code {trim}, {len(columns['v(ib)'])} sweep points")
    return columns, final, trim


def check_repeats(columns, final):
    """Fail where IB differs between two reads of one coarse tap."""
    for code, point in final.items():
        for other, second in final.items():
            if other > code and other // UNITS == code // UNITS:
                moved = columns["v(ib)"][second] - columns["v(ib)"][point]
                if abs(moved) > REPEAT_TOLERANCE:
                    raise BenchError(f"IB at coarse tap {code // UNITS} moved {moved * 1e6:.1f} uV "
                                     f"between codes {code} and {other}")


def run_buffer(folder, settings):
    report("buffer deck: offset from 0.3 to 1.3 V and a 10 mV step at 0.8 V")
    text = render(BENCHES / "model_buffer.sp", {
        "HEADER": settings["SIGNOFF_HEADER"], "NETLIST": settings["SIGNOFF_NETLIST"]})
    run_ngspice(folder, "buffer", text)
    offsets = buffer_offsets(read_table(folder / "buffer_dc.txt"))
    tau = time_constant(read_table(folder / "buffer.txt"))
    report(f"buffer deck: offset {', '.join(f'{value * 1e6:.1f}' for value in offsets.values())} uV "
           f"at codes {', '.join(str(code) for code in OFFSET_CODES.values())}, time constant {tau * 1e9:.1f} ns")
    return offsets, tau


def run_model(folder, settings, values, vrefp, vrefn):
    report("sweep: all 1024 codes of the model in DC")
    text = render(BENCHES / "model_sweep.sp", {
        "HEADER": settings["SIGNOFF_HEADER"], "LOGIC": settings["SIGNOFF_VDD_LOGIC"],
        "VREFP": f"{vrefp:.12g}", "VREFN": f"{vrefn:.12g}", "PARAMETERS": instance_lines(values)})
    run_ngspice(folder, "sweep", text)
    columns = read_table(folder / "model.txt")
    return columns["v(vout)"]


def run_string(folder, settings, columns, final):
    """Tap 16 and unit 15 of a string-only deck against the core deck, at one seed."""
    text = render(BENCHES / "model_string.sp", {
        "HEADER": settings["SIGNOFF_HEADER"], "NETLIST": settings["SIGNOFF_NETLIST"]})
    run_ngspice(folder, "string", text)
    alone = read_table(folder / "string.txt")
    middle = final[512]
    unit_alone = (alone["v(c16)"][0] - alone["v(c15)"][0]) / abs(alone["@n.xstring.xunit15.nr1[ibody]"][0])
    unit_core = ((columns["v(c16)"][middle] - columns["v(c15)"][middle])
                 / abs(columns["@n.xstring.xunit15.nr1[ibody]"][middle]))
    report(f"draw check: tap 16 at {alone['v(c16)'][0]:.9f} V in the string-only deck, "
           f"{columns['v(c16)'][middle]:.9f} V in the core deck")
    report(f"draw check: unit 15 at {unit_alone:.4f} ohm in the string-only deck, "
           f"{unit_core:.4f} ohm in the core deck")


def main(argv):
    if len(argv) != 2 or argv[1] not in ("inl", "match"):
        print(USAGE)
        return 2
    mode = argv[1]
    settings = environment()
    folder = Path(settings["SIGNOFF_DIR"])
    seed = os.environ.get("SIGNOFF_SEED") or "none (nominal)"
    report(f"{mode} at {settings['SIGNOFF_CORNER']}, seed {seed}")

    # Take the die's figures from one core deck and one buffer deck
    columns, final, trim = run_core(folder, settings, mode)
    values = parameters(columns, final)
    offsets, values["tau"] = run_buffer(folder, settings)
    if mode == "match":
        report("parameters: buffer offset from the core deck, the buffer deck's drawn on another die")
        offsets = output_offsets(columns, final)
    values.update(offsets)
    report(f"parameters: span error {values['span_error'] * 1e6:.2f} ppm, switches {values['switch_ohm']:.0f} ohm, "
           f"residual {values['residual_bottom'] * 1e9:.3f}, {values['residual_middle'] * 1e9:.3f}, "
           f"{values['residual_top'] * 1e9:.3f} nA, buffer offset {values['offset_bottom'] * 1e6:.1f}, "
           f"{values['offset_middle'] * 1e6:.1f}, {values['offset_top'] * 1e6:.1f} uV")

    # Sweep the model with the die's figures
    vrefp = float(columns["v(vrefp)"][final[512]])
    vrefn = float(columns["v(vrefn)"][final[512]])
    volts = run_model(folder, settings, values, vrefp, vrefn)
    inl, step, dnl = model_figures(volts, vrefp, vrefn)

    print(f"trim_code = {trim}")
    if mode == "inl":
        print(f"inl_lsb = {largest(inl):.5f}")
        print(f"min_step_lsb = {step:.5f}")
        for name, value in dnl.items():
            report(f"boundary {name}")
            print(f"boundary_dnl_lsb = {value:.5f}")
    else:
        run_string(folder, settings, columns, final)
        measured = output_dnl(columns, final)
        for name in BOUNDARIES:
            report(f"boundary {name}: model {dnl[name]:.5f} LSB, VOUT {measured[name]:.5f} LSB")
            print(f"gap_lsb = {dnl[name] - measured[name]:.5f}")
        for name in BOUNDARIES:
            print(f"model_dnl_lsb = {dnl[name]:.5f}")
        measured = output_inl(columns, final, INL_CODES)
        for code in INL_CODES:
            report(f"code {code}: model INL {inl[code]:.5f} LSB, VOUT {measured[code]:.5f} LSB")
            print(f"inl_gap_lsb = {inl[code] - measured[code]:.5f}")

    simulations = resource.getrusage(resource.RUSAGE_CHILDREN)
    script = resource.getrusage(resource.RUSAGE_SELF)
    spent = simulations.ru_utime + simulations.ru_stime
    report(f"CPU time {spent + script.ru_utime + script.ru_stime:.1f} s, of which the simulations {spent:.1f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except BenchError as error:
        print(f"model: failed: {error}", flush=True)
        sys.exit(1)
