import math
import os
import pathlib
import re
import subprocess
import sys
import tomllib

from benches import line
from benches.codes import LawError, data_table, law_error
from trim.procedure import Reading, TrimError, offset, refined_code, target_offset

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
# The locked corners first, then the crossings
CONFIGURATIONS = (ROOT / "signoff" / "numpixcolumn.toml", ROOT / "sweeps" / "crossed.toml")
MIDDLE_CODE = 16
TRIM_PASSES = 3
VREF_STEP = 0.0079  # V per trim code, from the dac bench at tt
START = 1e-6
SETTLE = 12e-6
BLACK_SETTLE = 600e-6  # several time constants of the anode at tens of pA
TRIM_TEMPERATURES = (0, 70)  # ends of the operating range
# Where the operating point fails, ngspice falls back to a transient one. Its default 10 us leaves
# the VINT generator still starting, so the fallback runs for 200 us.
OPTRAN = "optran 1 1 1 100n 200u 0"
SUPPLY_TOLERANCE = 1e-3  # V, VPIX read back against the level asked for
VINT_RANGE = (0.03, 0.6)  # V, the generator's output from 70 C at the fast corners to 0 C at the slow ones
VINT_DRIFT = 0.5e-3  # V, VINT's move over the half of START before the first line
TEMPCO_TEMPERATURES = (0, 25, 70)
CURVE_TEMPERATURES = (0, 10, 25, 40, 55, 70)
REFERENCE_TEMPERATURE = 25
SPAN_CODES = (1, 5, 16)  # the ends and mid-gray
MIDGRAY_CODE = 5


class BenchError(RuntimeError):
    pass


def bench_text(name):
    """A file of benches/ with its own includes made absolute."""
    text = (BENCHES / name).read_text()
    return re.sub(r"(?m)^\.include\s+(\S+)", lambda match: f".include {(BENCHES / match[1]).resolve()}", text)


def fixture():
    return bench_text("fixture.spice")


def typical_trim(text=None):
    """The code that benches/trim_typical.spice sets: a bit is high where a source drives it."""
    text = (BENCHES / "trim_typical.spice").read_text() if text is None else text
    code = 0
    for bit in range(5):
        driven = re.search(rf"(?m)^Vtrim{bit}\s+trim{bit}_source\s+0\s+\{{vlogic\}}\s*$", text)
        tied = re.search(rf"(?m)^Rtrim{bit}\s+trim{bit}\s+0\s+\S+\s*$", text)
        if bool(driven) == bool(tied):
            raise BenchError(f"trim bit {bit} is {'both driven and tied low' if driven else 'neither driven nor tied low'}")
        code |= bool(driven) << bit
    return code


def configuration_corners(path, seen=None):
    """Every corner of a configuration and of the files it includes, by name."""
    path = pathlib.Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        return {}
    seen.add(path.resolve())
    try:
        text = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"can't read {path}: {error}") from None
    corners = {}
    included = text.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        corners.update(configuration_corners(ROOT / name, seen))
    for corner in text.get("corner", []):
        corners[corner["name"]] = corner
    return corners


def corner_entry(name, configurations):
    for path in configurations:
        corner = configuration_corners(path).get(name)
        if corner is not None:
            return corner
    names = ", ".join(pathlib.Path(path).name for path in configurations)
    raise BenchError(f"corner {name!r} is in none of {names}")


def corner_temperature(name, configurations=CONFIGURATIONS):
    """The corner's own temperature, where a row's `at` has moved the run to another."""
    return float(corner_entry(name, configurations)["temp"])


def corner_supply(name, configurations=CONFIGURATIONS):
    """The corner's own VPIX and VDDL, where a row's `at` has moved the run to another."""
    corner = corner_entry(name, configurations)
    try:
        return float(corner["vdd"]), float(corner["params"]["vlogic"])
    except (KeyError, TypeError, ValueError):
        raise BenchError(f"corner {name!r} has no VPIX (vdd) or no VDDL (params.vlogic)") from None


