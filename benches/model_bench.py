import csv
import json
import math
import os
import pathlib
import re
import sys

from benches import line
from benches.codes import data_table
from benches.column_bench import START as COLUMN_START
from benches.column_bench import BenchError, bench_text, check_supply, check_vint, row_sources, run_ngspice, simulate, typical_trim
from benches.column_bench import deck as column_deck
from model import pixel
from trim.procedure import Reading, offset

ROOT = pathlib.Path(__file__).resolve().parent.parent
MIDGRAY = 4  # code 5
CATHODE = -2.1
CATHODE_STEPS = (0.0, -0.2, -0.1, 0.1, 0.2)  # V about CATHODE, so that the anode spans 0.4 V in emission
GATE_STEPS = [0.6 + 0.02 * index for index in range(91)]
SOURCE_STEPS = (0.2, 0.4, 0.6, 0.8, 1.0)
OLED_STEPS = [2.0 + 0.02 * index for index in range(61)]
START = 1e-6
STEP_HOLD = 2e-6
DROOP_TEMPERATURE = 70
FRAME = 8.3e-3
HOLD_CODES = (0, 4, 15)  # codes 1, 5 and 16; the drift of the others is interpolated
NOISE_BAND = (1.0, 1e3)


def header():
    return [f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]


def supplies():
    vdd, vlogic = os.environ["SIGNOFF_VDD"], os.environ["SIGNOFF_VLOGIC"]
    return [f".param vdd={vdd}", f".param vlogic={vlogic}"]


def node(name):
    """Row 0's inner net as the netlist names it: flat in an extraction, by instance in the schematic."""
    text = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    if re.search(rf"(?mi)\bxrow0_{name}\b", text):
        return f"xarray.xrow0_{name}"
    if re.search(r"(?mi)^xrow0\s", text):
        return f"xarray.xrow0.{name}"
    raise BenchError(f"row 0's net {name} is in neither form in {os.environ['SIGNOFF_NETLIST']}")


def numbers(text, names, run):
    """Values printed as 'name = number' by a run; every name must be there."""
    found = {}
    for name in names:
        match = re.search(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", text)
        if not match:
            raise BenchError(f"{run}: {name} was not measured")
        try:
            found[name] = float(match[1])
        except ValueError:
            raise BenchError(f"{run}: {name} is not a number ({match[1]!r})") from None
        if not math.isfinite(found[name]):
            raise BenchError(f"{run}: {name} is {match[1]}")
    return found


def table(path, columns, run, skip=0):
    """Rows of numbers that ngspice's wrdata wrote, as columns of the given count, after the
    first skip lines."""
    try:
        lines = pathlib.Path(path).read_text().split("\n")[skip:]
    except OSError:
        raise BenchError(f"{run}: no data in {path}") from None
    rows = []
    for text in lines:
        if not text.strip():
            continue
        try:
            values = [float(value) for value in text.split()]
        except ValueError:
            raise BenchError(f"{run}: unreadable line in {path}: {text!r}") from None
        if len(values) != columns:
            raise BenchError(f"{run}: {len(values)} columns in {path}, {columns} expected")
        rows.append(values)
    if not rows:
        raise BenchError(f"{run}: {path} is empty")
    return rows


def folder():
    return pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))


# BLOCK RUNS

def without_oled():
    """The array fixture with row 0's OLED taken out, so that a source can hold its anode."""
    text = bench_text("array_fixture.spice")
    if "Xoled0 anode0 cathode0 oled\n" not in text:
        raise BenchError("the array fixture has no OLED on row 0 to take out")
    return text.replace("Xoled0 anode0 cathode0 oled\n", "")


def with_cathode(text, steps):
    """A column deck with the cathode moved to CATHODE + step at each (time, step)."""
    included = re.search(r"(?m)^\.include \S*array_fixture\.spice$", text)
    if not included:
        raise BenchError("the column deck does not include the array fixture")
    fixture = bench_text("array_fixture.spice")
    supply = re.search(r"(?m)^Vcat cat 0 (\S+)$", fixture)
    if not supply:
        raise BenchError("the array fixture has no cathode supply")
    if float(supply[1]) != CATHODE:
        raise BenchError(f"the array fixture holds the cathode at {supply[1]} V, not {CATHODE:g} V")
    points = [(0.0, CATHODE)]
    for at, step in steps:
        points += [(at, points[-1][1]), (at + 0.1e-6, CATHODE + step)]
    cathode = "Vcat cat 0 pwl(" + " ".join(f"{t:.9g} {v:.6g}" for t, v in points) + ")"
    fixture = fixture[:supply.start()] + cathode + fixture[supply.end():]
    return text[:included.start()] + fixture + text[included.end():]


