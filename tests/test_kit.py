import os
import re
import subprocess
from pathlib import Path

import pytest

from pgmeasure import kit
from pgmeasure.spice import SimulationError

COMBINED = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

DEVICES = """vg g 0 0.75
vd d 0 1.1
vs s 0 0
vdd vdd 0 1.8
XA a g s s sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XB b g s s sky130_fd_pr__nfet_01v8 l=0.5 w=2 nf=2 ad=0.3 as=0.5 pd=3 ps=5
XC c g vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.8 w=0.42 nf=1
XD e g vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1
XE f g s s sky130_fd_pr__nfet_01v8_lvt l=0.5 w=1 nf=1
XF h g vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=5 nf=1
Xinv g vss vss vdd vdd y sky130_fd_sc_hd__inv_1
vss vss 0 0
va a d 0
vb b d 0
vc c s 0
ve e s 0
vf f d 0
vh h s 0
vy y i 0
ri i 0 10k
"""

NAMES = ["i(va)", "i(vb)", "i(vc)", "i(ve)", "i(vf)", "i(vh)", "i(vy)"]


def header(mismatch=0, seed=3):
    lines = [f".param MC_MM_SWITCH={mismatch}", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for name in ["parameters_fet_tt", "parameters_res_nom", "parameters_cap_nom", "models_global",
                 "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors"]:
        lines.append(f".include {COMBINED}/continuous/{name}.spice")
    lines += [f".include {COMBINED}/corners/tt.spice",
              f".include {COMBINED}/corners/tt/specialized_cells.spice",
              f".include {COMBINED}/rescap/res_typical__cap_typical.spice",
              f".include {COMBINED}/rescap/res_typical__cap_typical__lin.spice",
              f'.include "{LIBRARY}"', f".option seed={seed}", ".temp 25"]
    return "\n".join(lines) + "\n"


def currents(tmp_path, name, head, body, names=NAMES):
    deck = f"* {name}\n{head}{body}.control\nset num_threads=1\nop\nprint {' '.join(names)}\n.endc\n.end\n"
    path = tmp_path / f"{name}.sp"
    path.write_text(deck)
    run = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True, text=True,
                         timeout=300)
    values = {}
    for probe in names:
        hit = re.search(rf"^{re.escape(probe)} = (\S+)", run.stdout, re.MULTILINE)
        assert hit, run.stdout[-2000:] + run.stderr[-2000:]
        values[probe] = float(hit.group(1))
    return values


def test_flattened_models_give_the_kit_currents(tmp_path):
    assert COMBINED.is_dir(), "the sky130A kit is not installed"
    plain = currents(tmp_path, "plain", header(), DEVICES)
    flat_header, (body,) = kit.flatten(header(), [DEVICES], tmp_path / "flat")
    flat = currents(tmp_path, "flat", flat_header, body)
    assert "__flat" in body and "__flat" in (tmp_path / "flat/library0.spice").read_text()
    for probe in NAMES:
        assert abs(plain[probe]) > 1e-9
        assert flat[probe] == pytest.approx(plain[probe], rel=1e-6)


def twin_spread(tmp_path, name, head, body, count):
    probes = " ".join(f"i(v{k})" for k in range(count))
    deck = f"* {name}\n{head}{body}.control\nset num_threads=1\nop\nprint {probes}\n.endc\n.end\n"
    (tmp_path / f"{name}.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=tmp_path, capture_output=True, text=True,
                         timeout=300)
    values = [float(v) for v in re.findall(r"^i\(v\d+\) = (\S+)", run.stdout, re.MULTILINE)]
    assert len(values) == count, run.stdout[-2000:]
    mean = sum(values) / count
    return (sum((v - mean) ** 2 for v in values) / (count - 1)) ** 0.5 / abs(mean)


def twins(count):
    return "vg g 0 0.75\nvd d 0 1.1\n" + "".join(
        f"X{k} n{k} g 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1\nv{k} n{k} d 0\n" for k in range(count))


def test_flattened_models_keep_one_mismatch_draw_per_instance(tmp_path):
    assert COMBINED.is_dir(), "the sky130A kit is not installed"
    count = 40
    body = twins(count)
    plain = twin_spread(tmp_path, "plain_twins", header(mismatch=1), body, count)
    flat_header, (flat_body,) = kit.flatten(header(mismatch=1), [body], tmp_path / "flat")
    flat = twin_spread(tmp_path, "flat_twins", flat_header, flat_body, count)
    # the draws come in another order, so only their spread can agree
    assert plain > 0.02
    assert 0.6 < flat / plain < 1.6


def test_spice_numbers():
    assert kit.spice_number("420000u") == pytest.approx(0.42)
    assert kit.spice_number("0.15") == 0.15
    assert kit.spice_number("2meg") == 2e6
    with pytest.raises(SimulationError):
        kit.spice_number("w")


def test_evaluate_is_arithmetic_only():
    assert kit.evaluate("89.1*nf/w+443.5", {"nf": 2.0, "w": 0.5}) == pytest.approx(799.9)
    with pytest.raises(SimulationError):
        kit.evaluate("__import__('os')", {})


def test_header_without_fet_models_fails(tmp_path):
    with pytest.raises(SimulationError):
        kit.flatten(".include other.spice\n", [""], tmp_path)