def deck(writes, trim, vdd, vlogic, settle=SETTLE, temp=None, coded=False):
    """writes: (row, data level) in line order, or (row, code) where the column is coded. Rows
    not written stay in emission."""
    starts = [START + index * line.LINE for index in range(len(writes))]
    stop = starts[-1] + line.LINE + settle
    # The header's supplies are set again, so that a trim can run at the corner's own VPIX
    # while the row has moved the run to another. The last .param of a name is the one used.
    parts = [
        "column bench with the trim",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".param vdd={vdd:g}",
        f".param vlogic={vlogic:g}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        fixture(),
        # rshunt conditions the operating point, which fails at ss and 25 C and would fall back
        # to a transient one with the VINT generator still starting when the first line begins.
        # 1e15 ohm adds about 1 fA on a held node, against tens of fA of junction leakage at 70 C.
        ".option gmin=1e-15 klu rshunt=1e15",
    ]
    if temp is not None:
        parts.append(f".temp {temp:g}")

    # TRIM
    for bit in range(5):
        level = vlogic if trim >> bit & 1 else 0.0
        parts += [f"Vtrim{bit} trim{bit}_source 0 {level:g}", f"Rtrim{bit} trim{bit}_source trim{bit} 1k"]

    # HOST DATA, CHANGED AT EACH LINE START
    parts.append(f".include {ROOT / 'cells' / 'column_buffer.spice'}")
    if coded:
        parts += code_sources(starts, [code for _, code in writes], vdd)
    else:
        points = [(0.0, writes[0][1])]
        for start, (_, level) in zip(starts, writes):
            points += [(start, points[-1][1]), (start + 20e-9, level)]
        parts += ["Vdin din_source 0 pwl(" + " ".join(f"{t:.9g} {v:g}" for t, v in points) + ")",
                  "Rdin din_source din 1k",
                  "Xbuffer din data_near ibuf vpix 0 column_buffer"]

    # ROW LINES
    written = {row: start for start, (row, _) in zip(starts, writes)}
    for row in range(16):
        if row in written:
            parts += row_sources(row, [written[row]], vdd)
        else:
            parts += [f"Rhold_{name}{row} {name}{row} 0 2k" for name in line.STEPS]
            parts += [f"Rhold_em{row} em{row} vpix 2k"]

    rows = sorted(written)
    parts += [".control", "set num_threads=1", OPTRAN, "save v(vpix_source) v(vint) " + " ".join(f"i(vlight{row})" for row in rows),
              f"tran 50n {stop:.9g} 0 0.5u", f"meas tran vpix_v find v(vpix_source) at={START:.9g}",
              f"meas tran vint_early find v(vint) at={START / 2:.9g}", f"meas tran vint_start find v(vint) at={START:.9g}"]
    window = min(settle / 6, 20e-6)
    parts += [f"meas tran light{row} avg i(vlight{row}) from={stop - window:.9g} to={stop:.9g}" for row in rows]
    parts += [f"meas tran early{row} avg i(vlight{row}) from={stop - 2 * window:.9g} to={stop - window:.9g}" for row in rows]
    parts += [".endc", ".end"]
    return "\n".join(parts) + "\n", rows


def code_bits(code):
    """The five select lines of a code, low bit first. The sequencer latches 17 to 31 as 16."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= 31:
        raise BenchError(f"code {code!r} is not a whole number from 0 to 31")
    return [min(code, 16) >> bit & 1 for bit in range(5)]


def code_sources(starts, codes, vdd):
    """The column through its decoder: SRC high and the five select lines, at VPIX through 2 kohm
    as the level shifters drive them, changing at each line start. DIN is left to its idle host."""
    if len(starts) != len(codes) or not codes:
        raise BenchError(f"{len(codes)} codes for {len(starts)} lines")
    levels = [code_bits(code) for code in codes]
    parts = [f"Vsrc src_source 0 {vdd:g}", "Rsrc src_source src 2k", "Rdin din 0 1k"]
    for bit in range(5):
        points = [(0.0, levels[0][bit] * vdd)]
        for start, bits in zip(starts, levels):
            points += [(start, points[-1][1]), (start + line.EDGE, bits[bit] * vdd)]
        parts += [f"Vcode{bit} code{bit}_source 0 pwl(" + " ".join(f"{t:.9g} {v:g}" for t, v in points) + ")",
                  f"Rcode{bit} code{bit}_source code{bit} 2k"]
    taps = " ".join(f"tap{index}" for index in range(17))
    return parts + [f"Xdecoder {taps} din code4 code3 code2 code1 code0 src buffer_in vpix 0 code_decoder",
                    "Xbuffer buffer_in data_near ibuf vpix 0 column_buffer"]


def row_sources(row, starts, vdd):
    """Bench sources that drive one row's lines through 2 kohm for lines starting at the given times."""
    intervals = line.pulses(starts)
    parts = []
    for name in line.STEPS:
        parts += [f"V{name}{row} {name}{row}_source 0 {line.pwl(intervals[name], vdd)}",
                  f"R{name}{row} {name}{row}_source {name}{row} 2k"]
    return parts + [f"Vem{row} em{row}_source 0 {line.em_pwl(starts, vdd)}",
                    f"Rem{row} em{row}_source em{row} 2k"]