def phase_marks(start):
    """Times of the readings in a line that starts at start: V(G,S) after the compensation and
    after the write, VINT and VREF just before CMP falls, DATA just before WR falls, VINT just
    before SEL falls, and V(G,S) and the anode at the end of each cathode step in emission."""
    emission = start + line.EMISSION_START * line.CYCLE + STEP_HOLD
    marks = {"comp": start + 49.5 * line.CYCLE, "write": start + 70.8 * line.CYCLE,
             "vint_comp": start + 47.5 * line.CYCLE, "vref": start + 47.5 * line.CYCLE,
             "data": start + 69.5 * line.CYCLE, "vint_write": start + 70.8 * line.CYCLE}
    steps = [(emission + index * STEP_HOLD, step) for index, step in enumerate(CATHODE_STEPS)]
    emits = [at + STEP_HOLD - 0.05e-6 for at, _ in steps]
    return marks, steps, emits


def phases_run(level, temp=None):
    """Row 0 written once at one buffer input in the column bench's own deck, so that the
    generator carries the row through reset, compensation and write as it does in the column.
    In emission the cathode steps, and the anode follows it through the OLED. Returns V(G,S)
    after the compensation and after the write, VINT, VREF and DATA where they count, and
    (anode, V(G,S)) at each cathode step."""
    steps_time = (len(CATHODE_STEPS) + 1) * STEP_HOLD
    vdd, vlogic = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VLOGIC"])
    text, _ = column_deck([(0, level)], typical_trim(), vdd, vlogic, steps_time, temp)
    marks, steps, emits = phase_marks(COLUMN_START)
    text = with_cathode(text, [(at, step) for at, step in steps if step])
    gate = node("g")
    probes = {"comp": "vgs", "write": "vgs", "vint_comp": "v(vint)", "vref": "v(vref)", "data": "v(data)",
              "vint_write": "v(vint)"}
    control = [f"save v({gate}) v(anode0) v(vref) v(data)", f"let vgs = v({gate}) - v(anode0)"]
    tran = re.search(r"(?m)^tran .*$", text)
    if not tran:
        raise BenchError("the column deck runs no transient")
    lines = [f"meas tran {name} find {probes[name]} at={at:.9g}" for name, at in marks.items()]
    for index, at in enumerate(emits):
        lines += [f"meas tran vgs_emit{index} find vgs at={at:.9g}", f"meas tran anode_emit{index} find v(anode0) at={at:.9g}"]
    text = text[:tran.start()] + control[0] + "\n" + tran[0] + "\n" + control[1] + "\n" + "\n".join(lines) + text[tran.end():]
    names = list(marks) + [f"{kind}_emit{index}" for index in range(len(emits)) for kind in ("vgs", "anode")]
    name = f"model_phases_{level:.4f}".replace(".", "p")
    printed = run_ngspice(name, text)
    check_supply(printed, vdd, name)
    check_vint(printed, name)
    found = numbers(printed, names, name)
    return {**{mark: found[mark] for mark in marks},
            "emit": [(found[f"anode_emit{index}"], found[f"vgs_emit{index}"]) for index in range(len(emits))]}


def driver_run(vint, temp=None):
    """The driver's I-V in place: row 0's gate and anode held by sources, the supply path on."""
    gate = node("g")
    parts = ["driver I-V in place", *header(), *supplies(),
             without_oled(),
             bench_text("rows_held.spice"),
             "Vvref vref 0 1.6", "Vdata data 0 1.6",
             f"Vgate {gate} 0 1", "Vanode anode_force 0 0.2", "Rsense anode_force anode0 1", f"Vvint vint 0 {vint:.6g}",
             "Rhold_sel0 sel0 0 2k", "Rhold_pre0 pre0 0 2k", "Rhold_ref0 ref0 0 2k",
             "Rhold_cmp0 cmp0 0 2k", "Rhold_wr0 wr0 0 2k", "Rhold_em0 em0 vpix 2k",
             ".option gmin=1e-15"]
    if temp is not None:
        parts.append(f".temp {temp:g}")
    parts += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for index, source in enumerate(SOURCE_STEPS):
        parts += [f"alter Vanode dc = {source:g}",
                  f"dc Vgate {source + GATE_STEPS[0]:.4g} {source + GATE_STEPS[-1]:.4g} {GATE_STEPS[1] - GATE_STEPS[0]:.4g}",
                  f"let vgs = v({gate}) - v(anode0)", "let vs = v(anode0)", "let id = abs(i(vanode))",
                  f"wrdata driver_{index}.txt vgs vs id"]
    parts += [".endc", ".end"]
    run_ngspice("model_driver", "\n".join(parts) + "\n")
    points = []
    for index in range(len(SOURCE_STEPS)):
        path = folder() / f"driver_{index}.txt"
        rows = table_with_names(path, 3, "model_driver")
        points += [(vgs, vs, current) for vgs, vs, current in rows]
    return points


