from solidstrobe.lane import extracted_cells

NETLIST = """* The cells of bench lane
* dll_master_line, extracted by Magic
.subckt dll_master_line in out tap3 tap2 tap1 tap0 vctrl vbp vdd vss
.ends
* dll_slave_line, extracted by Magic
.subckt dll_slave_line in out vctrl vbp vdd vss
.ends
* dll_cell
.subckt dll_cell in out vctrl vbp vdd vss
.ends
"""


def test_extracted_cells_in_netlist_order():
    assert extracted_cells(NETLIST) == ["dll_master_line", "dll_slave_line"]


def test_schematic_only_netlist_has_no_extracted_cell():
    text = NETLIST.replace(", extracted by Magic", "")
    assert extracted_cells(text) == []