def simulate(name, writes, trim, settle=SETTLE, temp=None, supply=None, coded=False):
    """The current of each written row, averaged at the end of the run, and its drift before.
    supply: (VPIX, VDDL) other than the run's."""
    vdd, vlogic = supply or (float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VLOGIC"]))
    text, rows = deck(writes, trim, vdd, vlogic, settle, temp, coded)
    printed = run_ngspice(name, text)
    check_supply(printed, vdd, name)
    check_vint(printed, name)
    return read_currents(printed, rows, name)


def printed_value(text, key, what, name="run"):
    """The number that a run printed as 'key = number'; what names it in an error."""
    found = re.search(rf"(?m)^{re.escape(key)}\s*=\s*(\S+)", text)
    if not found:
        raise BenchError(f"{name}: {what} was not measured")
    try:
        return float(found[1])
    except ValueError:
        raise BenchError(f"{name}: {what} is not a number: {found[1]!r}") from None


def check_vint(text, name="run"):
    """Fails unless VINT stood still, within the generator's range, before the first line."""
    early, start = (printed_value(text, mark, "VINT before the first line", name) for mark in ("vint_early", "vint_start"))
    if not VINT_RANGE[0] <= start <= VINT_RANGE[1]:
        raise BenchError(f"{name}: VINT is {start:g} V when the first line starts, outside the generator's range")
    if abs(start - early) > VINT_DRIFT:
        raise BenchError(f"{name}: VINT moved {abs(start - early) * 1e3:.3g} mV before the first line; the generator was still starting")
    return start


def check_supply(text, vdd, name="run"):
    """Fails unless the deck's VPIX, as ngspice read it back, is the level asked for."""
    level = printed_value(text, "vpix_v", "VPIX", name)
    if not abs(level - vdd) <= SUPPLY_TOLERANCE:
        raise BenchError(f"{name}: VPIX ran at {level:g} V, not {vdd:g} V")
    return level


def run_ngspice(name, text):
    """Runs a deck in the run folder, keeps its log there, and returns what ngspice printed."""
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    path = folder / f"{name}.spice"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder, timeout=3600)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?m)^\s*Error", done.stdout + done.stderr):
        raise BenchError(f"ngspice failed on {path}; see {name}.log")
    return done.stdout


def read_currents(text, rows, name="run"):
    """Each row's OLED current at the end of the run, as a magnitude, and its change over the window before."""
    currents, drift = {}, {}
    for row in rows:
        found = [re.search(rf"(?m)^{kind}{row}\s*=\s*(\S+)", text) for kind in ("light", "early")]
        if not all(found):
            raise BenchError(f"{name}: the current of row {row} was not measured")
        try:
            late, early = float(found[0][1]), float(found[1][1])
        except ValueError:
            raise BenchError(f"{name}: the current of row {row} is not a number") from None
        currents[row] = abs(late)
        drift[row] = abs(late - early)
    return currents, drift


def trim_code(codes, temp=None, supply=None, label="", coded=False):
    """Codes 1 and 16 give the offset at the middle code, and again at each code picked; the trim
    moves the offset onto the table's. A coded column is read through CODE 1 and 16, and its
    readings are taken at the table's levels, which the gamma taps hold to 1 mV."""
    code, _, target = trim_needed(codes, temp, supply, label, coded)
    return code, target


def trim_needed(codes, temp=None, supply=None, label="", coded=False):
    """The trim's code in the window, the code that it needed, and the target offset."""
    target = target_offset(codes[0], codes[1] - codes[0])
    writes = [(0, 1), (1, 16)] if coded else [(0, codes[0]), (1, codes[15])]

    def read(code):
        reading, _ = simulate(f"trim{label}_{code}", writes, code, temp=temp, supply=supply, coded=coded)
        return Reading(codes[0], reading[0]), Reading(codes[15], reading[1])

    code, needed = refined_code(read, MIDDLE_CODE, VREF_STEP, target, TRIM_PASSES)
    print(f"trim_needed{label} = {needed}")
    return code, needed, target


