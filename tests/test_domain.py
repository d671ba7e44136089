# ============================================================================
# test_domain.py  supply-domain check on small netlists
# ============================================================================
import os
import time
from decimal import Decimal
from pathlib import Path

import pytest

from edits import edited
from poshcells import domain

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
KIT = CASES / "domain_kit.lib"
POS = CASES / "domain_pos.lib"
LIBERTY = [KIT, POS]
SLICE = CASES / "domain_slice.v"
SLICE_PORTS = CASES / "domain_slice.ports"
KIT_FULL = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "ihp-sg13g2" / "lib" / \
    "sg13g2_stdcell_typ_1p20V_25C.lib"


# corner Liberty of the library and the VDD of its voltage_map
CORNER_VDD = [
    ("fast_1p32V_3p60V_m40C",     "1.32"),
    ("skew_1p08V_3p60V_125C",     "1.08"),
    ("skewcold_1p08V_3p60V_m40C", "1.08"),
    ("slow_1p08V_3p00V_125C",     "1.08"),
    ("slowcold_1p08V_3p00V_m40C", "1.08"),
    ("typ_1p20V_3p30V_25C",       "1.2"),
]
SHIFTER_RANGE = "which accepts 1.08 to 1.32 V"


def case(name):
    return CASES / name


def corner_liberty(corner):
    return ROOT / "lib" / f"poshcells_{corner}.lib"


def kit_at(tmp_path, vdd):
    """The kit stand-in with its nominal voltage at a corner's VDD."""
    return edited(tmp_path, KIT, "nom_voltage : 1.2;", f"nom_voltage : {vdd};", f"kit_{vdd}.lib")


def swapped(tmp_path, source, first, second):
    """The netlist with two instance statements in the other order."""
    text = source.read_text()
    start_first, start_second = text.index(first), text.index(second)
    assert start_first < start_second
    end_first = text.index(";\n", start_first) + 2
    end_second = text.index(";\n", start_second) + 2
    assert end_first <= start_second
    block_first, block_second = text[start_first:end_first], text[start_second:end_second]
    text = (text[:start_first] + block_second + text[end_first:start_second] + block_first + text[end_second:])
    path = tmp_path / f"swapped_{source.name}"
    path.write_text(text)
    return path


def ports_file(tmp_path, text):
    path = tmp_path / "block.ports"
    path.write_text(text)
    return path


def run(netlist=SLICE, ports=SLICE_PORTS, liberty=None):
    return domain.check(netlist, liberty or LIBERTY, ports)


def faults(netlist=SLICE, ports=SLICE_PORTS, liberty=None):
    result = run(netlist, ports, liberty)
    assert result.failures, "expected a supply-domain fault"
    return result.failures


def refused(match, netlist=SLICE, ports=SLICE_PORTS, liberty=None):
    with pytest.raises(domain.DomainError, match=match):
        run(netlist, ports, liberty)


# ----------------------------------------------------------------------------
# Clean netlists
# ----------------------------------------------------------------------------

def test_clean_slice_passes():
    result = run()
    assert result.failures == []
    assert (result.nets, result.shifted, result.ports) == (5, 1, 4)


def test_down_shifter_slice_passes():
    result = run(case("domain_down.v"), case("domain_down.ports"))
    assert result.failures == []
    assert (result.nets, result.shifted) == (5, 1)


def test_hierarchical_netlist_passes():
    result = run(case("domain_hier.v"), case("domain_hier.ports"))
    assert result.failures == []
    assert (result.nets, result.shifted, result.ports) == (13, 3, 10)


def test_flattened_names():
    library = domain.read_libraries(LIBERTY)
    netlist = domain.read_netlist(case("domain_hier.v"), library)
    nets = dict(netlist.nets())
    assert sorted(str(member) for member in nets["q[1]"]) == [
        "pin row/bit[1]$_DFF_PN0_/Q (sg13g2_dfrbpq_1)", "pin up[1]/A (pos_lsup_xc_1)"]
    assert sorted(str(member) for member in nets["cfg[1]"]) == ["port cfg[1]", "port spare"]
    assert "row/Q[1]" not in nets and "tie" in nets


def test_command_line(capsys):
    arguments = [str(SLICE), "--liberty", str(KIT), str(POS), "--ports", str(SLICE_PORTS)]
    assert domain.main(arguments) == 0
    assert capsys.readouterr().out == ("domain check passed: 5 nets checked, 1 crossing at level-shifter inputs, "
                                       "4 port bits\n")


