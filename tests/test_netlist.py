import hashlib
from pathlib import Path

import pytest

from mustick import netlist
from mustick.netlist import SUPPLIES, NetlistError, kit_ports, read_netlist, read_ports

# the hand inverter and its spoilt copies are shared with the ring bench's tests
CASES = Path(__file__).parent / "cases" / "netlist"
HAND = Path(__file__).parent / "cases" / "ring" / "hand_inv.spice"
GOOD = HAND.read_text()
PORTS = ("A", "VGND", "VNB", "VPB", "VPWR", "Y")


def write(tmp_path, text):
    path = tmp_path / "hand_inv.spice"
    path.write_text(text)
    return path


def spoilt(tmp_path, old, new):
    assert old in GOOD
    return write(tmp_path, GOOD.replace(old, new))


# a good netlist

def test_kit_port_order():
    assert kit_ports(("A",), ("Y",)) == PORTS
    assert kit_ports(("A", "B"), ("Y",)) == ("A", "B", *SUPPLIES, "Y")


def test_hand_inverter():
    found = read_netlist(HAND, "hand_inv", ports=PORTS)

    assert found.cell == "hand_inv" and found.path == HAND and found.ports == PORTS
    assert [(d.name, d.nodes, d.model, d.w, d.l, d.m) for d in found.devices] == [
        ("X0", ("Y", "A", "VGND", "VNB"), "nfet_01v8_lvt", 0.42, 0.35, 1.0),
        ("X1", ("Y", "A", "VPWR", "VPB"), "pfet_01v8", 0.675, 0.15, 1.0),
    ]
    assert len(found.capacitors) == 8 and found.capacitors[0] == ("A", "VGND", pytest.approx(0.05e-15))
    assert found.resistors == ()
    assert found.digest == hashlib.sha256(HAND.read_bytes()).hexdigest()[:12]
    assert found.nets == set(PORTS)


def test_capacitance_on_a_node():
    found = read_netlist(HAND, "hand_inv")

    assert found.capacitance("Y") == pytest.approx(0.4e-15)
    assert found.capacitance("Y", SUPPLIES) == pytest.approx(0.35e-15)
    assert found.capacitance("A", SUPPLIES) == pytest.approx(0.2e-15)
    assert found.capacitance("A", ("Y",)) == pytest.approx(0.05e-15)
    assert found.capacitance("Y", ("A",)) == pytest.approx(0.05e-15)
    assert found.capacitance("VNB", ("VGND",)) == pytest.approx(0.3e-15)
    assert found.capacitance("mid") == 0.0


def test_capacitor_from_a_node_to_itself_counts_nothing(tmp_path):
    path = spoilt(tmp_path, "C7 VGND VNB 0.3f", "C7 VGND VNB 0.3f\nC8 Y Y 1f")

    assert read_netlist(path, "hand_inv").capacitance("Y") == pytest.approx(0.4e-15)


def test_continuation_lines_comments_and_blanks(tmp_path):
    text = (GOOD.replace(".subckt hand_inv A VGND VNB VPB VPWR Y", ".subckt hand_inv A VGND VNB\n+ VPB VPWR Y")
                .replace("sky130_fd_pr__pfet_01v8 ad=", "sky130_fd_pr__pfet_01v8\n\n* sizes\n+ ad="))
    assert text.count("\n+ ") == 2

    found = read_netlist(write(tmp_path, text), "hand_inv", ports=PORTS)

    assert found.devices == read_netlist(HAND, "hand_inv").devices


def test_multiplier(tmp_path):
    path = spoilt(tmp_path, "w=0.42 l=0.35", "w=0.42 l=0.35 m=2")

    assert [d.m for d in read_netlist(path, "hand_inv").devices] == [2.0, 1.0]


def test_device_vector_name():
    device = read_netlist(HAND, "hand_inv").devices[0]

    assert device.vector("xl", "cgdo") == "@m.xl.x0.msky130_fd_pr__nfet_01v8_lvt[cgdo]"


# what the caller can ask for

def test_internal_net_read_unless_refused():
    found = read_netlist(CASES / "internal_net.spice", "hand_inv")

    assert "mid" in found.nets
    with pytest.raises(NetlistError, match="internal nets mid"):
        read_netlist(CASES / "internal_net.spice", "hand_inv", ports_only=True)