def table_with_names(path, columns, run, scale=False):
    """wrdata's columns after its sweep scale (with the scale first if asked), with the vector
    names on the first line."""
    return [row if scale else row[1:] for row in table(path, columns + 1, run, skip=1)]


def oled_run(temp=None):
    """The bench OLED's I-V, anode against cathode."""
    parts = ["oled I-V", *header(), bench_text("oled.spice"), "Vanode anode 0 2", "Xoled anode 0 oled"]
    if temp is not None:
        parts.append(f".temp {temp:g}")
    parts += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"dc Vanode {OLED_STEPS[0]:g} {OLED_STEPS[-1]:g} {OLED_STEPS[1] - OLED_STEPS[0]:g}",
              "let va = v(anode)", "let ia = abs(i(vanode))", "wrdata oled.txt va ia", ".endc", ".end"]
    run_ngspice("model_oled", "\n".join(parts) + "\n")
    return [(volts, current) for volts, current in table_with_names(folder() / "oled.txt", 2, "model_oled")]


# MODEL FROM THE BLOCK RUNS

def parameters(temp=None):
    """Every parameter of the pixel model at this corner, from the block runs alone, with the
    data level of each code at DATA and VINT at the end of the compensation. VREF, DATA and VINT
    are read in the same runs as the gate's steps, so that a mismatch sample's column offsets
    are the ones that the gate saw."""
    temp_c = float(os.environ["SIGNOFF_TEMP"]) if temp is None else temp
    _, codes = data_table()
    phases = [phases_run(level, temp) for level in (codes[0], codes[15])]
    vint_comp = sum(phase["vint_comp"] for phase in phases) / len(phases)
    vint = sum(phase["vint_write"] for phase in phases) / len(phases)
    vref = sum(phase["vref"] for phase in phases) / len(phases)
    offsets = [phase["data"] - level for phase, level in zip(phases, (codes[0], codes[15]))]
    data = [level + offsets[0] + (offsets[1] - offsets[0]) * (level - codes[0]) / (codes[15] - codes[0])
            for level in codes]
    driver = pixel.fit_driver(driver_run(vint_comp, temp), temp_c)
    oled = pixel.fit_oled(oled_run(temp))
    params = pixel.Parameters(
        driver=driver, oled=oled, vref=vref, vint=vint, cathode=CATHODE,
        **pixel.coupling_from_phases([phase["data"] for phase in phases], vref, vint, phases, driver))
    return params, codes, data, vint_comp


def code_errors(model, measured):
    """Each code's model current against the transistors', relative and signed, and the largest
    magnitude."""
    if len(model) != len(measured) or not model:
        raise BenchError(f"{len(model)} model currents against {len(measured)} measured")
    errors = []
    for code, (predicted, actual) in enumerate(zip(model, measured), start=1):
        for value in (predicted, actual):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise BenchError(f"code {code}: current {value!r} is not a positive number")
        errors.append(predicted / actual - 1)
    return errors, max(abs(error) for error in errors)


def agreement():
    params, codes, data, vint_comp = parameters()
    model_current = pixel.emission_current(params, data[MIDGRAY])
    measured, _ = simulate("column_midgray", [(0, codes[MIDGRAY])], typical_trim())
    transistor = measured[0]
    error = abs(model_current - transistor) / transistor
    coded, _ = simulate("codes", [(row, codes[row]) for row in range(16)], typical_trim())
    currents = [pixel.emission_current(params, level) for level in data]
    errors, worst = code_errors(currents, [coded[row] for row in range(16)])
    record = {**pixel.to_record(params), "vint_comp": vint_comp, "data_mid": data[MIDGRAY],
              "model_na": model_current * 1e9, "transistor_na": transistor * 1e9}
    (folder() / "model_parameters.json").write_text(json.dumps(record, indent=1) + "\n")

    print(f"vint_comp_v = {vint_comp:.5f}")
    print(f"vint_write_v = {params.vint:.5f}")
    print(f"vref_v = {params.vref:.5f}")
    print(f"k = {params.k:.5f}")
    print(f"vgs_comp_v = {params.vgs_comp:.5f}")
    print(f"residual_mv = {(params.vgs_comp - pixel.threshold(params.driver, vint_comp)) * 1e3:.3f}")
    print(f"bootstrap_loss = {params.bootstrap_loss:.5f}")
    print(f"driver_fit_pct = {params.driver.fit_error * 100:.4f}")
    print(f"anode_v = {pixel.anode_voltage(params.oled, model_current, params.cathode):.5f}")
    print(f"model_na = {model_current * 1e9:.4f}")
    print(f"transistor_na = {transistor * 1e9:.4f}")
    print(f"midgray_error_pct = {error * 100:.4f}")
    for code, value in enumerate(errors, start=1):
        print(f"code{code}_error_pct = {value * 100:+.4f}")
    print(f"code_error_worst_pct = {worst * 100:.4f}")
    return 0


