import re
from itertools import takewhile
from pathlib import Path

import pytest

from santilo.measure import MeasurementError
from santilo.sensitivity import number

CELLS = sorted(path.stem for path in Path("cells").glob("*.sch"))
KIT_CELLS = ("sky130_fd_pr__", "sky130_fd_sc_hd__")
WIRE_LOAD_MAX = 30e-15


# NETLIST READING
def elements(netlist):
    """Element lines of an xschem netlist, continuations joined, split into fields."""
    lines = re.sub(r"\n\+", " ", netlist).split("\n")
    return [line.split() for line in lines if line.strip() and not line.startswith("*")]


def stand_ins(netlist):
    """Every element that is neither a kit device nor an estimated wire load.

    An estimated wire load is a capacitor named Cw, of at most 30 fF, from a net to vss.
    """
    found = []
    for fields in elements(netlist):
        name = fields[0]
        if name.lower() in (".subckt", ".ends"):
            continue
        if name[0] in "xX":
            cell = list(takewhile(lambda field: "=" not in field, fields))[-1]
            if cell.startswith(KIT_CELLS):
                continue
        elif name.lower().startswith("cw") and len(fields) >= 4:
            if "vss" in fields[1:3] and number(fields[3]) <= WIRE_LOAD_MAX:
                continue
        found.append(name)
    return found


# CHECKER CASES
NETLIST = """** sch_path: case.sch
.subckt case in out vdd vss
XM1 out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1
+ nf=1 m=1
xbuf in vss vss vdd vdd out sky130_fd_sc_hd__clkbuf_1
Cwout out vss 2f m=1
Cwbig out vss 50f m=1
Cwfloat in out 1f m=1
Cgate in vss 5f m=1
Eamp out vss in vss 10
XR1 in out vss resistor_model
.ends
"""


def test_the_checker_finds_each_kind_of_stand_in():
    assert stand_ins(NETLIST) == ["Cwbig", "Cwfloat", "Cgate", "Eamp", "XR1"]


def test_an_unreadable_capacitance_is_no_wire_load():
    with pytest.raises(MeasurementError):
        stand_ins("Cwout out vss two m=1\n")


# LEAF CELLS
def test_every_cell_has_a_netlist():
    assert CELLS
    missing = [cell for cell in CELLS if not Path(f"build/netlists/{cell}.spice").is_file()]
    assert not missing, f"not netlisted (make netlists): {missing}"


@pytest.mark.parametrize("cell", CELLS)
def test_leaf_cell_holds_only_kit_devices_and_wire_loads(cell):
    netlist = Path(f"build/netlists/{cell}.spice").read_text()
    assert ".subckt" in netlist.lower()
    assert stand_ins(netlist) == []
