"""DCO and start-up bench paths"""
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc/plots"))

import tuning_curves  # noqa: E402
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech/ngspice/models"
PAIR = ("XMN1", "XMN2", "XMP1", "XMP2")

# rows that each bench feeds
# A row on the pending list may have no figure yet (handoff_phase), so those rows are left out.
SPEC = tomllib.loads((ROOT / "signoff/fuslo.limits.toml").read_text())["spec"]
PENDING = {line.split()[0].removeprefix("fuslo:spec:")
           for line in (ROOT / "signoff/pending").read_text().splitlines() if line.startswith("fuslo:spec:")}
ROWS = [row for row in SPEC if row["figure"].startswith("dco.") and row["name"] not in PENDING]
STARTUP_ROWS = [row for row in SPEC if row["figure"].startswith("startup.")]

HEADER = f"""* run at tt, 1.2 V, 27 C
.lib {MODELS}/cornerMOSlv.lib mos_tt
.lib {MODELS}/cornerMOShv.lib mos_tt
.lib {MODELS}/cornerRES.lib res_typ
.lib {MODELS}/cornerCAP.lib cap_typ
.lib {MODELS}/cornerHBT.lib hbt_typ
.lib {MODELS}/cornerDIO.lib dio_tt
.include {MODELS}/sg13g2_bondpad.lib
.option seed=1 method=trap
.temp 27
.param vdd=1.2
.include cells.spice
"""

# Light stand-ins around the kit pair, so that all three transient runs take seconds
STAND_IN = """* stand-in cells
.subckt coil tank_p tank_n vss
Lhalf_p tank_p center 1.5n
Lhalf_n center tank_n 1.5n
Rloss tank_p tank_n 1500
.ends coil

.subckt dco_core tank_p tank_n
+ inter0 inter1 inter2
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15
+ fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30
+ inter_b0 inter_b1 inter_b2
+ fine_b0 fine_b1 fine_b2 fine_b3 fine_b4 fine_b5 fine_b6 fine_b7 fine_b8 fine_b9 fine_b10 fine_b11 fine_b12
+ fine_b13 fine_b14 fine_b15 fine_b16 fine_b17 fine_b18 fine_b19 fine_b20 fine_b21 fine_b22 fine_b23
+ fine_b24 fine_b25 fine_b26 fine_b27 fine_b28 fine_b29 fine_b30
+ vdd vss
Bfeed pair_vdd vss V = {feed}
XMN1 tank_p tank_n vss vss sg13_lv_nmos w=24u l=0.13u ng=12
XMN2 tank_n tank_p vss vss sg13_lv_nmos w=24u l=0.13u ng=12
XMP1 tank_p tank_n pair_vdd pair_vdd sg13_lv_pmos w=36u l=0.13u ng=12
XMP2 tank_n tank_p pair_vdd pair_vdd sg13_lv_pmos w=36u l=0.13u ng=12
Ctank tank_p tank_n 300f
.ends dco_core

.subckt coarse_bank tank_p tank_n coarse0 coarse1 coarse2 coarse3 coarse4 vbias vss
Cp tank_p vss 30f
Cn tank_n vss 30f
Rvbias vbias vss 1meg
.ends coarse_bank

.subckt bias ibias vbias vdd vss
Ribias vdd ibias 10k
Rvbias vdd vbias 10k
.ends bias

.subckt bank_driver {driver_ports} vdd vss
{driver_loads}
.ends bank_driver

.subckt dco_buffer tank_p tank_n clk4g drv_p drv_n vdd vss
Rclk clk4g vss 1meg
Rdrv_p drv_p vss 1meg
Rdrv_n drv_n vss 1meg
.ends dco_buffer

.subckt divider clk4g div_rst div div_b div8 vdd vss
Rdiv div vss 1meg
Rdiv_b div_b vss 1meg
Rdiv8 div8 vss 1meg
.ends divider
"""

# The pair's supply stays on the IP supply
STEADY_FEED = "v(vdd)"

# The pair's supply falls away once the IP supply drops 15 mV under 1.2 V
DYING_FEED = "v(vdd) * 0.5 * (1 + tanh((v(vdd) - 1.185) / 0.002))"


def stand_in(feed):
    """Stand-in cells with the kit pair and a bank driver that only loads its pins."""
    inputs = [f"code_c{bit}" for bit in range(5)] + [f"code_i{bit}" for bit in range(3)] \
        + [f"code_f{bit}" for bit in range(31)]
    outputs = [f"coarse{bit}" for bit in range(5)] + [f"inter{bit}" for bit in range(3)] \
        + [f"fine{bit}" for bit in range(31)]
    loads = "\n".join(f"R{pin} {pin} vss 1meg" for pin in inputs + outputs)
    ports = " ".join(inputs + outputs)
    return STAND_IN.format(feed=feed, driver_ports=ports, driver_loads=loads)


