"""Sign-off run logs for the plots"""

import csv
import io
import pathlib
import re
import subprocess
import sys
import textwrap

from PIL import PngImagePlugin

ROOT = pathlib.Path(__file__).resolve().parents[2]
RUNS = ROOT / "build" / "plots"
STAMP = "tree.txt"
DPI = 100
FOOTNOTE_WIDTH = 190
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# Colours and markers kept the same for a corner on every plot
CORNERS = ["tt", "ss", "ff", "ss_cold", "ff_hot"]
COLOURS = {"tt": "black", "ss": "tab:blue", "ff": "tab:red", "ss_cold": "tab:cyan", "ff_hot": "tab:orange"}
MARKERS = {"tt": "o", "ss": "v", "ff": "^", "ss_cold": "s", "ff_hot": "D"}


class PlotError(Exception):
    """A run log is missing, incomplete or garbled, so no plot is drawn."""


def run_folder(runs, bench, corner):
    return pathlib.Path(runs) / f"{bench}_{corner}" / "spec" / bench / corner


def read_log(runs, bench, corner, name="command.log"):
    path = run_folder(runs, bench, corner) / name
    if not path.is_file():
        raise PlotError(f"{path} is missing: run 'make plots' or signoff sim for {bench} at {corner}")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise PlotError(f"{path} is empty")
    return text


def row_value(runs, bench, corner, row):
    """A row's figure at a corner from the run's values.csv."""
    path = pathlib.Path(runs) / f"{bench}_{corner}" / "spec" / "values.csv"
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    with path.open(newline="") as handle:
        rows = [line for line in csv.DictReader(handle) if line.get("row") == row and line.get("where") == corner]
    if len(rows) != 1:
        raise PlotError(f"{path} holds {len(rows)} values of row {row} at {corner}, not one")
    text = rows[0].get("value") or ""
    if not re.fullmatch(NUMBER, text):
        raise PlotError(f"{path}: row {row} at {corner} reads {text!r}, not a number")
    return float(text)


def value(text, key, source="log"):
    """The number of the one `key = number` line."""
    found = re.findall(rf"^{re.escape(key)}\s*=\s*(\S+)\s*$", text, re.M)
    if not found:
        raise PlotError(f"{source} holds no line '{key} = number'")
    if len(found) > 1:
        raise PlotError(f"{source} holds {len(found)} lines '{key} = ...'")
    if not re.fullmatch(NUMBER, found[0]):
        raise PlotError(f"{source}: '{key} = {found[0]}' is not a number")
    return float(found[0])


def number_list(text, prefix, count, source="log"):
    """The numbers after the one line that starts with prefix, count of them."""
    found = re.findall(rf"^{re.escape(prefix)}(.*)$", text, re.M)
    if len(found) != 1:
        raise PlotError(f"{source} holds {len(found)} lines '{prefix} ...', not one")
    words = found[0].split()
    if len(words) != count or not all(re.fullmatch(NUMBER, word) for word in words):
        raise PlotError(f"{source}: '{prefix}' is not followed by {count} numbers")
    return [float(word) for word in words]


def core_source(text, source="log"):
    """How the run's dco_core netlist was made, from the bench's first line."""
    found = re.findall(r"^dco_core netlist: (.+)$", text, re.M)
    if len(found) != 1 or found[0] not in ("extracted layout", "schematic"):
        raise PlotError(f"{source} does not say whether dco_core is its extraction or its schematic")
    return "extracted core" if found[0] == "extracted layout" else "schematic core"


def netlist_source(path):
    """The same, from a netlist file that signoff wrote for a plain deck."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    text = path.read_text(errors="replace")
    if ".subckt dco_core" not in text.lower():
        raise PlotError(f"{path} holds no dco_core")
    return "extracted core" if "dco_core, extracted by" in text else "schematic core"


def describe_tree(root=ROOT):
    """Short commit of the work tree, with a mark when it differs from that commit."""
    def git(*words):
        result = subprocess.run(["git", *words], cwd=root, capture_output=True, text=True)
        if result.returncode:
            raise PlotError(f"git {' '.join(words)} failed: {result.stderr.strip()}")
        return result.stdout.strip()

    commit = git("rev-parse", "--short", "HEAD")
    dirty = git("status", "--porcelain")
    return f"commit {commit} + local changes" if dirty else f"commit {commit}"


def read_stamp(runs):
    path = pathlib.Path(runs) / STAMP
    if not path.is_file():
        raise PlotError(f"{path} is missing: 'make plots' writes it before the runs")
    text = path.read_text().strip()
    if not re.fullmatch(r"commit [0-9a-f]{4,40}( \+ local changes)?", text):
        raise PlotError(f"{path} does not name a commit: {text!r}")
    return text


def footnote(figure, script, runs, text):
    """Name the run under the plot: bench, corners, netlist and the tree it ran on."""
    line = f"{text}. Runs at {read_stamp(runs)}, drawn by doc/plots/{script}."
    figure.text(0.005, 0.005, textwrap.fill(line, FOOTNOTE_WIDTH), fontsize=6.5, color="0.3",
                ha="left", va="bottom")


def save(figure, path, script):
    """Write the figure as a 256-colour PNG, which keeps a plot of this size well under 100 kB."""
    from PIL import Image

    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=256, method=Image.Quantize.MEDIANCUT)
    info = PngImagePlugin.PngInfo()
    info.add_text("Software", f"generated by doc/plots/{script} with matplotlib")
    image.save(path, optimize=True, pnginfo=info)
    print(f"wrote {path} ({path.stat().st_size / 1e3:.0f} kB)", flush=True)


def main():
    if len(sys.argv) != 3 or sys.argv[1] != "stamp":
        sys.exit(f"usage: {sys.argv[0]} stamp FOLDER")
    try:
        folder = pathlib.Path(sys.argv[2])
        folder.mkdir(parents=True, exist_ok=True)
        text = describe_tree()
        (folder / STAMP).write_text(text + "\n")
        print(f"runs at {text}", flush=True)
    except PlotError as error:
        sys.exit(f"plot runs: {error}")


if __name__ == "__main__":
    main()
