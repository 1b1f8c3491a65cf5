import argparse
import concurrent.futures
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIGURATION = "sweeps/crossed.toml"
OUT = ROOT / "build" / "crossed"
BENCHES = ("codes", "codes_coded", "span", "levelshift", "settle", "buffer_loop", "follower_loop", "black", "black_trim", "mismatch")


class CrossedError(RuntimeError):
    pass


def crossings(path=ROOT / CONFIGURATION):
    """The corners that the sweep adds, in file order."""
    try:
        return [corner["name"] for corner in tomllib.loads(pathlib.Path(path).read_text()).get("corner", [])]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise CrossedError(f"can't read the crossings from {path}: {error}") from None


def typical_rows(paths=(ROOT / "signoff" / "numpixcolumn.limits.toml", ROOT / "signoff" / "numpixcolumn.toml")):
    """Rows that the specification holds at tt alone, which a crossing prints but does not judge."""
    rows = set()
    for path in paths:
        try:
            specs = tomllib.loads(pathlib.Path(path).read_text()).get("spec", [])
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise CrossedError(f"can't read the rows of {path}: {error}") from None
        rows |= {spec["name"] for spec in specs if spec.get("corners") == ["tt"]}
    return rows


def command(bench, corner):
    return ["signoff", "sim", CONFIGURATION, bench, "--corner", corner, "-j", "1",
            "--out", str((OUT / "runs" / bench / corner).relative_to(ROOT))]


def log_path(bench, corner):
    return OUT / "logs" / f"{bench}-{corner}.log"


def run(bench, corner):
    path = log_path(bench, corner)
    path.parent.mkdir(parents=True, exist_ok=True)
    done = subprocess.run(command(bench, corner), cwd=ROOT, capture_output=True, text=True)
    path.write_text(f"$ {' '.join(command(bench, corner))}\n{done.stdout}{done.stderr}exit {done.returncode}\n")
    return bench, corner, done.returncode


def parse(text, bench, corner):
    """Figure lines (at each `at` point) and row verdicts of one run's output."""
    figures = []
    for found in re.finditer(rf"(?m)^{re.escape(bench)} {re.escape(corner)}((?: [^\s:]+)*): (.+)$", text):
        pairs = dict(item.split("=", 1) for item in found[2].split(", ") if "=" in item)
        if not pairs:
            raise CrossedError(f"{bench} at {corner}: no figure in {found[0]!r}")
        figures.append((found[1].strip(" ,") or "-", pairs))
    rows = re.findall(r"(?m)^row (\S+), (\w+) on the (\w+): (.+)$", text)
    exit_code = re.search(r"(?m)^exit (-?\d+)$", text)
    if exit_code is None:
        raise CrossedError(f"{bench} at {corner}: the run did not finish")
    if not figures:
        raise CrossedError(f"{bench} at {corner}: no figures (exit {exit_code[1]})")
    return figures, [(name, status, view, reading) for name, status, view, reading in rows]


def table(benches, corners):
    """Markdown table of every figure, and the rows missed; a run that is missing or void is a row too."""
    lines = ["| bench | corner | at | figures | rows missed |", "|---|---|---|---|---|"]
    missed = 0
    typical = typical_rows()
    for bench in benches:
        for corner in corners:
            path = log_path(bench, corner)
            try:
                figures, rows = parse(path.read_text(), bench, corner)
            except (OSError, CrossedError) as error:
                lines.append(f"| {bench} | {corner} | | void: {error} | |")
                missed += 1
                continue
            failed = [f"{name} {reading}" for name, status, _, reading in rows
                      if status not in ("met", "measured") and name not in typical]
            missed += len(failed)
            for index, (where, pairs) in enumerate(figures):
                text = ", ".join(f"{key} {value}" for key, value in pairs.items())
                lines.append(f"| {bench} | {corner} | {where} | {text} | {'; '.join(failed) if index == 0 else ''} |")
    return "\n".join(lines) + "\n", missed


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m sweeps.crossed")
    parser.add_argument("--benches", default=",".join(BENCHES))
    parser.add_argument("--corners", default="")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--table-only", action="store_true", help="collect the logs already there")
    options = parser.parse_args(argv)
    benches = [name for name in options.benches.split(",") if name]
    corners = [name for name in options.corners.split(",") if name] or crossings()
    unknown = set(corners) - set(crossings())
    if unknown:
        raise CrossedError(f"not crossings of {CONFIGURATION}: {', '.join(sorted(unknown))}")

    # MISMATCH LAST, IT IS THE LONGEST
    if not options.table_only:
        order = [(bench, corner) for bench in benches if bench != "mismatch" for corner in corners]
        order += [("mismatch", corner) for corner in corners if "mismatch" in benches]
        with concurrent.futures.ThreadPoolExecutor(max_workers=options.jobs) as pool:
            for bench, corner, code in pool.map(lambda job: run(*job), order):
                print(f"{bench} {corner}: exit {code}", flush=True)

    text, missed = table(benches, corners)
    (OUT / "table.md").write_text(text)
    print(text, end="")
    print(f"{missed} rows missed or runs void; logs in {log_path('BENCH', 'CORNER').parent}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except CrossedError as error:
        print(f"crossed: {error}", file=sys.stderr)
        sys.exit(1)