def project_cells(core):
    """The project's schematics with the core given, and the kit's standard cells."""
    parts = [f".include {KIT}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice", core]
    for cell in ("coil", "coarse_bank", "bias", "bank_driver", "dco_buffer", "divider"):
        parts.append((ROOT / "cells" / f"{cell}.sp").read_text())
    return "\n".join(parts)


def long_coil(cells):
    """The cells with each coil half five times longer, which puts resonance near 1.7 GHz."""
    longer, count = re.subn(r"^(Lhalf_[pn] \S+ \S+) 1\.265n", r"\1 6.325n", cells, flags=re.M)
    assert count == 2, "the coil's halves are no longer 1.265 nH"
    return longer


def unreadable_pair_core():
    """The core's schematic with its pair under other names, so no gm can be read."""
    core = (ROOT / "cells/dco_core.sp").read_text()
    for name in PAIR:
        core = re.sub(rf"^{name}\b", f"{name}A", core, flags=re.M | re.I)
    return core


def failing_core():
    """The core's schematic with a branch that has no operating point."""
    core = (ROOT / "cells/dco_core.sp").read_text()
    return core.replace(".ends dco_core", "Rfault tank_p fault 1k\nBfault fault 0 I = ln(v(fault) - 5)\n.ends dco_core")


def weak_pair_core():
    """The core's schematic with each pair device cut down to one 2 um finger."""
    lines = []
    for line in (ROOT / "cells/dco_core.sp").read_text().splitlines():
        if line.split()[:1] and line.split()[0].upper() in PAIR:
            line = re.sub(r"\bw=\S+", "w=2u", line)
            line = re.sub(r"\bng=\S+", "ng=1", line)
        lines.append(line)
    return "\n".join(lines)


def run_bench(folder, cells, deck="dco"):
    """Run a bench deck on the cells given, as signoff does, and return its figures."""
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
    spiceinit = KIT / "libs.tech/ngspice/.spiceinit"
    assert spiceinit.exists(), f"{spiceinit} is missing: set PDK_ROOT"
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / "cells.spice").write_text(cells)
    bench = (ROOT / f"benches/{deck}.sp").read_text().split("\n", 1)[1]
    (folder / "run.sp").write_text(HEADER + "\n".join(line.lstrip() for line in bench.splitlines()) + "\n")
    print(f"running the {deck} bench in {folder}", flush=True)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=600,
                          env=dict(os.environ, PDK="ihp-sg13g2"))
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)\s*$", log, re.M):
        figures.setdefault(name, []).append(float(value))
    print("printed: " + ", ".join(f"{name} {values[-1]:g}" for name, values in figures.items()), flush=True)
    return figures, log


def check_gain(log):
    """The loop gain of the dco bench's start-up check, from its log."""
    found = re.findall(r"^start-up check at code \(0, 0, 0\): loop gain (\S+)\s*$", log, re.M)
    assert len(found) == 1, "the dco bench printed no start-up check"
    return float(found[0])


def assert_rows_fail(figures, rows=ROWS):
    assert len(ROWS) >= 6, "the limits file lists fewer dco rows than the bench feeds"
    assert len(STARTUP_ROWS) == 2, "the limits file lists other start-up rows than the bench feeds"
    for row in rows:
        name = row["figure"].split(".", 1)[1]
        assert name in figures, f"{name} was not printed"
        assert len(figures[name]) == 1, f"{name} was printed {len(figures[name])} times"
        value = figures[name][0]
        assert value < row.get("min", -float("inf")) or value > row.get("max", float("inf")), \
            f"{name} = {value} passes row {row['name']}"


def test_weak_pair_fails_every_row(tmp_path):
    print("core schematic with its pair cut to one finger a device")
    figures, log = run_bench(tmp_path, project_cells(weak_pair_core()))
    assert_rows_fail(figures)
    assert 0 < check_gain(log) < 1
    assert "startup_gain" not in figures
    assert figures["coarse_step_mean_mhz"] == [0]
    assert "no transient runs" in log
    assert "run 1:" not in log


def test_unreadable_pair_fails_every_row(tmp_path):
    print("core schematic with its pair under other names, so no gm can be read")
    figures, log = run_bench(tmp_path, project_cells(unreadable_pair_core()))
    assert_rows_fail(figures)
    assert check_gain(log) == 0
    assert "run 1:" not in log


def test_missing_resonance_fails_every_row(tmp_path):
    print("project cells on a coil five times longer, which resonates below the .ac sweep")
    figures, log = run_bench(tmp_path, long_coil(project_cells((ROOT / "cells/dco_core.sp").read_text())))
    assert_rows_fail(figures)
    assert check_gain(log) == 0
    assert "run 1:" not in log


def test_failed_operating_point_fails_every_row(tmp_path):
    print("core schematic with a branch that has no operating point")
    figures, log = run_bench(tmp_path, project_cells(failing_core()))
    assert_rows_fail(figures)
    assert "no operating point" in log
    assert "start-up check" not in log
    assert "run 1:" not in log