LEAF_DEVICES = DEVICES.split("Xinv")[0] + """va a d 0
vb b d 0
vc c s 0
ve e s 0
vf f d 0
vh h s 0
"""


def test_leaf_cards_of_the_used_bins_give_the_kit_currents(tmp_path):
    assert COMBINED.is_dir(), "the sky130A kit is not installed"
    names = NAMES[:-1]
    plain = currents(tmp_path, "plain_leaf", header(), LEAF_DEVICES, names)
    replacements, (body,) = kit.flattened_files(header(), [LEAF_DEVICES], tmp_path / "flat")
    leaf = currents(tmp_path, "leaf", kit.leaf_header(header(), replacements), body, names)
    cells = (tmp_path / "flat/models_fet_cells.spice").read_text()
    # a handful of bins, not the kit's hundreds
    assert 6 <= cells.count(".model ") <= 40
    for probe in names:
        assert abs(plain[probe]) > 1e-9
        assert leaf[probe] == pytest.approx(plain[probe], rel=1e-6)


def test_a_card_holds_the_geometries_of_its_bin():
    card = ".model m.7 nmos level = 54 lmin = 1.5E-7 lmax = 1.8E-7 wmin = 4.2E-7 wmax = 5.5E-7 vth0 = 0.5"
    assert kit.holds(card, 0.15, 0.42, 1)
    assert kit.holds(card, 0.18, 0.55, 1)
    assert not kit.holds(card, 0.5, 0.42, 1)
    assert not kit.holds(card, 0.15, 1.0, 1)
    # two fingers of 0.5 fall in the bin by the width of one finger
    assert kit.holds(card, 0.15, 1.0, 2)
    # microns against metres: a card read without the scale would hold nothing here
    assert not kit.holds(card, 0.15e-6, 0.42e-6, 1)
    assert kit.holds(".model m.1 nmos level = 54 vth0 = 0.5", 9.0, 9.0, 1)
    with pytest.raises(SimulationError):
        kit.holds(".model m.1 nmos lmin = x lmax = 1 wmin = 1 wmax = 2", 0.15, 0.42, 1)


def test_leaf_cards_keep_one_mismatch_draw_per_instance(tmp_path):
    assert COMBINED.is_dir(), "the sky130A kit is not installed"
    # near threshold the current's spread has a long tail, so 40 twins are too few
    count = 150
    body = twins(count)
    plain = twin_spread(tmp_path, "plain_twins", header(mismatch=1), body, count)
    replacements, (leaf_body,) = kit.flattened_files(header(mismatch=1), [body], tmp_path / "flat")
    leaf = twin_spread(tmp_path, "leaf_twins", kit.leaf_header(header(mismatch=1), replacements), leaf_body, count)
    assert plain > 0.02
    assert 0.6 < leaf / plain < 1.6


def test_subckts_takes_the_named_cells_whole():
    library = """* cells
.subckt a x y
m1 x y 0 0 n
.ends
.subckt b x
r1 x 0 1
.ends
.subckt c x
.ends
"""
    text = kit.subckts(library, ("c", "a"))
    assert text.splitlines() == [".subckt c x", ".ends", ".subckt a x y", "m1 x y 0 0 n", ".ends"]
    with pytest.raises(SimulationError):
        kit.subckts(library, ("a", "d"))
    with pytest.raises(SimulationError):
        kit.subckts(".subckt a x\nm1 x 0 0 0 n\n", ("a",))


# the outputs high into small loads, so the currents are set by the output devices
GATES = """vin a 0 1.8
vb b 0 1.8
vdd vdd 0 1.8
XA a vss vss vdd vdd y1 sky130_fd_sc_hd__clkdlybuf4s50_1
XB a y1 b vss vss vdd vdd y2 sky130_fd_sc_hd__o21a_4
vss vss 0 0
vy1 y1 o1 0
vy2 y2 o2 0
r1 o1 0 500
r2 o2 0 500
"""


def test_leaf_header_with_the_sae_gates_gives_the_library_currents(tmp_path):
    assert COMBINED.is_dir(), "the sky130A kit is not installed"
    names = ["i(vy1)", "i(vy2)"]
    plain = currents(tmp_path, "plain_gates", header(), GATES, names)
    replacements, (body,) = kit.flattened_files(header(), [LEAF_DEVICES], tmp_path / "flat")
    gates = currents(tmp_path, "leaf_gates", kit.leaf_header(header(), replacements, sae_gates=True), GATES, names)
    assert "sky130_fd_sc_hd__o21a_4" in (tmp_path / "flat/sae_gates.spice").read_text()
    for probe in names:
        assert abs(plain[probe]) > 1e-7
        assert gates[probe] == pytest.approx(plain[probe], rel=1e-6)


def test_leaf_header_without_the_library_has_no_sae_gates(tmp_path):
    assert COMBINED.is_dir(), "the sky130A kit is not installed"
    bare = "\n".join(line for line in header().splitlines() if "sky130_fd_sc_hd" not in line) + "\n"
    replacements, _ = kit.flattened_files(bare, [LEAF_DEVICES], tmp_path / "flat")
    with pytest.raises(SimulationError):
        kit.leaf_header(bare, replacements, sae_gates=True)
