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
        "Xbias ibias vbias vdd 0 bias",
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


def varactor_levels(tmp_path, process):
    """vbias in V at each temperature, at the supply and 5% either side of it."""
    vdd = PROCESSES[process][0]
    lines = [f"Vsupply vdd 0 {vdd}", ".control", "set num_threads=1"]
    for temperature in TEMPERATURES:
        lines.append(f"option temp={temperature}")
        for scale in (0.95, 1.0, 1.05):
            lines += [f"alter vsupply dc = {scale * vdd:.4f}", "op",
                      f'echo "result {temperature}_{scale} $&v(vbias)"']
    lines += ["quit 0", ".endc"]
    path = tmp_path / f"vbias_{process}.sp"
    path.write_text(deck(process, "\n".join(lines)))
    text, _ = run_ngspice(path)
    found = results(text)
    return {(temperature, scale): found[f"{temperature}_{scale}"]
            for temperature in TEMPERATURES for scale in (0.95, 1.0, 1.05)}


@pytest.mark.parametrize("process", list(PROCESSES))
def test_varactor_bias_holds_over_supply_and_temperature(tmp_path, process):
    print(f"vbias at {process} from -40 to 125 C and 5% either side of the supply")
    vdd = PROCESSES[process][0]
    level = varactor_levels(tmp_path, process)
    for temperature in TEMPERATURES:
        slope = (level[temperature, 1.05] - level[temperature, 0.95]) / (0.1 * vdd)
        print(f"{process} {temperature} C: {level[temperature, 1.0]:.3f} V, {slope:.3f} V/V")

        # The level must stay between the varactor's knees and follow the supply far less than
        # the tank's common mode (0.587 V/V).
        assert 0.7 < level[temperature, 1.0] < 1.0
        assert 0 < slope < 0.2

    # The follower's source-gate voltage falls with temperature, as the varactor's knees do.
    drift = level[-40, 1.0] - level[125, 1.0]
    print(f"{process}: {1e3 * drift:.1f} mV lower at 125 C than at -40 C")
    assert 0.03 < drift < 0.12
