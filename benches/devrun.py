#!/usr/bin/env python3
"""Run one plain bench deck at one corner in its own folder."""
import argparse
import os
import pathlib
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
MODELS = KIT / "libs.tech/ngspice/models"
STDCELLS = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

CORNERS = {
    "tt": dict(mos="tt", res="typ", cap="typ", hbt="typ", dio="tt", temp=27, vdd=1.2),
    "ss": dict(mos="ss", res="wcs", cap="wcs", hbt="wcs", dio="ss", temp=125, vdd=1.14),
    "ff": dict(mos="ff", res="bcs", cap="bcs", hbt="bcs", dio="ff", temp=-40, vdd=1.26),
}


def header(corner, mismatch=False, seed=1, temp=None, vdd=None):
    c = dict(CORNERS[corner])
    if temp is not None:
        c["temp"] = temp
    if vdd is not None:
        c["vdd"] = vdd
    suffix = "_mismatch" if mismatch else ""
    return "\n".join([
        f"* {corner}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{c['mos']}{suffix}",
        f".lib {MODELS}/cornerMOShv.lib mos_{c['mos']}",
        f".lib {MODELS}/cornerRES.lib res_{c['res']}",
        f".lib {MODELS}/cornerCAP.lib cap_{c['cap']}",
        f".lib {MODELS}/cornerHBT.lib hbt_{c['hbt']}",
        f".lib {MODELS}/cornerDIO.lib dio_{c['dio']}",
        f".option seed={seed}",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
        "",
    ])


def netlist():
    # Concatenate the kit standard cells and every own cell, as the bench netlist does
    parts = [f".include {STDCELLS}"]
    for path in sorted((ROOT / "cells").glob("*.sp")):
        parts.append(path.read_text())
    return "\n".join(parts) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", help="bench deck, e.g. benches/divider.sp")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--mismatch", action="store_true")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--dir", help="run folder (default build/runs/DECK_CORNER)")
    args = parser.parse_args()

    deck = (ROOT / args.deck).resolve()
    run = pathlib.Path(args.dir or ROOT / "build/runs" / f"{deck.stem}_{args.corner}").resolve()
    run.mkdir(parents=True, exist_ok=True)

    # Prepare the run folder
    shutil.copy(KIT / "libs.tech/ngspice/.spiceinit", run / ".spiceinit")
    (run / "header.spice").write_text(header(args.corner, args.mismatch, args.seed, args.temp, args.vdd))
    (run / "cells.spice").write_text(netlist())
    shutil.copy(deck, run / deck.name)

    # Simulate
    print(f"running {deck.name} at {args.corner} in {run}", flush=True)
    env = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2", ROOT=str(ROOT))
    with open(run / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=run, env=env, stdout=log, stderr=subprocess.STDOUT)
    sys.stdout.write((run / "run.log").read_text())
    sys.exit(done.returncode)


if __name__ == "__main__":
    main()