def test_command_line_fault(capsys):
    arguments = [str(case("domain_buffered.v")), "--liberty", str(KIT), str(POS), "--ports", str(SLICE_PORTS)]
    assert domain.main(arguments) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "domain: net x joins pin output1/A (sg13g2_buf_1) 1.2 V (nom_voltage) to a 3.3 V (VDDH) driver" \
        in captured.err
    assert captured.err.endswith("2 supply-domain faults in " + str(case("domain_buffered.v")) + "\n")


# ----------------------------------------------------------------------------
# Domain faults
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", ["shifter first", "buffer first"])
def test_kit_buffer_on_shifter_output(tmp_path, order):
    netlist = case("domain_buffered.v")
    if order == "buffer first":
        netlist = swapped(tmp_path, netlist, " pos_lsup_xc_1 shift", " sg13g2_buf_1 output1")
    found = faults(netlist)
    assert len(found) == 2
    assert any(fault.startswith("net x joins pin output1/A (sg13g2_buf_1) 1.2 V") for fault in found)
    assert any(fault.startswith("net out_h joins port out_h 3.3 V (VDDH) to a 1.2 V") for fault in found)


def test_high_net_into_level_up_input():
    found = faults(case("domain_high_into_up.v"), case("domain_high.ports"))
    assert found == ["net hv carries 3.3 V (VDDH) into level-shifter input shift/A (pos_lsup_xc_1), "
                     "which accepts 1.08 to 1.32 V"]


def test_low_net_into_level_up_input_is_a_crossing(tmp_path):
    ports = ports_file(tmp_path, "hv VDD\nout_h VDDH\n")
    result = run(case("domain_high_into_up.v"), ports)
    assert (result.failures, result.shifted) == ([], 1)


def test_low_net_into_down_shifter_input(tmp_path):
    ports = edited(tmp_path, case("domain_down.ports"), "hit_h   VDDH", "hit_h   VDD")
    found = faults(case("domain_down.v"), ports)
    assert found == ["net hit_h carries 1.2 V (VDD) into level-shifter input down/A (pos_lsdn_1), "
                     "which accepts 3.0 to 3.6 V"]


def test_low_port_on_shifter_output():
    found = faults(ports=case("domain_low_out.ports"))
    assert found == ["net out_h joins port out_h 1.2 V (VDD) to a 3.3 V (VDDH) driver "
                     "(pin shift/X (pos_lsup_xc_1) 3.3 V (VDDH))"]


def test_high_port_into_kit_flop(tmp_path):
    ports = edited(tmp_path, SLICE_PORTS, "d       VDD", "d       VDDH")
    assert faults(ports=ports) == ["net d joins pin count.q$_DFF_PN0_/D (sg13g2_dfrbpq_1) 1.2 V (nom_voltage) "
                                   "to a 3.3 V (VDDH) driver (port d 3.3 V (VDDH))"]


def test_fault_inside_hierarchy(tmp_path):
    netlist = edited(tmp_path, case("domain_hier.v"), " assign Q[1] = \\b[1].q ;",
                     " pos_lsup_xc_1 up (.A(\\b[1].q ), .X(Q[1]));")
    found = faults(netlist, case("domain_hier.ports"))
    assert found == ["net q[1] carries 3.3 V (VDDH) into level-shifter input up[1]/A (pos_lsup_xc_1), "
                     "which accepts 1.08 to 1.32 V"]


@pytest.mark.parametrize("order", ["shifter first", "buffer first"])
def test_drivers_of_two_domains(tmp_path, order):
    netlist = edited(tmp_path, case("domain_buffered.v"), ".X(out_h));", ".X(x));")
    if order == "buffer first":
        netlist = swapped(tmp_path, netlist, " pos_lsup_xc_1 shift", " sg13g2_buf_1 output1")
    found = faults(netlist)
    assert any(fault.startswith("net x joins drivers of two supply domains") for fault in found)
    assert any(fault.startswith("net out_h is driven by nothing") for fault in found)


def test_undriven_net(tmp_path):
    netlist = edited(tmp_path, SLICE, ".D(d),", ".D(floating),")
    assert faults(netlist) == ["net floating is driven by nothing (loads: pin count.q$_DFF_PN0_/D "
                               "(sg13g2_dfrbpq_1) 1.2 V (nom_voltage))"]


