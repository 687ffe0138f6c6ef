import pytest

from tidegen.netlist import Capacitor, Instance, Subcircuit, Transistor, check_hierarchy
from tidegen.writers import spice

FINGER = Transistor("M1", "sky130_fd_pr__nfet_01v8", "D", "G", "S", "B", 1.0, 0.5)
UNIT = Subcircuit("unit", ("D", "G", "S", "B"), (FINGER,))


def test_a_subcircuit_refuses_a_name_given_twice():
    with pytest.raises(ValueError, match="M1 more than once"):
        Subcircuit("twice", ("D", "G", "S", "B"), (FINGER, FINGER))


def test_nets_list_ports_first_then_inner_nets_in_order():
    top = Subcircuit("top", ("A", "B"), (Instance("x2", "unit", ("N2", "A", "N1", "B")), Instance("x1", "unit", ("N1", "A", "B", "B"))))
    assert top.nets() == ["A", "B", "N2", "N1"]


def test_an_instance_of_a_cell_not_defined_before_it_is_refused():
    top = Subcircuit("top", ("A",), (Instance("x1", "unit", ("A", "A", "A", "A")),))
    with pytest.raises(ValueError, match="not defined before it"):
        check_hierarchy([top, UNIT])


def test_an_instance_with_too_few_nets_is_refused():
    top = Subcircuit("top", ("A",), (Instance("x1", "unit", ("A", "A", "A")),))
    with pytest.raises(ValueError, match="3 nets to the 4 ports"):
        check_hierarchy([UNIT, top])


def test_two_different_subcircuits_of_one_name_are_refused():
    other = Subcircuit("unit", ("D", "G", "S", "B"), (Capacitor("C1", "sky130_fd_pr__cap_mim_m3_1", "D", "S", 4.0, 4.0),))
    with pytest.raises(ValueError, match="two different subcircuits are named unit"):
        check_hierarchy([UNIT, other])


def test_the_writer_puts_each_placed_subcircuit_once_and_the_top_last():
    top = Subcircuit("top", ("A", "B"), (Instance("x1", "unit", ("A", "B", "B", "B")), Instance("x2", "unit", ("B", "A", "A", "A"))))
    text = spice.netlist([UNIT, UNIT, top])
    assert text.count(".subckt unit ") == 1
    assert text.index(".subckt unit ") < text.index(".subckt top ")
    assert "Xx2 B A A A unit\n" in text
    assert "XM1 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.5\n" in text
    assert text.startswith("* top, written by tidegen from its connection table")


def test_a_primitive_is_written_from_its_logical_view():
    assert spice.netlist([UNIT]).startswith("* unit, written by tidegen from its logical view\n.subckt unit D G S B\n")