def test_port_order_read_unless_given():
    assert read_netlist(CASES / "wrong_ports.spice", "hand_inv").ports == ("A", "VGND", "VNB", "VPWR", "VPB", "Y")
    with pytest.raises(NetlistError, match="ports A VGND VNB VPWR VPB Y, expected A VGND VNB VPB VPWR Y"):
        read_netlist(CASES / "wrong_ports.spice", "hand_inv", ports=PORTS)


def test_resistor_read_when_allowed():
    found = read_netlist(CASES / "unknown_element.spice", "hand_inv", resistors=True)

    assert found.resistors == (("VGND", "VNB", 10.0),)
    with pytest.raises(NetlistError, match="cannot read 'R7 VGND VNB 10'"):
        read_netlist(CASES / "unknown_element.spice", "hand_inv")


def test_resistor_to_an_internal_net_fails(tmp_path):
    path = spoilt(tmp_path, "C7 VGND VNB 0.3f", "R7 Y mid 10")

    with pytest.raises(NetlistError, match="internal nets mid"):
        read_netlist(path, "hand_inv", resistors=True, ports_only=True)


def test_model_outside_the_given_models_fails():
    found = read_netlist(HAND, "hand_inv", models=("nfet_01v8_lvt", "pfet_01v8"))

    assert len(found.devices) == 2
    with pytest.raises(NetlistError, match=r"hand_inv.spice:6: model pfet_01v8 is not one of nfet_01v8_lvt$"):
        read_netlist(HAND, "hand_inv", models=("nfet_01v8_lvt",))


# garbled and missing netlists

@pytest.mark.parametrize("case, message", [
    ("absent", r"absent.spice: no extracted netlist \(No such file"),
    ("garbled_value", r"garbled_value.spice:11: '0.1.5f' is not a number"),
    ("internal_net", "internal nets mid, where every net must be a port"),
    ("wrong_ports", "expected A VGND VNB VPB VPWR Y"),
    ("unknown_element", "cannot read 'R7 VGND VNB 10'"),
])
def test_bad_netlist_file_fails(case, message):
    with pytest.raises(NetlistError, match=message):
        read_netlist(CASES / f"{case}.spice", "hand_inv", ports=PORTS, ports_only=True)


@pytest.mark.parametrize("old, new, message", [
    ("C6 Y VPWR 0.15f", "C6 Y VPWR 0.15x", "'0.15x' is not a number"),
    ("C6 Y VPWR 0.15f", "C6 Y VPWR 0.15fF", "'0.15fF' is not a number"),
    ("C6 Y VPWR 0.15f", "C6 Y 0.15f", "'C6 Y 0.15f' is not C NODE NODE VALUE"),
    ("C6 Y VPWR 0.15f", "C6 Y VPWR 0.15f 2", "is not C NODE NODE VALUE"),
    ("C7 VGND VNB 0.3f", "L7 VGND VNB 1n", "cannot read 'L7 VGND VNB 1n'"),
    ("C7 VGND VNB 0.3f", "M7 Y A VGND VNB nfet", "cannot read 'M7"),
    (" w=0.42 l=0.35", " w=0.42", "transistor without w and l"),
    (" w=0.675 l=0.15", " l=0.15", "transistor without w and l"),
    ("l=0.35", "l=zero", "cannot read 'l=zero'"),
    ("ad=0.1134", "ad", "cannot read 'ad'"),
    ("sky130_fd_pr__pfet_01v8 ", "pfet_01v8 ", "is not X D G S B sky130_fd_pr__MODEL"),
    ("X1 Y A VPWR VPB", "X1 Y A VPWR", "is not X D G S B sky130_fd_pr__MODEL"),
    ("X0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt ad=0.1134 pd=1.38 as=0.1134 ps=1.38 w=0.42 l=0.35", "X0 Y A",
     "is not X D G S B"),
    (".ends hand_inv", "", "no complete .subckt hand_inv"),
    (".subckt hand_inv", ".subckt other_inv", "expected one .subckt hand_inv, found '.subckt other_inv"),
    (".subckt hand_inv A VGND VNB VPB VPWR Y", ".subckt", "expected one .subckt hand_inv"),
    (".ends hand_inv", ".ends hand_inv\n.subckt hand_inv A Y\n.ends hand_inv", "expected one .subckt hand_inv"),
    (".ends hand_inv", ".ends hand_inv\nC9 A Y 1f", "'C9 A Y 1f' outside .subckt hand_inv"),
    (".subckt hand_inv", ".ends hand_inv\n.subckt hand_inv", ".ends outside .subckt hand_inv"),
    (".subckt hand_inv", "+ x\n.subckt hand_inv", "continuation with no line above"),
])
def test_garbled_netlist_fails(tmp_path, old, new, message):
    with pytest.raises(NetlistError, match=message):
        read_netlist(spoilt(tmp_path, old, new), "hand_inv")


