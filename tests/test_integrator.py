"""Integrator netlist."""

import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from fumarole import arrays, descriptions, integrator, mos, netlist, switches

ROOT = Path(__file__).resolve().parent.parent


def load_design():
    return descriptions.load(ROOT / "designs/integrator.py")


DESIGN = load_design()
GATE = switches.Gate(w_nfet=1.0, w_pfet=2.0, l_nfet=0.5, l_pfet=0.35)
SIZES = switches.Description("cds_integrator", {role: GATE for role in switches.ROLES})


def lines_of(text):
    return [line for line in text.splitlines() if line and not line.startswith("*")]


def copy_of(design, **changes):
    fields = {name: getattr(design, name) for name in
              ("CELL", "PORTS", "ARRAYS", "ARRAY_CELLS", "ARRAY_NETS", "CELLS", "SWITCHES")}
    fields.update(changes)
    return SimpleNamespace(**fields)


def test_subcircuit_ports_are_the_designs():
    text = integrator.spice(DESIGN, SIZES, "test")
    header = next(line for line in lines_of(text) if line.startswith(".subckt"))
    print(header)
    assert header.split()[2:] == list(DESIGN.PORTS)


def test_every_switch_is_a_transmission_gate_on_its_clock():
    text = integrator.spice(DESIGN, SIZES, "test")
    for name, a, b, clock, role in DESIGN.SWITCHES:
        nfet = re.search(rf"^x{name}_nfet (\S+) (\S+) (\S+) (\S+) (\S+)", text, re.M)
        pfet = re.search(rf"^x{name}_pfet (\S+) (\S+) (\S+) (\S+) (\S+)", text, re.M)
        print(f"{name}: {role} on {clock}")
        assert nfet and pfet, name
        assert nfet.groups() == (a, clock, b, "vssa", "sky130_fd_pr__nfet_01v8_lvt")
        assert pfet.groups() == (a, f"{clock}_b", b, "vdda", "sky130_fd_pr__pfet_01v8_lvt")


def test_each_role_takes_its_own_sizes():
    roles = {role: switches.Gate(0.42 + k, 0.84 + k, 0.5, 0.35) for k, role in enumerate(switches.ROLES)}
    text = integrator.spice(DESIGN, switches.Description("cds_integrator", roles), "test")
    for name, _, _, _, role in DESIGN.SWITCHES:
        line = next(line for line in text.splitlines() if line.startswith(f"x{name}_pfet "))
        assert f"w={roles[role].w_pfet:g} " in line, line


def test_arrays_take_the_integrators_nets():
    text = integrator.spice(DESIGN, SIZES, "test")
    for cell in DESIGN.ARRAY_CELLS:
        placement = arrays.place(DESIGN.ARRAYS[cell]())
        renamed = DESIGN.ARRAY_NETS.get(cell, {})
        expected = [renamed.get(port, port) for port in netlist.ports_of(placement)]
        line = next(line for line in text.splitlines() if line.startswith(f"x{cell} "))
        print(line)
        assert line.split()[1:-1] == expected
    assert "xcfb_array cfb_p_top outp cfb_n_top outn" in text


def test_half_p_closes_through_the_ota_inverting_input():
    text = integrator.spice(DESIGN, SIZES, "test")
    ota = next(line for line in text.splitlines() if line.startswith("xota "))
    nets = ota.split()[1:-1]
    assert nets[0] == "ota_inp" and nets[1] == "ota_inn" and nets[2] == "outp"
    assert "xhold_p_nfet cfb_p_top ph1 ota_inn" in text
    assert "xhold_caps ota_inn beam_p ota_inp beam_n vssa hold_caps" in text