def law_figures(codes, measured, target):
    """The law's worst error against the trim's target offset, the same against an offset fitted
    again through the first and last codes, and the distance between the two offsets."""
    refitted = offset(Reading(codes[0], measured[0]), Reading(codes[-1], measured[-1]))
    return law_error(codes, measured, target), law_error(codes, measured, refitted), abs(refitted - target)


def codes_bench(coded=False):
    """The sixteen codes at the trimmed code, from DIN at the table's levels or through CODE."""
    _, codes = data_table()
    trim, target = trim_code(codes, coded=coded)
    writes = [(row, row + 1 if coded else codes[row]) for row in range(16)]
    currents, _ = simulate("codes", writes, trim, coded=coded)
    measured = [currents[row] for row in range(16)]
    error, refit_error, shift = law_figures(codes, measured, target)

    print(f"trim_code = {trim}")
    print(f"offset_shift_mv = {shift * 1e3:.3f}")
    print(f"law_error_pct = {error * 100:.4f}")
    print(f"law_error_refit_pct = {refit_error * 100:.4f}")
    for code, current in enumerate(measured, start=1):
        print(f"code{code}_na = {current * 1e9:.4f}")
    print(f"first_na = {measured[0] * 1e9:.4f}")
    print(f"mid_na = {measured[4] * 1e9:.4f}")
    print(f"last_na = {measured[15] * 1e9:.4f}")
    return 0


def black_bench():
    """Black in row 0 at the code that the trim gives at the corner's own temperature, run at
    the bench's temperature until the anode has settled."""
    black, codes = data_table()
    trim, _ = trim_code(codes, corner_temperature(os.environ["SIGNOFF_CORNER"]))
    currents, drift = simulate("black", [(0, black)], trim, settle=BLACK_SETTLE)
    print(f"trim_code = {trim}")
    print(f"current_pa = {currents[0] * 1e12:.4f}")
    print(f"drift_pa = {drift[0] * 1e12:.4f}")
    return 0


def black_trim_bench():
    """Black in row 0 at the run's VPIX and temperature, at the codes that the trim gives at the
    corner's own supply at each end of the temperature range."""
    black, codes = data_table()
    supply = corner_supply(os.environ["SIGNOFF_CORNER"])
    trims = {temp: trim_code(codes, temp, supply, label=f"_{temp}c")[0] for temp in TRIM_TEMPERATURES}

    # one black run for each code, since both trims often land on the same one
    readings = {}
    for code in sorted(set(trims.values())):
        currents, drift = simulate(f"black_{code}", [(0, black)], code, settle=BLACK_SETTLE)
        readings[code] = currents[0], drift[0]

    print(f"trim_vpix_v = {supply[0]:g}")
    for name, value in black_figures(trims, readings).items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


def black_figures(trims, readings):
    """trims: code by trim temperature; readings: (current, drift) in A by code. The worst is the highest."""
    figures = {}
    for temp, code in trims.items():
        if code not in readings:
            raise BenchError(f"black was not read at code {code}, the trim's at {temp} C")
        figures[f"trim_code_{temp}c"] = code
        figures[f"current_pa_trim_{temp}c"] = readings[code][0] * 1e12
    used = [readings[code] for code in set(trims.values())]
    if not used:
        raise BenchError("no trim was taken")
    figures["current_pa"] = max(current for current, _ in used) * 1e12
    figures["drift_pa"] = max(drift for _, drift in used) * 1e12
    return figures


def slope(points):
    """Least-squares slope through (temperature, value) points, in any order."""
    try:
        pairs = [(float(temp), float(value)) for temp, value in points]
    except (TypeError, ValueError):
        raise BenchError(f"readings are not numbers: {points!r}") from None
    if not all(math.isfinite(number) for pair in pairs for number in pair):
        raise BenchError(f"readings are not finite: {points!r}")
    temps = [temp for temp, _ in pairs]
    if len(set(temps)) < 2 or len(set(temps)) != len(temps):
        raise BenchError(f"readings need two or more distinct temperatures: {temps}")
    mean_temp = sum(temps) / len(temps)
    mean_value = sum(value for _, value in pairs) / len(pairs)
    spread = sum((temp - mean_temp) ** 2 for temp in temps)
    return sum((temp - mean_temp) * (value - mean_value) for temp, value in pairs) / spread