def test_dying_tank_fails_pushing(tmp_path):
    print("stand-in core whose pair loses its supply 15 mV under nominal")
    figures, log = run_bench(tmp_path, stand_in(DYING_FEED))
    assert check_gain(log) > 1
    assert "supply steps:" in log
    assert figures["swing_supply_high_v"][0] > 0.8 * figures["swing_centre_v"][0]
    assert figures["swing_supply_nominal_v"][0] > 0.8 * figures["swing_centre_v"][0]
    assert figures["swing_supply_low_v"][0] < 0.8 * figures["swing_centre_v"][0]
    assert "supply step window is dead" in log
    for name in ("pushing_mhz_per_v", "pushing_up_mhz_per_v", "pushing_down_mhz_per_v"):
        assert figures[name] == [1e6]


def test_steady_tank_gives_pushing(tmp_path):
    print("the same stand-in core with its pair on the IP supply")
    figures, log = run_bench(tmp_path, stand_in(STEADY_FEED))
    up, down = figures["pushing_up_mhz_per_v"][0], figures["pushing_down_mhz_per_v"][0]
    print(f"pushing up {up:g}, down {down:g} MHz/V")
    assert abs(up) < 1e5 and abs(down) < 1e5
    assert figures["pushing_mhz_per_v"] == [pytest.approx(max(abs(up), abs(down)), rel=1e-4)]

    # The stand-in bank holds no varactors, so its coarse unit moves nothing.
    assert len(figures["coarse_step_mean_mhz"]) == 1 and abs(figures["coarse_step_mean_mhz"][0]) < 0.5

    # the tuning plot still finds the first two runs in the log
    print("reading the log as the tuning plot does")
    found = tuning_curves.parse_dco_log(log, (tmp_path / "run.sp").read_text())
    assert len(found["coarse_hz"]) == 32 and len(found["inter_hz"]) == 8


def test_startup_gain_of_the_schematic_core(tmp_path):
    print("start-up bench on the project's schematics at tt")
    figures, log = run_bench(tmp_path, project_cells((ROOT / "cells/dco_core.sp").read_text()), "startup")
    for name in ("startup_gain", "startup_gneg_ms", "startup_gloss_ms", "startup_largest_ohm",
                 "startup_centre_ohm", "startup_smallest_ohm", "startup_gm_nmos_ms", "startup_gm_pmos_ms"):
        assert len(figures.get(name, [])) == 1, f"{name} was not printed once"
    gain = figures["startup_gain"][0]
    g_negative = figures["startup_gneg_ms"][0]
    g_loss = figures["startup_gloss_ms"][0]
    print(f"gain {gain:g}, G_neg {g_negative:g} mS, G_loss {g_loss:g} mS")
    assert gain > 2.5
    assert gain == pytest.approx(g_negative / g_loss, rel=1e-4)
    assert g_loss == pytest.approx(1e3 / figures["startup_largest_ohm"][0] + g_negative, rel=1e-4)
    assert g_negative == pytest.approx((figures["startup_gm_nmos_ms"][0] + figures["startup_gm_pmos_ms"][0]) / 2,
                                       rel=1e-4)
    for name in ("startup_centre_ohm", "startup_largest_ohm", "startup_smallest_ohm"):
        assert figures[name][0] < 0, f"{name} is not negative"
    assert 3.0 < figures["resonance_centre_ghz"][0] < 5.5


def test_startup_weak_pair_fails(tmp_path):
    print("start-up bench on the core schematic with its pair cut to one finger a device")
    figures, log = run_bench(tmp_path, project_cells(weak_pair_core()), "startup")
    assert_rows_fail(figures, STARTUP_ROWS)
    assert 0 < figures["startup_gain"][0] < 1
    assert figures["startup_largest_ohm"][0] > 0


def test_startup_unreadable_pair_gives_zero(tmp_path):
    print("start-up bench on the core schematic with its pair under other names")
    figures, log = run_bench(tmp_path, project_cells(unreadable_pair_core()), "startup")
    assert_rows_fail(figures, STARTUP_ROWS)
    assert figures["startup_gain"] == [0]


def test_startup_missing_resonance_gives_zero(tmp_path):
    print("start-up bench on a coil five times longer, which resonates below the .ac sweep")
    figures, log = run_bench(tmp_path, long_coil(project_cells((ROOT / "cells/dco_core.sp").read_text())), "startup")
    assert_rows_fail(figures, STARTUP_ROWS)
    assert figures["startup_gain"] == [0]
    assert figures["startup_largest_ohm"] == [0]


def test_startup_failed_operating_point_gives_zero(tmp_path):
    print("start-up bench on the core schematic with a branch that has no operating point")
    figures, log = run_bench(tmp_path, project_cells(failing_core()), "startup")
    assert_rows_fail(figures, STARTUP_ROWS)
    assert figures["startup_gain"] == [0]
    assert "no operating point" in log
    assert "startup_largest_ohm" not in figures