def test_netlist_without_transistors_fails(tmp_path):
    text = "\n".join(line for line in GOOD.splitlines() if not line.startswith("X"))

    with pytest.raises(NetlistError, match="holds no transistor"):
        read_netlist(write(tmp_path, text), "hand_inv")


@pytest.mark.parametrize("old, new, message", [
    ("C7 VGND VNB 0.3f", "R7 VGND VNB 10x", "'10x' is not a number"),
    ("C7 VGND VNB 0.3f", "R7 VGND 10", "'R7 VGND 10' is not R NODE NODE VALUE"),
])
def test_garbled_resistor_fails(tmp_path, old, new, message):
    with pytest.raises(NetlistError, match=message):
        read_netlist(spoilt(tmp_path, old, new), "hand_inv", resistors=True)


def test_undecodable_byte_in_a_value_fails(tmp_path):
    path = tmp_path / "hand_inv.spice"
    path.write_bytes(GOOD.encode().replace(b"C6 Y VPWR 0.15f", b"C6 Y VPWR 0.1\xff5f"))

    with pytest.raises(NetlistError, match="is not a number"):
        read_netlist(path, "hand_inv")


def test_other_cell_name_fails():
    with pytest.raises(NetlistError, match="expected one .subckt nokit_inv"):
        read_netlist(HAND, "nokit_inv")


def test_folder_in_place_of_a_file_fails(tmp_path):
    with pytest.raises(NetlistError, match="Is a directory"):
        read_netlist(tmp_path, "hand_inv")


# SPICE values

@pytest.mark.parametrize("text, value", [
    ("1.4812e-16", 1.4812e-16), ("4.768e-17", 4.768e-17), ("0.3f", 3e-16), ("1f", 1e-15), (".5p", 5e-13),
    ("2.5P", 2.5e-12), ("3n", 3e-9), ("-1u", -1e-6), ("2m", 2e-3), ("0.4", 0.4), ("10k", 1e4), ("2MEG", 2e6),
    ("1meg", 1e6), ("1g", 1e9), ("1E-3", 1e-3), (" 1f ", 1e-15),
])
def test_spice_numbers(text, value):
    assert netlist.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["1.2x", "1x", "0.3fF", "1fF", "f", "", "1..2", "1e", "1 f", "1mega", "nan", "inf"])
def test_garbled_numbers_fail(text):
    with pytest.raises(NetlistError, match="is not a number"):
        netlist.spice_number(text)


# the port line alone

def test_ports_of_a_subcircuit_with_other_elements(tmp_path):
    text = (".subckt rc_inv A VGND VNB\n+ VPB VPWR Y\nRUP VPWR Y 1meg\nS1 Y VGND A VGND swpd\n"
            ".model swpd sw vt=0.2 ron=100k\n.ends rc_inv\n")
    path = tmp_path / "rc_inv.spice"
    path.write_text(text)

    assert read_ports(path, "rc_inv") == PORTS
    assert read_ports(path, "rc_inv", PORTS) == PORTS
    with pytest.raises(NetlistError, match="ports A VGND VNB VPB VPWR Y, expected A VGND VNB VPWR VPB Y"):
        read_ports(path, "rc_inv", ("A", "VGND", "VNB", "VPWR", "VPB", "Y"))


@pytest.mark.parametrize("text, message", [
    (".subckt other_inv A Y\n.ends other_inv\n", "no .subckt hand_inv"),
    ("* .subckt hand_inv A Y\n", "no .subckt hand_inv"),
    ("", "no .subckt hand_inv"),
    (".subckt hand_inv A Y\n.ends\n.subckt hand_inv A Y\n.ends\n", "hand_inv.spice:3: a second .subckt hand_inv"),
    ("+ A Y\n.subckt hand_inv A Y\n", "continuation with no line above"),
])
def test_bad_port_line_fails(tmp_path, text, message):
    with pytest.raises(NetlistError, match=message):
        read_ports(write(tmp_path, text), "hand_inv")


def test_ports_of_a_missing_file_fail(tmp_path):
    with pytest.raises(NetlistError, match="no extracted netlist"):
        read_ports(tmp_path / "hand_inv.spice", "hand_inv")