def test_constant_low_passes_constant_high_fails(tmp_path):
    low = edited(tmp_path, SLICE, ".D(d),", ".D(1'b0),", "low.v")
    assert run(low).failures == []
    high = edited(tmp_path, SLICE, ".D(d),", ".D(1'b1),", "high.v")
    assert faults(high) == ["constant 1'b1 (line 16 at count.q$_DFF_PN0_/D) on net 1'b1#1 has no supply domain "
                            "(loads: pin count.q$_DFF_PN0_/D (sg13g2_dfrbpq_1) 1.2 V (nom_voltage))"]


@pytest.mark.parametrize("place, value, line", [
    ("assign first", "1'b0", 15), ("assign last", "1'b0", 21), ("assign first", "1'b1", 15),
], ids=["low_first", "low_last", "high_first"])
def test_constant_on_shifter_output(tmp_path, place, value, line):
    if place == "assign first":
        netlist = edited(tmp_path, SLICE, " wire q;\n", f" wire q;\n\n assign out_h = {value};\n")
    else:
        netlist = edited(tmp_path, SLICE, "endmodule", f" assign out_h = {value};\nendmodule")
    assert faults(netlist) == [f"net out_h joins a constant to other drivers (pin shift/X (pos_lsup_xc_1) 3.3 V "
                               f"(VDDH), constant {value} (line {line} at assign to out_h))"]


def test_constant_on_shifter_output_pin(tmp_path):
    netlist = edited(tmp_path, SLICE, "    .X(out_h));", "    .X(1'b0));")
    assert faults(netlist) == ["net out_h is driven by nothing (loads: port out_h 3.3 V (VDDH))",
                               "net 1'b0#1 joins a constant to other drivers (constant 1'b0 (line 20 at shift/X), "
                               "pin shift/X (pos_lsup_xc_1) 3.3 V (VDDH))"]


def test_constant_beside_two_drivers(tmp_path):
    netlist = edited(tmp_path, SLICE, "endmodule", " pos_lsup_xc_1 again (.A(q),\n    .X(out_h));\n"
                     " assign out_h = 1'b0;\nendmodule")
    assert faults(netlist) == ["net out_h joins a constant to other drivers (pin shift/X (pos_lsup_xc_1) 3.3 V "
                               "(VDDH), pin again/X (pos_lsup_xc_1) 3.3 V (VDDH), constant 1'b0 (line 23 at "
                               "assign to out_h))"]


def test_constant_on_kit_output(tmp_path):
    netlist = edited(tmp_path, SLICE, " wire q;\n", " wire q;\n\n assign q = 1'b0;\n")
    assert faults(netlist) == ["net q joins a constant to other drivers (constant 1'b0 (line 15 at assign to q), "
                               "pin count.q$_DFF_PN0_/Q (sg13g2_dfrbpq_1) 1.2 V (nom_voltage))"]


def test_constant_alone_into_shifter_passes(tmp_path):
    netlist = edited(tmp_path, SLICE, "pos_lsup_xc_1 shift (.A(q),", "pos_lsup_xc_1 shift (.A(1'b0),")
    result = run(netlist)
    assert (result.failures, result.shifted) == ([], 0)


def test_tie_cell_into_high_pin(tmp_path):
    netlist = edited(tmp_path, case("domain_hier.v"), " sg13g2_buf_1 hold (.A(hit_l),",
                     " pos_lsdn_1 hold (.A(tie),")
    found = faults(netlist, case("domain_hier.ports"))
    assert "net tie carries 1.2 V (nom_voltage) into level-shifter input hold/A (pos_lsdn_1)" in found[0]


# ----------------------------------------------------------------------------
# Liberty domains
# ----------------------------------------------------------------------------

def test_domains_read_from_liberty():
    library = domain.read_libraries(LIBERTY)
    flop = library.cells["sg13g2_dfrbpq_1"]
    assert str(flop.pins["Q"].domain) == "1.2 V (nom_voltage)"
    up, down = library.cells["pos_lsup_xc_1"], library.cells["pos_lsdn_1"]
    assert (str(up.pins["A"].domain), str(up.pins["X"].domain)) == ("1.2 V (VDD)", "3.3 V (VDDH)")
    assert (str(down.pins["A"].domain), str(down.pins["X"].domain)) == ("3.3 V (VDDH)", "1.2 V (VDD)")
    assert [str(value) for value in up.pins["A"].accepts] == ["1.08", "1.32"]
    assert [str(value) for value in down.pins["A"].accepts] == ["3.0", "3.6"]
    assert up.pins["X"].accepts is None
    assert {name: str(value) for name, value in library.supplies.items()} == {"VDD": "1.2", "VDDH": "3.3", "VSS": "0"}


