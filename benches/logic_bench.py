import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "pixel_sequencer.sv"
BENCHES = {
    "sequencer_tb": "failures",
    "sequencer_reset_tb": "unknown_outputs",
}
TIMEOUT = 300  # s, each compile or run; the benches take well under a second


class BenchError(RuntimeError):
    pass


def read_counts(text, names):
    """Counts printed as 'name = N', each name exactly once, as a dict."""
    counts = {}
    for line in text.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(.*?)\s*$", line)
        if not match or match[1] not in names:
            continue
        name, value = match[1], match[2]
        if name in counts:
            raise BenchError(f"{name} printed twice")
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"{name} is not a count: {value!r}")
        counts[name] = int(value)
    missing = [name for name in names if name not in counts]
    if missing:
        raise BenchError(f"no line for {', '.join(missing)}")
    return counts


def call(command, folder, log):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} not found") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} ran past {TIMEOUT} s") from None
    (folder / log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {folder / log}")
    return result.stdout


def run(top, folder, rtl=RTL):
    """Compiles and runs one bench, and returns its counts."""
    folder = pathlib.Path(folder)
    program = folder / f"{top}.vvp"
    call(["iverilog", "-g2012", "-Wall", "-o", str(program), "-s", top, str(rtl),
          str(ROOT / "benches" / f"{top}.sv")], folder, f"{top}.compile.log")
    output = call(["vvp", "-n", str(program)], folder, f"{top}.log")
    counts = read_counts(output, ["checked", BENCHES[top]])
    if counts["checked"] == 0:
        raise BenchError(f"{top} checked no cycle")
    return counts


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("SIGNOFF_DIR is not set")
    figures = {}
    for top, figure in BENCHES.items():
        figures[figure] = run(top, folder)[figure]
    for figure, value in figures.items():
        print(f"{figure} = {value}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