def tempco(points, reference=REFERENCE_TEMPERATURE):
    """Slope of the current against temperature, per kelvin, as a fraction of the current at the reference."""
    rise = slope(points)
    at_reference = [float(value) for temp, value in points if float(temp) == reference]
    if len(at_reference) != 1:
        raise BenchError(f"one reading at {reference} C is needed")
    if not at_reference[0] > 0:
        raise BenchError(f"the current at {reference} C is {at_reference[0]!r}; it must be positive")
    return rise / at_reference[0]


def tempco_bench():
    """Codes 1, 5 (mid-gray) and 16 at the code that the trim gives at 25 C, run at each temperature."""
    _, codes = data_table()
    trim, _ = trim_code(codes, REFERENCE_TEMPERATURE)
    midgray, offsets = [], []
    for temp in TEMPCO_TEMPERATURES:
        currents, _ = simulate(f"tempco_{temp}", [(0, codes[0]), (1, codes[4]), (2, codes[15])], trim, temp=temp)
        midgray.append((temp, currents[1]))
        offsets.append((temp, offset(Reading(codes[0], currents[0]), Reading(codes[15], currents[2]))))
        print(f"midgray_na_{temp}c = {currents[1] * 1e9:.4f}")
        print(f"offset_v_{temp}c = {offsets[-1][1]:.5f}")
    print(f"trim_code = {trim}")
    print(f"offset_tc_mv_per_k = {slope(offsets) * 1e3:.4f}")
    print(f"midgray_signed_pct_per_k = {tempco(midgray) * 100:.4f}")
    print(f"midgray_pct_per_k = {abs(tempco(midgray)) * 100:.4f}")
    return 0


def span_figures(trims, laws, currents, needed=None, reference=REFERENCE_TEMPERATURE):
    """trims: the trim's code by temperature; laws: code_law in % by temperature away from the
    reference; currents: by code, (temperature, current) at the reference's trim code; needed:
    the codes that the trim needed before the window held them, by temperature. The worst slope
    is the one of largest magnitude, printed with its sign."""
    figures = {}
    if reference not in trims or len(trims) < 3:
        raise BenchError(f"the trim is needed at {reference} C and at both ends, not at {sorted(trims)}")
    ends = sorted(temp for temp in trims if temp != reference)
    for temp in sorted(trims):
        figures[f"trim_code_{temp}c"] = trims[temp]
    figures["trim_spread_codes"] = abs(trims[ends[-1]] - trims[ends[0]])
    if needed is not None:
        if sorted(needed) != sorted(trims):
            raise BenchError(f"the needed codes are at {sorted(needed)}, the trims at {sorted(trims)}")
        figures["trim_spread_needed_codes"] = abs(needed[ends[-1]] - needed[ends[0]])
    for temp, error in sorted(laws.items()):
        figures[f"law_error_{temp}c_pct"] = error
    if not laws:
        raise BenchError("code_law was read at no temperature")
    figures["law_error_cold_pct"] = laws[min(laws)]
    figures["law_error_hot_pct"] = laws[max(laws)]
    slopes = {code: tempco(points, reference) * 100 for code, points in currents.items()}
    if not slopes:
        raise BenchError("no code was read against temperature")
    for code, value in sorted(slopes.items()):
        figures[f"code{code}_pct_per_k"] = value
    worst = max(slopes, key=lambda code: abs(slopes[code]))
    figures["tempco_worst_pct_per_k"] = abs(slopes[worst])
    figures["tempco_worst_code"] = worst
    return figures


def span_bench():
    """The trim through CODE at 25 C, the sixteen codes through CODE at that trim code at 0, 25
    and 70 C, and the trim through CODE taken again at 0 C and at 70 C, all at the corner's own
    process and supply."""
    _, codes = data_table()
    supply = corner_supply(os.environ["SIGNOFF_CORNER"])
    trim, first_needed, target = trim_needed(codes, REFERENCE_TEMPERATURE, supply, label=f"_{REFERENCE_TEMPERATURE}c", coded=True)
    trims, needed = {REFERENCE_TEMPERATURE: trim}, {REFERENCE_TEMPERATURE: first_needed}
    laws, currents = {}, {code: [] for code in SPAN_CODES}
    for temp in TEMPCO_TEMPERATURES:
        written, _ = simulate(f"codes_{temp}c", [(row, row + 1) for row in range(16)], trim, temp=temp, supply=supply, coded=True)
        measured = [written[row] for row in range(16)]
        for code in SPAN_CODES:
            currents[code].append((temp, measured[code - 1]))
        for code, current in enumerate(measured, start=1):
            print(f"code{code}_na_{temp}c = {current * 1e9:.4f}")
        if temp != REFERENCE_TEMPERATURE:
            error, refit_error, shift = law_figures(codes, measured, target)
            laws[temp] = error * 100
            print(f"law_error_refit_{temp}c_pct = {refit_error * 100:.4f}")
            print(f"offset_shift_{temp}c_mv = {shift * 1e3:.3f}")
    for temp in TRIM_TEMPERATURES:
        trims[temp], needed[temp], _ = trim_needed(codes, temp, supply, label=f"_{temp}c", coded=True)
    figures = span_figures(trims, laws, currents, needed)
    figures["midgray_pct_per_k"] = abs(figures[f"code{MIDGRAY_CODE}_pct_per_k"])
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


