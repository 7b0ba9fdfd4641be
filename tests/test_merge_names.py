"""Schematic names on the merged devices"""
import importlib.util
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
PAIR = ("XMN1", "XMN2", "XMP1", "XMP2")

spec = importlib.util.spec_from_file_location("merge_fingers", ROOT / "layout/merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

EXTRACTED = """* dco_core, extracted by Magic
.subckt dco_core tank_p tank_n bias vdd vss
X0 tank_p tank_n vss vss sg13_lv_nmos ad=0.2p pd=2u as=0.3p ps=3u w=2u l=0.13u pre_layout=0
X1 vss tank_n tank_p vss sg13_lv_nmos ad=0.3p pd=3u as=0.2p ps=2u w=2u l=0.13u pre_layout=0
X2 tank_n tank_p vss vss sg13_lv_nmos ad=0.2p pd=2u as=0.3p ps=3u w=4u l=0.13u pre_layout=0
X3 vdd tank_n tank_p vdd sg13_lv_pmos ad=0.2p pd=2u as=0.3p ps=3u w=6u l=0.13u pre_layout=0
X4 bias bias vss vss sg13_lv_nmos ad=0.2p pd=2u as=0.3p ps=3u w=1u l=0.13u pre_layout=0
X5 tank_p tank_n cap_cmim w=4u l=4u
.ends dco_core
"""

SCHEMATIC = """* DCO core
.subckt dco_core tank_p tank_n bias vdd vss
XMN1 tank_p tank_n vss vss sg13_lv_nmos w=4u l=0.13u ng=2 $ pair
XMN2 tank_n tank_p vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XMP1 tank_p tank_n vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1
XMB1 bias bias vss vss sg13_lv_nmos w=1u l=0.13u
XMB2 bias bias vss vss sg13_lv_nmos w=1u l=0.13u
XCX1 tank_p tank_n cap_cmim w=4u l=4u
.ends dco_core
"""


def names(schematic):
    others, devices, fingers = merge_fingers.merge(EXTRACTED.splitlines())
    devices, named = merge_fingers.rename(others, devices, schematic.splitlines())
    return {line.split()[0]: line for line in devices}, named


def test_pair_takes_the_schematic_names():
    print("merging a two-finger NMOS and naming the pair after the schematic")
    devices, named = names(SCHEMATIC)
    assert devices["XMN1"].split()[1:6] == ["tank_p", "tank_n", "vss", "vss", "sg13_lv_nmos"]
    assert " ng=2" in devices["XMN1"]
    assert devices["XMN2"].split()[1:4] == ["tank_n", "tank_p", "vss"]
    assert devices["XMP1"].split()[1:4] == ["tank_p", "tank_n", "vdd"]
    assert named == 3


def test_two_matching_instances_leave_the_extracted_name():
    print("two schematic instances match the diode device, so it keeps its name")
    devices, named = names(SCHEMATIC)
    assert "X4" in devices
    assert not {"XMB1", "XMB2"} & set(devices)


def test_another_width_leaves_the_extracted_name():
    print("the schematic's NMOS is wider than the drawn one, so no name moves")
    devices, named = names(SCHEMATIC.replace("w=4u l=0.13u ng=2 $ pair", "w=8u l=0.13u ng=4 $ pair"))
    assert "XMN1" not in devices
    assert "XMN2" in devices


def test_a_name_already_in_the_netlist_is_not_taken_twice():
    print("a schematic name that an extracted line already holds stays off the merged device")
    extracted = EXTRACTED.replace("X5 tank_p tank_n cap_cmim", "XMN1 tank_p tank_n cap_cmim")
    others, devices, fingers = merge_fingers.merge(extracted.splitlines())
    devices, named = merge_fingers.rename(others, devices, SCHEMATIC.splitlines())
    assert [line.split()[0] for line in devices].count("XMN1") == 0


def test_script_names_after_the_schematic_given(tmp_path):
    print("running the script with its --schematic option")
    source = tmp_path / "dco_core.spice"
    source.write_text(EXTRACTED)
    schematic = tmp_path / "dco_core.sp"
    schematic.write_text(SCHEMATIC)
    target = tmp_path / "merged.spice"
    sys.argv = ["merge_fingers.py", str(source), str(target), "--schematic", str(schematic)]
    merge_fingers.main()
    text = target.read_text()
    assert "\nXMN1 tank_p tank_n vss vss sg13_lv_nmos" in text
    assert text.index("XMP1") < text.index(".ends")


def test_built_extraction_names_the_pair():
    built = ROOT / "build/layout/dco_core.extracted.spice"
    print(f"reading the pair's names in {built}")
    assert built.exists(), f"{built} is missing: run make layout"
    first = {line.split()[0].upper() for line in built.read_text().splitlines() if line[:1] == "X"}
    assert set(PAIR) <= first
