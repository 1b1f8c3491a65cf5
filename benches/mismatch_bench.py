import math
import os
import pathlib
import re
import sys

from benches import open_line
from benches.column_bench import BenchError, bench_text, printed_value, run_ngspice
from benches.open_line import Levels, OpenLineError

FIGURES = ("midgray_na", "uncompensated_na")


def deck(levels):
    title, body = bench_text("mismatch.spice").split("\n", 1)
    return "\n".join([
        title,
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".param vpre_open={levels.vpre_open:.6g}",
        f".param vdata_open={levels.vdata_open:.6g}",
        body,
    ])


def printed(text, figure, name):
    value = printed_value(text, figure, figure, name)
    if not math.isfinite(value):
        raise BenchError(f"{name}: {figure} is not a number: {value!r}")
    return value


def read_figures(text, name="run"):
    """The compensated and open currents in nA, and VINT in V at CMP fall, as ngspice printed them."""
    currents = []
    for figure in FIGURES:
        value = printed(text, figure, name)
        if value <= 0:
            raise BenchError(f"{name}: {figure} is not a positive current: {value!r}")
        currents.append(value)
    return (*currents, printed(text, "vint_v", name))


def simulate(name, levels):
    return read_figures(run_ngspice(name, deck(levels)), name)


def conditions():
    try:
        return (os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_PROCESS"],
                float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))
    except KeyError as missing:
        raise BenchError(f"{missing} is not set; the bench runs under signoff") from None


def measure():
    corner, *held = conditions()
    levels = open_line.levels_for(corner, *held)
    compensated, uncompensated, vint = simulate("mismatch", levels)
    open_line.check_vint(levels, vint, corner)
    print(f"midgray_na = {compensated:.5g}")
    print(f"uncompensated_na = {uncompensated:.5g}")
    print(f"open_pre_v = {levels.vpre_open:.4f}")
    print(f"vint_v = {vint:.5f}")
    return 0


def nominal(header_text):
    """True where the kit's header has device mismatch switched off."""
    return re.search(r"(?mi)^\.param\s+mc_mm_switch\s*=\s*0\s*$", header_text) is not None


def find_levels(run, process, vdd, temp):
    """PRE, and DIN where PRE alone can't reach, at which the open line carries the compensated
    line's current. run(name, levels) gives the compensated and open currents (nA) and VINT."""
    count = 0
    for din in open_line.DIN_STEPS:
        level, readings = open_line.FIRST_PRE, []
        for _ in range(open_line.RUNS):
            compensated, uncompensated, vint = run(f"search{count}", Levels(process, vdd, temp, math.nan, level, din))
            count += 1
            target = compensated * 1e-9
            readings.append((level, uncompensated * 1e-9))
            print(f"search run {count - 1}: DIN {din:.4f} V, PRE {level:.4f} V, open {uncompensated:.4g} nA, "
                  f"compensated {compensated:.4g} nA")
            if open_line.landed(readings[-1], target):
                return Levels(process, vdd, temp, vint, level, din, compensated, uncompensated), count
            try:
                level = round(open_line.next_level(readings, target, open_line.PRE_LOWEST, vdd), 4)
            except OpenLineError:
                if open_line.out_of_reach_low(readings, target):
                    break
                raise
        else:
            raise BenchError(f"the open line did not land within {open_line.RUNS} runs at DIN {din:g} V")
    raise BenchError(f"the open line stays above the compensated line at PRE {open_line.PRE_LOWEST:g} V "
                     f"with every DIN of {open_line.DIN_STEPS}")


def search():
    corner, process, vdd, temp = conditions()
    if not nominal(pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()):
        raise BenchError("the open line's levels are searched on nominal runs only (--samples 0)")
    found, count = find_levels(simulate, process, vdd, temp)
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    (folder / "open_line_found.toml").write_text(open_line.table_text({corner: found}))
    print(f"open_pre_v = {found.vpre_open:.4f}")
    print(f"open_din_v = {found.vdata_open:.4f}")
    print(f"vint_v = {found.vint:.5f}")
    print(f"search_runs = {count}")
    return 0


def main(argv):
    modes = {"measure": measure, "search": search}
    if len(argv) != 1 or argv[0] not in modes:
        raise BenchError(f"usage: python3 -m benches.mismatch_bench {{{','.join(modes)}}}")
    return modes[argv[0]]()


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (BenchError, OpenLineError) as error:
        print(f"mismatch bench: {error}", file=sys.stderr)
        sys.exit(1)