def test_reset_is_gated_with_phase_one():
    gates = {name: (a, b, clock) for name, a, b, clock, _ in DESIGN.SWITCHES}
    for path in ("reset_p", "reset_n"):
        print(f"{path}: {gates[path][2]} then {gates[path + '_ph1'][2]}")
        assert gates[path][2] == "rst" and gates[path + "_ph1"][2] == "ph1"
        assert gates[path + "_ph1"][1] == "vicm"

    # the outputs meet through rst, ph1, rst: each output sees a gate on rst
    assert gates["reset_outp"] == ("outp", "reset_outp", "rst")
    assert gates["reset_out_ph1"] == ("reset_outp", "reset_outn", "ph1")
    assert gates["reset_outn"] == ("outn", "reset_outn", "rst")


@pytest.mark.parametrize("change, phrase", [
    ({"SWITCHES": (("sample_p", "beam_p", "vicm", "ph1e", "sampler"),)}, "unknown role"),
    ({"SWITCHES": (("sample_p", "beam_p", "vicm", "ph3", "sample"),)}, "is no port"),
    ({"SWITCHES": (("sample_p", "beam_p", "beam_p", "ph1", "sample"),)}, "to itself"),
    ({"SWITCHES": (("sample_p", "beam_p", "vicm", "ph1", "sample"),) * 2}, "repeat"),
    ({"PORTS": tuple(p for p in load_design().PORTS if p != "vssa")}, "vssa"),
])
def test_garbled_topology_fails(change, phrase):
    with pytest.raises(integrator.NetlistError, match=phrase):
        integrator.spice(copy_of(DESIGN, **change), SIZES, "test")


def test_missing_role_fails():
    roles = {role: GATE for role in switches.ROLES if role != "drive"}
    with pytest.raises(switches.SizingError, match="roles"):
        integrator.spice(DESIGN, switches.Description("cds_integrator", roles), "test")


def test_committed_netlist_is_the_built_one():
    built = ROOT / "build/spice/cds_integrator.spice"
    committed = ROOT / "views/spice/cds_integrator.spice"
    assert built.is_file(), "make views writes build/spice/cds_integrator.spice"
    assert committed.read_text() == built.read_text()


# ---- switch arrays -----------------------------------------------------------

@pytest.mark.parametrize("gate, twin", [("sample_p", "sample_n"), ("drv1_p_ph1", "drv1_n_ph1"),
                                        ("reset_outp", "reset_outn"), ("reset_p_ph1", "reset_n_ph1"),
                                        ("reset_out_ph1", "reset_out_ph1")])
def test_twin_swaps_the_halves(gate, twin):
    assert DESIGN.twin(gate) == twin
    assert DESIGN.twin(twin) == gate


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_each_gate_stands_once_in_its_roles_array(kind):
    sizes = switches.from_json(ROOT / "designs/cds_switches.json")
    found = {}
    for role in switches.ROLES:
        array = DESIGN.SWITCH_ARRAYS[f"cds_{role}_{kind}"]()
        gate = sizes.roles[role]
        assert (array.w, array.l) == ((gate.w_nfet, gate.l_nfet) if kind == "nfet" else (gate.w_pfet, gate.l_pfet))
        for m in array.members:
            assert m.name not in found, f"{m.name} stands in two arrays"
            found[m.name] = (role, m)
    print(f"{kind}: {len(found)} gates in {len(switches.ROLES)} arrays")
    assert sorted(found) == sorted(s[0] for s in DESIGN.SWITCHES)
    for name, a, b, clock, role in DESIGN.SWITCHES:
        placed, m = found[name]
        assert placed == role
        assert {m.drain, m.source} == {a, b}
        assert m.gate == (clock if kind == "nfet" else f"{clock}_b")
        assert m.fingers == 1


@pytest.mark.parametrize("cell", sorted(DESIGN.SWITCH_ARRAYS))
def test_switch_array_mirrors_half_n_from_half_p(cell):
    row = mos.place(DESIGN.SWITCH_ARRAYS[cell]()).rows[0]
    print(f"{cell}: " + " ".join(f.member for f in row))
    for finger, image in zip(row, reversed(row)):
        assert image.member == (DESIGN.twin(finger.member) if finger.member != mos.DUMMY else mos.DUMMY)
