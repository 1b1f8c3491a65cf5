import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def read_waves(path):
    path = pathlib.Path(path)
    if not path.exists():
        raise SystemExit(f"plot_column: {path} is missing; run the column bench first")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    if data.ndim != 2 or data.shape[1] != len(names):
        raise SystemExit(f"plot_column: {path} is not a wrdata table with a header")
    return {name: data[:, index] for index, name in enumerate(names)}


def gate_wave(waves):
    """Row 0's gate, named as in the schematic or, with the array extracted, as its flat net."""
    for name in ("v(xarray.xrow0.g)", "v(xarray.xrow0_g)"):
        if name in waves:
            return waves[name]
    raise SystemExit("plot_column: the table holds no gate of row 0")


def main(source, target):
    waves = read_waves(source)
    time = waves[next(iter(waves))] * 1e6
    figure, axes = plt.subplots(4, 1, figsize=(7, 7), sharex=True)
    for name, label in (("v(din)", "DIN"), ("v(data)", "DATA"), ("v(vref)", "VREF")):
        axes[0].plot(time, waves[name], label=label)
    for offset, (name, label) in enumerate((("v(sel0)", "SEL"), ("v(cmp0)", "CMP"), ("v(wr0)", "WR"), ("v(em0)", "EM"))):
        axes[1].plot(time, waves[name] + 6 * offset, label=label)
    axes[2].plot(time, gate_wave(waves), label="G")
    axes[2].plot(time, waves["v(anode0)"], label="ANODE")
    axes[3].plot(time, np.abs(waves["i(vlight0)"]) * 1e9, label="OLED current")
    axes[3].set_ylim(0, 150)
    for axis, unit in zip(axes, ("V", "V (stacked)", "V", "nA")):
        axis.set_ylabel(unit)
        axis.legend(loc="upper right", fontsize=7, ncol=4)
        axis.grid(alpha=0.3)
    axes[3].set_xlabel("time (us)")
    axes[0].set_title("Row 0 written white, mid-gray, black, mid-gray (extracted array, tt)")
    figure.tight_layout()
    figure.savefig(target, dpi=80)


if __name__ == "__main__":
    main(*sys.argv[1:3])