def test_kit_nominal_voltage_decides(tmp_path):
    kit = edited(tmp_path, KIT, "nom_voltage : 1.2;", "nom_voltage : 3.3;")
    found = faults(liberty=[kit, POS])
    assert any("into level-shifter input shift/A" in fault for fault in found)
    assert any(fault.startswith("net d joins pin count.q$_DFF_PN0_/D (sg13g2_dfrbpq_1) 3.3 V") for fault in found)


def test_kit_without_nominal_voltage(tmp_path):
    kit = edited(tmp_path, KIT, "nom_voltage : 1.2;", "")
    refused("has no pg_pin and the library has no nom_voltage", liberty=[kit, POS])


@pytest.mark.parametrize("old, new, match", [
    ("input_voltage_range (1.08, 1.32);", "input_voltage_range (1.32, 1.08);", "low end above its high end"),
    ("input_voltage_range (1.08, 1.32);", "", "needs one input_voltage_range"),
    ("input_voltage_range (1.08, 1.32);", "input_voltage_range (1.08);", "needs one input_voltage_range"),
    ("input_voltage_range (1.08, 1.32);", "input_voltage_range (1.08, high);", "'high' is not a voltage"),
    ("      related_power_pin : VDD;\n", "", "has no related_power_pin"),
    ("      related_power_pin : VDD;\n", "      related_power_pin : VDDL;\n", "relates to VDDL"),
    ("      voltage_name : VDDH;\n", "      voltage_name : VDDX;\n", "names voltage VDDX"),
    ("voltage_map (VDDH, 3.3);", "voltage_map (VDDH);", "needs a name and a voltage"),
    ("      level_shifter_data_pin : true;\n", "", "no level_shifter_data_pin"),
    ("    is_level_shifter : true;\n", "", "not a level shifter"),
    ("      direction : input;\n", "", "has direction 'None'"),
])
def test_bad_liberty_domains(tmp_path, old, new, match):
    refused(match, liberty=[KIT, edited(tmp_path, POS, old, new)])


@pytest.mark.parametrize("order", ["kit first", "kit second"])
def test_cell_in_two_libraries(tmp_path, order):
    copy = edited(tmp_path, KIT, "library (sg13g2_stdcell_typ_1p20V_25C)", "library (copy)", "copy.lib")
    liberty = [KIT, copy, POS] if order == "kit first" else [copy, KIT, POS]
    refused("cell sg13g2_buf_1 is in both", liberty=liberty)


@pytest.mark.parametrize("order", ["VDDH 3.3 first", "VDDH 3.6 first"])
def test_voltage_maps_disagree(tmp_path, order):
    other = edited(tmp_path, POS, "voltage_map (VDDH, 3.3);", "voltage_map (VDDH, 3.6);", "other.lib")
    other = edited(tmp_path, other, "cell (pos_lsup_xc_1)", "cell (pos_lsup_other)", "other.lib")
    other = edited(tmp_path, other, "cell (pos_lsdn_1)", "cell (pos_lsdn_other)", "other.lib")
    liberty = [KIT, POS, other] if order == "VDDH 3.3 first" else [KIT, other, POS]
    refused("maps VDDH to 3.[36] V, another Liberty to 3.[36] V", liberty=liberty)


@pytest.mark.skipif(not KIT_FULL.is_file(), reason="kit Liberty not installed")
def test_reads_kit_liberty_quickly():
    start = time.perf_counter()
    library = domain.read_libraries([KIT_FULL])
    assert time.perf_counter() - start < 5
    assert len(library.cells) > 80
    assert str(library.cells["sg13g2_buf_1"].pins["A"].domain) == "1.2 V (nom_voltage)"


# ----------------------------------------------------------------------------
# Corner Liberty
# ----------------------------------------------------------------------------

def test_corner_liberty_files_listed():
    found = sorted(path.name for path in (ROOT / "lib").glob("poshcells_*.lib"))
    assert found == sorted(corner_liberty(corner).name for corner, _ in CORNER_VDD)