def hold_run(params, level, anode, temp):
    """Row 0 written at one data level and held with its anode at its emission level, while DATA
    swings full scale for the other rows: the drift of V(G,S), then the step that 1 fC gives it."""
    gate = node("g")
    black, codes = data_table()
    end = START + line.LINE
    drift_from, drift_to = 0.1e-3, 1.1e-3
    kick = drift_to + 20e-6
    swing = f"pwl(0 {level:.6g} {end:.9g} {level:.6g} {end + 20e-9:.9g} {black:g} {end + 7.7e-6:.9g} {black:g} " \
            f"{end + 7.72e-6:.9g} {codes[15]:.6g} {end + 15.4e-6:.9g} {codes[15]:.6g} {end + 15.42e-6:.9g} {black:g}) r={end:.9g}"
    parts = ["pixel hold with the anode held", *header(), *supplies(), without_oled(),
             bench_text("rows_held.spice"), bench_text("data_load.spice"),
             f"Vvref vref_source 0 {params.vref:.6g}", "Rvref vref_source vref 1k",
             f"Vdata data_source 0 {swing}", "Rdata data_source data_near 1k", "Xline data_near data 0 data_load",
             f"Vanode anode_force 0 pwl(0 {params.vint:.6g} {end:.9g} {params.vint:.6g} {end + 0.5e-6:.9g} {anode:.6g})",
             "Rsense anode_force anode0 1", f"Vvint vint 0 {params.vint:.6g}",
             f"Ikick 0 {gate} pulse(0 1n {kick:.9g} 1n 1n 1u 1)",
             *row_sources(0, [START], float(os.environ["SIGNOFF_VDD"])), ".option gmin=1e-16 klu", f".temp {temp:g}",
             ".control", "set num_threads=1", f"save v({gate}) v(anode0)",
             f"tran 50n {kick + 30e-6:.9g} 0 1u", f"let vgs = v({gate}) - v(anode0)",
             f"meas tran vgs_from find vgs at={drift_from:.9g}", f"meas tran vgs_to find vgs at={drift_to:.9g}",
             f"meas tran vgs_before find vgs at={kick - 1e-6:.9g}", f"meas tran vgs_after find vgs at={kick + 20e-6:.9g}",
             ".endc", ".end"]
    name = f"model_hold_{level:.4f}".replace(".", "p")
    found = numbers(run_ngspice(name, "\n".join(parts) + "\n"), ["vgs_from", "vgs_to", "vgs_before", "vgs_after"], name)
    drift = (found["vgs_to"] - found["vgs_from"]) / (drift_to - drift_from)
    step = found["vgs_after"] - found["vgs_before"] - drift * 21e-6
    if step <= 0:
        raise BenchError(f"{name}: 1 fC into the gate moved it by {step:.3g} V")
    return drift, 1e-15 / step


