"""Bias over temperature and at power-up"""
import os
import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.append(str(ROOT / "benches"))
from spice import BenchError, run_ngspice  # noqa: E402

MODELS = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/ngspice/models"
PROCESSES = {"tt": (1.2, "typ"), "ss": (1.14, "wcs"), "ff": (1.26, "bcs")}
TEMPERATURES = (-40, 27, 125)
MIRROR_CURRENT = "@n.xdriver.xmnd.nsg13_lv_nmos[ids]"
RESULT = re.compile(r"^result (\S+) (\S+)$", re.M)


def deck(process, analyses):
    """The bias driving the driver's tail mirror, at one process corner and its supply."""
    vdd, passives = PROCESSES[process]
    return "\n".join([
        f"* bias at {process}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
        f".lib {MODELS}/cornerRES.lib res_{passives}",
        f".lib {MODELS}/cornerCAP.lib cap_{passives}",
        f".param vdd={vdd}",
        f".include {ROOT}/cells/bias.sp",
        f".include {ROOT}/cells/driver.sp",
        "Xbias ibias vdd 0 bias",
        "Xdriver vdd vdd out_p out_n ibias vdd 0 driver",
        analyses,
        ".end",
        "",
    ])


def results(text):
    found = {key: float(value) for key, value in RESULT.findall(text)}
    if not found:
        raise BenchError("the deck printed no result")
    return found


def currents_over_temperature(tmp_path, process):
    """Bias output current in uA at each temperature, from operating points."""
    vdd = PROCESSES[process][0]
    lines = [f"Vsupply vdd 0 {vdd}", ".control", "set num_threads=1"]
    for temperature in TEMPERATURES:
        lines += [f"option temp={temperature}", "op", f"let current = 1e6 * {MIRROR_CURRENT}",
                  f'echo "result {temperature} $&current"']
    lines += ["quit 0", ".endc"]
    path = tmp_path / f"bias_{process}.sp"
    path.write_text(deck(process, "\n".join(lines)))
    text, _ = run_ngspice(path)
    found = results(text)
    return {temperature: found[str(temperature)] for temperature in TEMPERATURES}


@pytest.mark.parametrize("process", list(PROCESSES))
def test_current_holds_over_temperature(tmp_path, process):
    print(f"operating points at {process} from -40 to 125 C")
    current = currents_over_temperature(tmp_path, process)
    print(f"{process}: " + ", ".join(f"{value:.1f} uA at {temperature} C" for temperature, value in current.items()))
    for temperature in (-40, 125):
        assert abs(current[temperature] / current[27] - 1) < 0.08


def test_process_spread_at_room_temperature(tmp_path):
    print("operating points at 27 C for tt, ss and ff")
    room = {process: currents_over_temperature(tmp_path, process)[27] for process in PROCESSES}
    print(", ".join(f"{process} {value:.1f} uA" for process, value in room.items()))
    assert 95 < room["tt"] < 106
    assert abs(room["ss"] / room["tt"] - 1) < 0.1
    assert abs(room["ff"] / room["tt"] - 1) < 0.1


@pytest.mark.parametrize("process, temperature", [("ss", -40), ("tt", 27), ("ff", 125)])
def test_start_from_a_supply_ramp(tmp_path, process, temperature):
    print(f"supply ramp over 1 us at {process} and {temperature} C")
    vdd = PROCESSES[process][0]
    analyses = "\n".join([
        f".temp {temperature}",
        f"Vsupply vdd 0 PWL(0 0 1u {vdd})",
        ".control",
        "set num_threads=1",
        f"save all {MIRROR_CURRENT}",
        "tran 5n 10u 0 5n uic",
        f"meas tran settled avg {MIRROR_CURRENT} from=8u to=10u",
        "meas tran start_level avg v(xbias.start) from=8u to=10u",
        "let settled_ua = 1e6 * settled",
        'echo "result settled $&settled_ua"',
        'echo "result start $&start_level"',
        "quit 0",
        ".endc",
    ])
    path = tmp_path / f"ramp_{process}.sp"
    path.write_text(deck(process, analyses))
    text, _ = run_ngspice(path)
    found = results(text)
    held = currents_over_temperature(tmp_path, process)[temperature]
    print(f"{process}: {found['settled']:.1f} uA after the ramp, {held:.1f} uA at the operating point, "
          f"start node {found['start']:.3f} V")

    # The core must reach the operating point, and the injector must be off with the start node near the supply.
    assert held > 80
    assert found["settled"] == pytest.approx(held, rel=0.01)
    assert found["start"] > vdd - 0.1
