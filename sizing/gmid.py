import argparse
import os
import pathlib
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "gmid"
COLUMNS = ("length", "vgs", "vds", "vsb", "id_w", "gm_id", "gds_id", "cgg_w")

# SWEEP GRID
LENGTHS = (0.5, 1.0, 2.0, 4.0, 8.0, 12.0, 20.0)
VDS_POINTS = (0.1, 0.2, 0.4, 0.7, 1.0, 1.5, 2.0, 3.0, 4.0)
VSB_POINTS = (0.0, 0.2, 0.4, 0.6, 0.8, 1.0, 1.5)
VGS_STEP = 0.02
VGS_MAX = 5.0
WIDTH = 2.0

KIT_FILES = (
    "continuous/parameters_fet_{process}.spice",
    "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice",
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
    "corners/{process}.spice",
)


class TableError(Exception):
    """A sweep file that is missing, empty or not what the builder wrote."""


class Device:
    """How to instantiate and probe one device in a sweep deck."""

    def __init__(self, name, polarity, instance, probe, preamble="", capacitance="cgg"):
        self.name = name
        self.polarity = polarity  # +1 NMOS, -1 PMOS
        self.instance = instance  # ports d g s b, fields w, l, ad and pd
        self.probe = probe  # ngspice path of the inner MOSFET
        self.preamble = preamble
        self.capacitance = capacitance  # gate capacitance parameter of the model