@pytest.mark.parametrize("corner, vdd", CORNER_VDD)
def test_slice_passes_at_every_corner(tmp_path, corner, vdd):
    library = domain.read_libraries([corner_liberty(corner)])
    assert library.supplies["VDD"] == Decimal(vdd)
    assert library.cells["pos_lsup_xc_1"].pins["A"].accepts == (Decimal("1.08"), Decimal("1.32"))
    result = run(liberty=[kit_at(tmp_path, vdd), corner_liberty(corner)])
    assert (result.failures, result.shifted) == ([], 1)


@pytest.mark.parametrize("corner, old, vdd, passes", [
    ("slow_1p08V_3p00V_125C", "1.08", "1.08",   True),
    ("slow_1p08V_3p00V_125C", "1.08", "1.0799", False),
    ("fast_1p32V_3p60V_m40C", "1.32", "1.32",   True),
    ("fast_1p32V_3p60V_m40C", "1.32", "1.3201", False),
])
def test_shifter_input_range_ends(tmp_path, corner, old, vdd, passes):
    liberty = edited(tmp_path, corner_liberty(corner), f"voltage_map (VDD, {old});", f"voltage_map (VDD, {vdd});")
    result = run(liberty=[kit_at(tmp_path, vdd), liberty])
    if passes:
        assert (result.failures, result.shifted) == ([], 1)
    else:
        assert result.failures == [f"net q carries {vdd} V (nom_voltage) into level-shifter input shift/A "
                                   f"(pos_lsup_xc_1), {SHIFTER_RANGE}"]


@pytest.mark.parametrize("vdd", ["1.08", "1.32", "1.0799", "1.3201"])
def test_port_into_shifter_range_ends(tmp_path, vdd):
    liberty = edited(tmp_path, POS, "voltage_map (VDD, 1.2);", f"voltage_map (VDD, {vdd});")
    ports = ports_file(tmp_path, "hv VDD\nout_h VDDH\n")
    result = run(case("domain_high_into_up.v"), ports, [kit_at(tmp_path, vdd), liberty])
    if Decimal("1.08") <= Decimal(vdd) <= Decimal("1.32"):
        assert (result.failures, result.shifted) == ([], 1)
    else:
        assert result.failures == [f"net hv carries {vdd} V (VDD) into level-shifter input shift/A "
                                   f"(pos_lsup_xc_1), {SHIFTER_RANGE}"]


def test_kit_off_the_corner_voltage(tmp_path):
    found = faults(liberty=[KIT, corner_liberty("fast_1p32V_3p60V_m40C")])
    assert found == [f"net {port} joins pin count.q$_DFF_PN0_/{pin} (sg13g2_dfrbpq_1) 1.2 V (nom_voltage) to a "
                     f"1.32 V (VDD) driver (port {port} 1.32 V (VDD))"
                     for port, pin in [("clk", "CLK"), ("rst_n", "RESET_B"), ("d", "D")]]


def test_missing_corner_liberty(tmp_path):
    refused(r"Liberty .*poshcells_cold\.lib is missing", liberty=[KIT, tmp_path / "poshcells_cold.lib"])


@pytest.mark.parametrize("old, new, match", [
    ("voltage_map (VDD, 1.32);", "voltage_map (VDD, 1.32V);", r"voltage_map VDD: '1.32V' is not a voltage"),
    ("input_voltage_range (1.08, 1.32);", "input_voltage_range (1.08, );", r"argument missing after ','"),
    ("input_voltage_range (1.08, 1.32);", "input_voltage_range (1.08, 1.32 V);",
     r"cannot read 'V' in the arguments of input_voltage_range"),
])
def test_garbled_corner_liberty(tmp_path, old, new, match):
    refused(match, liberty=[kit_at(tmp_path, "1.32"), edited(tmp_path, corner_liberty("fast_1p32V_3p60V_m40C"),
                                                             old, new)])


# ----------------------------------------------------------------------------
# Port file
# ----------------------------------------------------------------------------

def test_unmatched_port():
    refused("port rst_n matches no line of port file", ports=case("domain_unmatched.ports"))