def noise_run(params, data, temp):
    """Output current noise of row 0 with its gate held at each code's emission level and its
    OLED in place, from .noise."""
    gate = node("g")
    parts = ["pixel current noise", *header(), *supplies(), bench_text("array_fixture.spice"),
             f"Vvint vint 0 {params.vint:.6g}", bench_text("rows_held.spice"), "Vvref vref 0 1.6", "Vdata data 0 1.6",
             f"Vgate {gate} 0 dc 1 ac 1",
             "Rhold_sel0 sel0 0 2k", "Rhold_pre0 pre0 0 2k", "Rhold_ref0 ref0 0 2k",
             "Rhold_cmp0 cmp0 0 2k", "Rhold_wr0 wr0 0 2k", "Rhold_em0 em0 vpix 2k",
             "Hsense sense 0 Vlight0 1", ".option gmin=1e-15", f".temp {temp:g}",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for index, level in enumerate(data):
        current = pixel.emission_current(params, level)
        anode = pixel.anode_voltage(params.oled, current, params.cathode)
        parts += [f"alter Vgate dc = {anode + pixel.gate_source(params, level, anode):.6g}", "op",
                  f"let current_{index} = abs(i(Vlight0))", f"print current_{index}",
                  f"noise v(sense) Vgate dec 10 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}",
                  f"setplot noise{2 * index + 1}", "let density = onoise_spectrum * onoise_spectrum",
                  f"wrdata noise_{index}.txt density", "setplot const"]
    parts += [".endc", ".end"]
    text = run_ngspice("model_noise", "\n".join(parts) + "\n")
    found = numbers(text, [f"current_{index}" for index in range(len(data))], "model_noise")
    spectra = [[tuple(row) for row in table_with_names(folder() / f"noise_{index}.txt", 1, "model_noise", scale=True)]
               for index in range(len(data))]
    return spectra, [found[f"current_{index}"] for index in range(len(data))]


def records():
    """Per code at this corner: the model's current and its error against the square law, the
    droop over a frame at 70 C, and the current noise over the band. Written to model_records.csv."""
    temp = float(os.environ["SIGNOFF_TEMP"])
    params, codes, data, _ = parameters()
    currents = [pixel.emission_current(params, level) for level in data]
    zero = offset(Reading(data[0], currents[0]), Reading(data[15], currents[15]))
    law = pixel.law_errors(data, currents, zero)

    hot, _, hot_data, _ = parameters(DROOP_TEMPERATURE)
    held = {}
    for code in HOLD_CODES:
        current = pixel.emission_current(hot, hot_data[code])
        held[code] = hold_run(hot, hot_data[code], pixel.anode_voltage(hot.oled, current, hot.cathode), DROOP_TEMPERATURE)
    droops = []
    for code, level in enumerate(hot_data):
        drift = interpolate(code, {held_code: value[0] for held_code, value in held.items()})
        droops.append(pixel.droop(hot, level, drift, FRAME))
    capacitance = sum(value[1] for value in held.values()) / len(held)

    spectra, noise_currents = noise_run(params, data, temp)
    measured, _ = simulate("codes", [(row, codes[row]) for row in range(16)], typical_trim())
    noises = [pixel.noise(params, level, spectrum, NOISE_BAND, capacitance, temp)
              for level, spectrum in zip(data, spectra)]

    path = folder() / "model_records.csv"
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "code", "vdata_v", "current_na", "law_error_pct", "droop_70c_pct",
                         "noise_band_pct", "noise_sampled_pct", "noise_run_current_na", "transistor_na"])
        for code in range(16):
            writer.writerow([os.environ["SIGNOFF_CORNER"], code + 1, f"{data[code]:.5f}", f"{currents[code] * 1e9:.4f}",
                             f"{law[code] * 100:.4f}", f"{droops[code] * 100:.4f}", f"{noises[code][0] * 100:.5f}",
                             f"{noises[code][1] * 100:.5f}", f"{noise_currents[code] * 1e9:.4f}",
                             f"{measured[code] * 1e9:.4f}"])
    (folder() / "model_parameters.json").write_text(json.dumps(pixel.to_record(params), indent=1) + "\n")

    _, worst = code_errors(currents, [measured[row] for row in range(16)])
    print(f"code_error_worst_pct = {worst * 100:.4f}")
    print(f"law_error_worst_pct = {max(abs(value) for value in law) * 100:.4f}")
    print(f"droop_70c_worst_pct = {max(droops) * 100:.4f}")
    print(f"gate_capacitance_ff = {capacitance * 1e15:.2f}")
    print(f"noise_band_worst_pct = {max(value[0] for value in noises) * 100:.5f}")
    print(f"noise_sampled_worst_pct = {max(value[1] for value in noises) * 100:.5f}")
    return 0


def interpolate(code, values):
    """Linear in the code between the codes that were run."""
    known = sorted(values)
    if code <= known[0]:
        return values[known[0]]
    if code >= known[-1]:
        return values[known[-1]]
    for low, high in zip(known, known[1:]):
        if low <= code <= high:
            return values[low] + (values[high] - values[low]) * (code - low) / (high - low)
    raise BenchError(f"code {code} is outside {known}")


def main(argv):
    modes = {"agreement": agreement, "records": records}
    if len(argv) != 1 or argv[0] not in modes:
        raise BenchError(f"usage: python3 -m benches.model_bench {{{','.join(modes)}}}")
    return modes[argv[0]]()


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (BenchError, pixel.ModelError, KeyError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