def vint_level(temp=None):
    """The generator's VINT at the corner, with the column's bias and no pixel load. The VREF DAC
    is in place at the typical trim code, because its string's current through REFIN's source
    resistance lowers REFIN by about 10 mV, and VINT rises by half of that."""
    parts = ["vint generator level", f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}",
             "Vpix vpix 0 {vdd}", bench_text("bias_fixture.spice"), "Ridle_buf ibuf vpix 1k",
             f".include {ROOT / 'cells' / 'vref_dac.spice'}", bench_text("trim_typical.spice"),
             "Xdac refin trim4 trim3 trim2 trim1 trim0 vref idac vpix vddl 0 vref_dac", "Cwire_vref vref 0 1p"]
    if temp is not None:
        parts.append(f".temp {temp:g}")
    parts += [".control", "set num_threads=1", "op", "let vint_v = v(vint)", "print vint_v", ".endc", ".end"]
    name = "vint_level" if temp is None else f"vint_level_{temp:g}"
    vint = printed_value(run_ngspice(name, "\n".join(parts) + "\n"), "vint_v", "VINT", name)
    if not 0 < vint < 1:
        raise BenchError(f"{name}: VINT reads {vint:g} V, outside the generator's range")
    return vint


def vint_held(text, level):
    """The deck with the generator's output moved off VINT and a source at the given level
    there instead. The bias fixture, which holds the generator, is written into the deck first."""
    included = re.search(r"(?m)^\.include \S*bias_fixture\.spice$", text)
    if included:
        text = text.replace(included[0], bench_text("bias_fixture.spice"))
    pattern = r"(?m)^(Xvint\s+)vint(\s.*\bvint_generator\s*)$"
    if len(re.findall(pattern, text)) != 1:
        raise BenchError("the deck has no single VINT generator to hold")
    return re.sub(pattern, lambda found: f"{found[1]}vint_unused{found[2]}\nVheld vint 0 {level:.6g}", text)


def tempco_curve_bench():
    """Mid-gray against temperature at the code that the trim gives at 25 C, with the generator
    and with VINT held at the generator's own 25 C level."""
    vdd, vlogic = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VLOGIC"])
    _, codes = data_table()
    trim, _ = trim_code(codes, REFERENCE_TEMPERATURE)
    held = vint_level(REFERENCE_TEMPERATURE)
    print(f"trim_code = {trim}")
    print(f"vint_held_v = {held:.5f}")
    for temp in CURVE_TEMPERATURES:
        text, rows = deck([(0, codes[4])], trim, vdd, vlogic, temp=temp)
        readings = []
        for name, variant in ((f"curve_{temp}", text), (f"curve_held_{temp}", vint_held(text, held))):
            printed = run_ngspice(name, variant)
            check_supply(printed, vdd, name)
            check_vint(printed, name)
            readings.append(read_currents(printed, rows, name)[0])
        tracking, fixed = readings
        print(f"midgray_na_{temp}c = {tracking[0] * 1e9:.4f}")
        print(f"held_na_{temp}c = {fixed[0] * 1e9:.4f}")
    return 0


def main(argv):
    benches = {"codes": codes_bench, "codes_coded": lambda: codes_bench(coded=True), "black": black_bench, "black_trim": black_trim_bench, "tempco": tempco_bench, "span": span_bench,
               "tempco_curve": tempco_curve_bench}
    if len(argv) != 1 or argv[0] not in benches:
        raise BenchError(f"usage: python3 -m benches.column_bench {{{','.join(benches)}}}")
    return benches[argv[0]]()


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (BenchError, TrimError, LawError, KeyError) as error:
        print(f"column bench: {error}", file=sys.stderr)
        sys.exit(1)