@pytest.mark.parametrize("text, match", [
    ("* VDD\nout_h VDDH\n", r"port out_h matches lines 1, 2 of port file"),
    ("clk VDD\nrst_n VDD\nd VDD\nout_h VDDH\nout_l VDD\n", r"line 5: out_l matches no port"),
    ("clk VDD\nrst_n VDD\nd VDD\nout_h VDDL\n", r"line 4: supply VDDL is in no Liberty voltage_map"),
    ("clk VDD\nrst_n VDD\nd\nout_h VDDH\n", r"line 3: expected 'PORT_PATTERN SUPPLY'"),
    ("# nothing\n", r"gives no port"),
])
def test_bad_port_file(tmp_path, text, match):
    refused(match, ports=ports_file(tmp_path, text))


def test_port_patterns(tmp_path):
    ports = ports_file(tmp_path, "clk VDD\nrst_n VDD\nd VDD\nout_h[*] VDDH\nhit_* VDDH\nhit VDD\n"
                                 "spare VDD\ncfg[1] VDD\n")
    assert run(case("domain_hier.v"), ports).failures == []
    ports = ports_file(tmp_path, "clk VDD\nrst_n VDD\nd[0] VDD\nd[1] VDDH\nhit_h VDDH\nhit VDD\nout_h VDDH\n"
                                 "spare VDD\ncfg[1] VDD\n")
    assert faults(case("domain_hier.v"), ports)[0].startswith("net d[1] joins pin row/bit[1]$_DFF_PN0_/D")


# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------

def test_missing_netlist(tmp_path):
    refused("netlist .*none.v is missing", netlist=tmp_path / "none.v")


def test_missing_liberty(tmp_path):
    refused("Liberty .*none.lib is missing", liberty=[KIT, tmp_path / "none.lib"])


def test_missing_port_file(tmp_path):
    refused("port file .*none.ports is missing", ports=tmp_path / "none.ports")


@pytest.mark.parametrize("old, new, match", [
    (" wire q;", " wire q", r"line 15: ';' after a declaration expected, not 'sg13g2_dfrbpq_1'"),
    (" wire q;", " reg q;", r"line 13: '\(' opening the connections of q expected, not ';'"),
    ("    .D(d),", "    D(d),", r"line 16: a named connection"),
    ("    .D(d),", "    .D(d[0]),", r"line 16: d\[0\] selects from an undeclared net|d is not a bus"),
    ("    .D(d),", "    .D(d & q),", r"line 16: cannot read '& q\),'"),
    ("    .D(d),", "    .D(d, q),", r"line 16: '\)' closing .D expected"),
    (" input d;", " input [1:0] d;\n wire [1:0] d;\n wire [2:0] d;", r"declared twice with different widths"),
    ("endmodule", "", r"has no endmodule"),
    ("module slice (clk,", "module slice (input clk,", r"a port name expected, not 'input'"),
    (" output out_h;", "", r"port out_h of module slice has no direction"),
    (" output out_h;", " output out_h;\n output out_l;", r"output out_l is not in the port list"),
    ("    .X(out_h));", "    .X({out_h, q}));", r"2 bits on pin X of cell pos_lsup_xc_1"),
    ("    .D(d),", "    .D(2'b01),", r"2 bits on pin D"),
    ("    .D(d),", "    .D(1'b2),", r"digit 2 is out of range"),
    ("    .D(d),", "    .D(d),\n    .D(q),", r"connects D twice"),
])
def test_garbled_netlist(tmp_path, old, new, match):
    refused(match, netlist=edited(tmp_path, SLICE, old, new))


@pytest.mark.parametrize("old, new, match", [
    (" sg13g2_dfrbpq_1 \\bit[0]", " sg13g2_dfxx_1 \\bit[0]",
     r"cell sg13g2_dfxx_1 of instance row/bit\[0\]\$_DFF_PN0_ is in no Liberty file"),
    ("    .SET_B(tie));", "    .SET(tie));", r"SET is not a port of module row_2_x"),
    (" \\row_2_x  row (.D({d[1],\n    d[0]}),", " \\row_2_x  row (.D({d[1]}),", r"1 bits on port D of 2 bits"),
    ("    .D(D[0]),", "    .D(D[2]),", r"bit 2 is outside D\[1:0\]"),
    (" assign Q[1] = \\b[1].q ;", " assign Q = \\b[1].q ;", r"assign of 1 bits to 2 bits"),
    (" assign spare = \\cfg[1] ;", " assign 1'b0 = \\cfg[1] ;", r"assign to a constant"),
])
def test_garbled_hierarchy(tmp_path, old, new, match):
    refused(match, netlist=edited(tmp_path, case("domain_hier.v"), old, new), ports=case("domain_hier.ports"))