def kit_device(name, process="tt"):
    pdk = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
    preamble = "\n".join([".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
                         + [f".include {pdk / path.format(process=process)}" for path in KIT_FILES])
    polarity = -1 if name.startswith("pfet") else 1
    full = f"sky130_fd_pr__{name}"
    return Device(name, polarity, f"xdut d g s b {full} w={{w}} l={{l}} ad={{ad}} as={{ad}} pd={{pd}} ps={{pd}}",
                  f"m.xdut.m{full}", preamble)


# DECK

def deck(device, length, out, width=WIDTH, temp=25):
    sign = device.polarity
    lines = [
        f"gm/ID sweep {device.name} L={length}",
        device.preamble,
        f".temp {temp}",
        device.instance.format(w=width, l=length, ad=round(0.29 * width, 4), pd=round(2 * width + 0.58, 4)),
        "vd d 0 0",
        "vg g 0 0",
        "vs s 0 0",
        "vb b 0 0",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save @{device.probe}[id] @{device.probe}[gds] @{device.probe}[{device.capacitance}]",
    ]
    for vsb in VSB_POINTS:
        for vds in VDS_POINTS:
            lines += [
                f"alter vb dc = {-sign * vsb:g}",
                f"alter vd dc = {sign * vds:g}",
                f"dc vg 0 {sign * VGS_MAX:g} {sign * VGS_STEP:g}",
                f"let idabs = abs(@{device.probe}[id])",
                f"let gdsabs = abs(@{device.probe}[gds])",
                f"let cggabs = abs(@{device.probe}[{device.capacitance}])",
                f"wrdata {sweep_name(out, vsb, vds)} idabs gdsabs cggabs",
            ]
    lines += [
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def sweep_name(out, vsb, vds):
    return f"{out}_vsb{round(vsb * 1000)}_vds{round(vds * 1000)}.txt"


def run_length(device, length, folder, width=WIDTH, temp=25):
    """Sweep one length and return its rows, in COLUMNS order."""
    folder = pathlib.Path(folder)
    out = folder / f"sweep_{length:g}"
    path = folder / f"sweep_{length:g}.spice"
    path.write_text(deck(device, length, out, width, temp))
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder, timeout=600)
    complaints = [line for line in (done.stdout + done.stderr).split("\n") if line.startswith("Error")]
    if done.returncode != 0 or complaints:
        raise TableError(f"ngspice failed on {path}: {' '.join(complaints)[:400] or done.stderr[-400:]}")
    rows = []
    for vsb in VSB_POINTS:
        for vds in VDS_POINTS:
            rows.append(table_rows(read_sweep(sweep_name(out, vsb, vds)), length, vds, vsb, width))
    return np.vstack(rows)


def read_sweep(path):
    """Read one wrdata file: a header line, then VGS and three probe columns."""
    path = pathlib.Path(path)
    if not path.exists():
        raise TableError(f"sweep file {path} is missing")
    lines = path.read_text().split("\n")
    if not lines or not lines[0].split():
        raise TableError(f"sweep file {path} is empty")
    body = [line.split() for line in lines[1:] if line.strip()]
    if len(body) < 3:
        raise TableError(f"sweep file {path} has {len(body)} points, too few for a derivative")
    try:
        data = np.array([[float(word) for word in words] for words in body])
    except ValueError as error:
        raise TableError(f"sweep file {path} has a line that is not numeric ({error})") from None
    except TypeError:
        data = None
    if data is None or data.ndim != 2 or data.shape[1] != 4:
        raise TableError(f"sweep file {path} does not have four numeric columns (VGS, ID, GDS, CGG) on every line")
    if not np.all(np.isfinite(data)):
        raise TableError(f"sweep file {path} holds a value that is not finite")
    return data


def table_rows(data, length, vds, vsb, width):
    """gm comes from the slope of ID against VGS, so the table rests on the currents alone."""
    vgs = np.abs(data[:, 0])
    current = np.abs(data[:, 1])
    if np.any(np.diff(vgs) <= 0):
        raise TableError("sweep VGS is not increasing")
    gm = np.gradient(current, vgs)
    with np.errstate(divide="ignore", invalid="ignore"):
        gm_id = np.where(current > 0, gm / current, 0.0)
        gds_id = np.where(current > 0, data[:, 2] / current, 0.0)
    count = len(vgs)
    return np.column_stack([np.full(count, length), vgs, np.full(count, vds), np.full(count, vsb),
                            current / width, gm_id, gds_id, data[:, 3] / width])


# BUILD

def build(names=("nfet_g5v0d10v5", "pfet_g5v0d10v5"), process="tt", jobs=2, folder=TABLES):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in names:
        device = kit_device(name, process)
        with tempfile.TemporaryDirectory(prefix=f"gmid_{name}_") as scratch:
            with ThreadPoolExecutor(max_workers=jobs) as pool:
                parts = list(pool.map(lambda length: run_length(device, length, scratch), LENGTHS))
        path = folder / f"{name}_{process}.csv"
        write(path, np.vstack(parts), device, process)
        print(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")


def write(path, rows, device, process):
    header = f"{device.name} {process} W={WIDTH} um 25 C, written by sizing/gmid.py\n" + ",".join(COLUMNS)
    np.savetxt(path, rows, delimiter=",", header=header, fmt="%.6g")


# LOOKUP

class Table:
    def __init__(self, rows, name=""):
        self.name = name
        self.rows = rows
        self.lengths = np.unique(rows[:, 0])
        self.vds_points = np.unique(rows[:, 2])
        self.vsb_points = np.unique(rows[:, 3])

    @classmethod
    def load(cls, name, process="tt", folder=TABLES):
        path = pathlib.Path(folder) / f"{name}_{process}.csv"
        if not path.exists():
            raise TableError(f"table {path} is missing: run `make tables`")
        try:
            rows = np.loadtxt(path, delimiter=",", comments="#", ndmin=2)
        except ValueError as error:
            raise TableError(f"table {path} is garbled: {error}") from None
        if rows.shape[1] != len(COLUMNS) or len(rows) == 0:
            raise TableError(f"table {path} does not have the columns {', '.join(COLUMNS)}")
        return cls(rows, name)

    def curve(self, length, vds, vsb):
        """Rows of the nearest grid point in L, VDS and VSB, ordered by VGS."""
        pick = [self._nearest(self.lengths, length, "L"), self._nearest(self.vds_points, vds, "VDS"),
                self._nearest(self.vsb_points, vsb, "VSB")]
        mask = (self.rows[:, 0] == pick[0]) & (self.rows[:, 2] == pick[1]) & (self.rows[:, 3] == pick[2])
        return self.rows[mask]

    @staticmethod
    def _nearest(points, value, what):
        index = int(np.argmin(np.abs(points - value)))
        if abs(points[index] - value) > 0.05 * max(abs(value), 0.1) + 1e-9:
            raise TableError(f"{what} = {value} is not on the grid {list(points)}")
        return points[index]

    def lookup(self, length, vds, vsb, gm_id=None, vgs=None):
        """Interpolate along VGS at one grid point, by gm/ID (weak to strong) or by VGS."""
        curve = self.curve(length, vds, vsb)
        if (gm_id is None) == (vgs is None):
            raise TableError("give exactly one of gm_id and vgs")
        if vgs is not None:
            where = curve[:, 1]
            target = vgs
        else:
            # keep the run above the last bump, where gm/ID falls steadily with VGS
            falling = np.diff(curve[:, 5]) < 0
            start = len(falling) - int(np.argmin(falling[::-1])) if not falling.all() else 0
            curve = curve[start:]
            where = -curve[:, 5]
            target = -gm_id
            if not curve[-1, 5] <= gm_id <= curve[0, 5]:
                raise TableError(f"gm/ID = {gm_id} is outside {curve[-1, 5]:.2f} to {curve[0, 5]:.2f} at L={length}")
        return {name: float(np.interp(target, where, curve[:, index])) for index, name in enumerate(COLUMNS)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="gm/ID tables of the 5 V devices")
    parser.add_argument("command", choices=["build", "show"])
    parser.add_argument("--process", default="tt")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--device", default="nfet_g5v0d10v5")
    parser.add_argument("--length", type=float, default=2.0)
    parser.add_argument("--vds", type=float, default=1.0)
    parser.add_argument("--vsb", type=float, default=0.0)
    args = parser.parse_args(argv)
    if args.command == "build":
        build(process=args.process, jobs=args.jobs)
        return 0
    table = Table.load(args.device, args.process)
    for row in table.curve(args.length, args.vds, args.vsb)[::10]:
        print(" ".join(f"{name}={value:.4g}" for name, value in zip(COLUMNS, row)))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except TableError as error:
        print(f"gmid: {error}", file=sys.stderr)
        sys.exit(1)
