# Usage: python3 tools/range_plot.py [RANGE-CSV] [--run TEXT] [--png PATH] [--table PATH]
# After make range: the datasheet's plot of transistors minus model against input
# (doc/range_model.png) and the rows of doc/range.rst's table, from the range bench's range.csv.
import argparse
import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CSV = "build/signoff/range.sim.range/spec/range/tt/range.csv"
QUANTUM_MV = 0.78125  # 2 K Vr1 / N at the nominal K, where the code centres fall


def missed(row):
    return abs(row["lsb"]) > 1.0 or abs(row["residue_lsb"]) > 1.0


def rows(path):
    if not path.exists():
        sys.exit(f"range_plot: no {path}; run make range first")
    with path.open() as table:
        found = [{key: float(value) for key, value in row.items()} for row in csv.DictReader(table)]
    if not found:
        sys.exit(f"range_plot: {path} holds no runs")
    return found


def plot(found, run, path):
    vin = [row["vin_v"] for row in found]
    fig, axis = plt.subplots(figsize=(6.4, 3.4))
    axis.axhline(1.0, color="grey", linestyle="--", linewidth=0.8)
    axis.axhline(-1.0, color="grey", linestyle="--", linewidth=0.8)
    axis.axhline(0.0, color="grey", linewidth=0.5)
    axis.plot(vin, [row["lsb"] for row in found], "o", markersize=5, label="codes")
    axis.plot(vin, [row["residue_lsb"] for row in found], "s", markersize=4, fillstyle="none",
              label="residue-corrected")
    misses = [row for row in found if missed(row)]
    if misses:
        axis.plot([row["vin_v"] for row in misses], [row["lsb"] for row in misses], "o", markersize=9,
                  fillstyle="none", color="red", label="beyond one quantum")
    axis.set_xlim(-0.75, 0.75)
    axis.set_ylim(-1.5, 1.5)
    axis.set_xlabel("differential input (V)")
    axis.set_ylabel("transistors - model (quanta)")
    axis.set_title(f"Full conversions at tt, 2·K·Vr1/N quanta: {run}", fontsize=8)
    axis.legend(fontsize=7, loc="lower right")
    axis.grid(True, linewidth=0.3)
    fig.tight_layout()
    fig.savefig(path, dpi=100)


# One csv-table row an input: input, its place above the code centre below it, the channel's
# counts, result and residue-corrected result, the model's, and the two differences
def table(found, path):
    lines = []
    for row in found:
        place = row["vin_v"] * 1000.0 / QUANTUM_MV
        place -= math.floor(place)
        cells = [f"{row['vin_v']:+.4f}", f"{place:.2f}",
                 f"{row['upper']:.0f}", f"{row['lower']:.0f}",
                 f"{row['result_mv']:.3f}", f"{row['residue_mv']:.3f}",
                 f"{row['model_upper']:.0f}", f"{row['model_lower']:.0f}",
                 f"{row['model_result_mv']:.3f}", f"{row['model_residue_mv']:.3f}",
                 f"{row['lsb']:+.3f}", f"{row['residue_lsb']:+.3f}",
                 "miss" if missed(row) else "met"]
        lines.append("   " + ", ".join(cells))
    Path(path).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("csv", nargs="?", default=CSV)
    parser.add_argument("--run", default="the range run of this work tree")
    parser.add_argument("--png", default="doc/range_model.png")
    parser.add_argument("--table", default="build/range/table.rst")
    options = parser.parse_args()
    found = rows(Path(options.csv))
    Path(options.table).parent.mkdir(parents=True, exist_ok=True)
    plot(found, options.run, options.png)
    table(found, options.table)
    misses = [row["vin_v"] for row in found if missed(row)]
    print(f"range_plot: {len(found)} inputs, {len(misses)} beyond one quantum; "
          f"{options.png} and {options.table}")