def test_two_top_modules(tmp_path):
    netlist = tmp_path / "two.v"
    netlist.write_text(SLICE.read_text() + SLICE.read_text().replace("module slice", "module other"))
    refused("2 top modules", netlist=netlist)


@pytest.mark.parametrize("old, new, match", [
    ("      direction : \"input\";\n      capacitance", "      direction \"input\";\n      capacitance",
     r"line 2[0-9]: cannot read 'direction input'"),
    ("    area : 7.2576;\n    cell_footprint : \"BU\";", "    area : 7.2576\n    cell_footprint : \"BU\";",
     r"';' after attribute area expected, not 'cell_footprint'"),
    ("      clock : true;\n", "      clock : true;\n    }\n", r"must hold exactly one library group|cannot start"),
    ("  cell (sg13g2_tiehi) {", "  cell (sg13g2_tiehi {", r"cannot read '\{' in the arguments of cell"),
    ("capacitive_load_unit (1,pf);", "capacitive_load_unit (1,,pf);", r"cannot read ',' in the arguments"),
    ("      function : \"1\";\n    }\n  }\n}\n", "      function : \"1\";\n    }\n  }\n",
     r"file ends where '}' closing group library"),
    ("time_unit : \"1ns\";", "time_unit : \"1ns;", r"cannot read"),
    ("nom_voltage : 1.2;", "nom_voltage : 1.2V;", r"'1.2V' is not a voltage"),
])
def test_garbled_liberty(tmp_path, old, new, match):
    refused(match, liberty=[edited(tmp_path, KIT, old, new), POS])


def test_unknown_cell(tmp_path):
    netlist = edited(tmp_path, SLICE, " pos_lsup_xc_1 shift", " pos_lsup_xx_1 shift")
    refused(r"line 1[0-9]: cell pos_lsup_xx_1 of instance shift is in no Liberty file", netlist=netlist)


def test_pin_not_in_cell(tmp_path):
    netlist = edited(tmp_path, SLICE, "    .X(out_h));", "    .Y(out_h));")
    refused(r"Y is not a pin of cell pos_lsup_xc_1 \(instance shift\)", netlist=netlist)


def test_supply_pin_in_netlist(tmp_path):
    netlist = edited(tmp_path, SLICE, "    .X(out_h));", "    .X(out_h),\n    .VDDH(out_h));")
    refused(r"VDDH is not a pin of cell pos_lsup_xc_1", netlist=netlist)


# ----------------------------------------------------------------------------
# Nets of one domain, for the flow's dont_touch
# ----------------------------------------------------------------------------

def test_nets_in_high_domain():
    assert domain.nets_in(SLICE, LIBERTY, SLICE_PORTS, "VDDH") == ["out_h"]


def test_nets_in_low_domain():
    assert sorted(domain.nets_in(SLICE, LIBERTY, SLICE_PORTS, "VDD")) == ["clk", "d", "q", "rst_n"]


def test_nets_in_down_shifter_input(tmp_path):
    # every port given VDD: the down shifter's input pin alone puts hit_h in VDDH
    ports = ports_file(tmp_path, "* VDD\n")
    assert domain.nets_in(case("domain_down.v"), LIBERTY, ports, "VDDH") == ["hit_h"]


def test_nets_in_unknown_supply():
    with pytest.raises(domain.DomainError, match="supply VDDX is in no Liberty voltage_map"):
        domain.nets_in(SLICE, LIBERTY, SLICE_PORTS, "VDDX")


def test_nets_in_command_line(capsys):
    arguments = [str(SLICE), "--liberty", str(KIT), str(POS), "--ports", str(SLICE_PORTS), "--nets-in", "VDDH"]
    assert domain.main(arguments) == 0
    assert capsys.readouterr().out == "out_h\n"
    assert domain.main(arguments[:-1] + ["VDDX"]) == 1


def test_nets_in_garbled_netlist(tmp_path):
    netlist = edited(tmp_path, SLICE, "pos_lsup_xc_1 shift (.A(q),", "pos_lsup_xc_1 shift (.A(q)")
    with pytest.raises(domain.DomainError):
        domain.nets_in(netlist, LIBERTY, SLICE_PORTS, "VDDH")
