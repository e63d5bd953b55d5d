import re
import shutil
import subprocess
import tomllib
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "block" / "otl12t_block.v"
CONFIG = ROOT / "signoff" / "otl12t.toml"
TOP = "otl12t_block"

MODULE = re.compile(r"\s*module\s+(\w+)\s*\((.*?)\)\s*;(.*)\bendmodule\s*", re.S)
DECLARATION = re.compile(r"(input|output|wire)\b\s*(?:\[(\d+):(\d+)\])?\s*(\w+(?:\s*,\s*\w+)*)", re.S)
INSTANCE = re.compile(r"(\w+)\s+(\w+)\s*\((.*)\)", re.S)
CONNECTION = re.compile(r"\s*\.(\w+)\s*\(\s*(\w+(?:\[\d+\])?)\s*\)\s*")
MODEL_PIN = re.compile(r"^\s*(input|output)\s+(\w+)\s*;", re.M)


@dataclass
class Instance:
    cell: str
    name: str
    pins: dict


@dataclass
class Netlist:
    name: str
    ports: dict = field(default_factory=dict)
    wires: set = field(default_factory=set)
    instances: list = field(default_factory=list)


def parse_netlist(text):
    """Ports, wires and named-pin instances of one structural module; ValueError on anything else."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    module = MODULE.fullmatch(text)
    if not module:
        raise ValueError("no single 'module ... endmodule' found")
    netlist = Netlist(module.group(1))

    *statements, tail = module.group(3).split(";")
    if tail.strip():
        raise ValueError(f"cannot parse {tail.strip()[:60]!r}")
    for statement in (s.strip() for s in statements):
        if not statement:
            continue

        declaration = DECLARATION.fullmatch(statement)
        if declaration:
            kind, msb, lsb, names = declaration.groups()
            for name in re.split(r"\s*,\s*", names):
                bits = [name] if msb is None else [f"{name}[{bit}]" for bit in range(int(lsb), int(msb) + 1)]
                for bit in bits:
                    if kind == "wire":
                        netlist.wires.add(bit)
                    else:
                        netlist.ports[bit] = kind
            continue

        instance = INSTANCE.fullmatch(statement)
        if not instance:
            raise ValueError(f"cannot parse {statement[:60]!r}")
        cell, name, body = instance.groups()
        if any(other.name == name for other in netlist.instances):
            raise ValueError(f"instance {name} is declared twice")
        pins = {}
        for connection in body.split(",") if body.strip() else []:
            pin = CONNECTION.fullmatch(connection)
            if not pin or pin.group(1) in pins:
                raise ValueError(f"cannot parse connection {connection.strip()!r} of {name}")
            pins[pin.group(1)] = pin.group(2)
        netlist.instances.append(Instance(cell, name, pins))

    header = set(re.split(r"\s*,\s*", module.group(2).strip()))
    declared = {re.sub(r"\[\d+\]$", "", port) for port in netlist.ports}
    if header != declared:
        raise ValueError(f"module ports {sorted(header)} differ from the declared {sorted(declared)}")
    if not netlist.instances:
        raise ValueError(f"module {netlist.name} has no instances")
    return netlist


def cell_problems(instances, cells, inserted):
    """Library cells left out, unknown cells, and flow-inserted cells that were instantiated."""
    used = {instance.cell for instance in instances}
    problems = [f"{cell} is not instantiated" for cell in cells if cell not in used and cell not in inserted]
    problems += [f"{cell} is not a library cell" for cell in sorted(used - set(cells))]
    problems += [f"{cell} is inserted by the flow and must not be instantiated"
                 for cell in sorted(used & set(inserted))]
    return problems


def read_netlist(path):
    if not path.is_file():
        pytest.fail(f"{path} is missing")
    try:
        return parse_netlist(path.read_text())
    except (ValueError, UnicodeDecodeError) as error:
        pytest.fail(f"{path}: {error}")


LIBRARY = tomllib.loads(CONFIG.read_text())["library"]
CELLS = LIBRARY["cells"]
TAP = LIBRARY["tap"]
FILL = [cell for cell in CELLS if re.fullmatch(r"otl12t__fill_\d+", cell)]
INSERTED = [TAP, *FILL]
LOGIC_CELLS = [cell for cell in CELLS if cell not in INSERTED]


def model(cell):
    return ROOT / LIBRARY["verilog"].format(cell=cell)


@pytest.fixture
def netlist():
    return read_netlist(NETLIST)


# cell coverage
def test_tap_and_fill_are_row_cells():
    assert TAP in CELLS
    assert len(FILL) >= 1


def test_netlist_uses_every_row_cell(netlist):
    assert netlist.name == TOP
    assert cell_problems(netlist.instances, CELLS, INSERTED) == []


@pytest.mark.parametrize("cell", LOGIC_CELLS)
def test_removed_cell_is_reported(cell):
    text, count = re.subn(rf"^[ \t]*{re.escape(cell)}\s.*\n", "", NETLIST.read_text(), flags=re.M)
    assert count > 0
    instances = parse_netlist(text).instances
    assert cell_problems(instances, CELLS, INSERTED) == [f"{cell} is not instantiated"]


def test_unknown_cell_is_reported():
    text = NETLIST.read_text().replace("otl12t__inv_1 u_e3 ", "sky130_fd_sc_hd__inv_1 u_e3 ")
    instances = parse_netlist(text).instances
    assert cell_problems(instances, CELLS, INSERTED) == ["sky130_fd_sc_hd__inv_1 is not a library cell"]


@pytest.mark.parametrize("cell", INSERTED)
def test_instantiated_flow_cell_is_reported(cell):
    text = NETLIST.read_text().replace("endmodule", f"  {cell} u_inserted ();\nendmodule")
    instances = parse_netlist(text).instances
    assert cell_problems(instances, CELLS, INSERTED) == [f"{cell} is inserted by the flow and must not be instantiated"]


# unreadable netlists
@pytest.mark.parametrize("old, new, message", [
    ("module otl12t_block", "", "no single 'module"),
    ("endmodule", "", "no single 'module"),
    (".Y(eq));", ".Y(eq))", "cannot parse connection"),
    ("  // ties", "  assign par = ^{a, b};", "cannot parse 'assign"),
    ("(.A(diff[3]), .Y(eq3))", "(diff[3], eq3)", "cannot parse connection 'diff"),
    ("u_p6", "u_p5", "u_p5 is declared twice"),
    ("  output par;\n", "", "module ports"),
])
def test_garbled_netlist_fails(tmp_path, old, new, message):
    text = NETLIST.read_text()
    assert old in text
    path = tmp_path / "block.v"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(pytest.fail.Exception, match=re.escape(message)):
        read_netlist(path)


@pytest.mark.parametrize("content", [None, b"", b"\x00\x01garbage\n", b"\xff\xfe module"])
def test_missing_or_empty_netlist_fails(tmp_path, content):
    path = tmp_path / "block.v"
    if content is not None:
        path.write_bytes(content)
    with pytest.raises(pytest.fail.Exception, match=str(path)):
        read_netlist(path)


# connectivity
def net_problems(netlist):
    """Undeclared, unconnected, undriven, multiply driven and unread nets."""
    drivers = defaultdict(list)
    readers = defaultdict(list)
    for net, direction in netlist.ports.items():
        (drivers if direction == "input" else readers)[net].append(f"port {net}")

    problems = []
    for instance in netlist.instances:
        if not model(instance.cell).is_file():
            problems.append(f"{instance.name} is a {instance.cell}, which has no model")
            continue
        directions = {name: direction for direction, name in MODEL_PIN.findall(model(instance.cell).read_text())}
        if set(instance.pins) != set(directions):
            problems.append(f"{instance.name} connects {sorted(instance.pins)}, {instance.cell} has {sorted(directions)}")
            continue
        for pin, net in instance.pins.items():
            (drivers if directions[pin] == "output" else readers)[net].append(f"{instance.name}.{pin}")

    declared = set(netlist.ports) | netlist.wires
    nets = set(drivers) | set(readers)
    problems += [f"{net} is not declared" for net in sorted(nets - declared)]
    problems += [f"{net} is declared but not connected" for net in sorted(declared - nets)]
    problems += [f"{net} has no driver" for net in sorted(nets) if not drivers[net]]
    problems += [f"{net} is driven by {' and '.join(drivers[net])}" for net in sorted(nets) if len(drivers[net]) > 1]
    problems += [f"{net} is never read" for net in sorted(nets) if not readers[net]]
    return problems


def test_every_net_connected(netlist):
    assert net_problems(netlist) == []


@pytest.mark.parametrize("old, new, problems", [
    ("  otl12t__inv_1 u_go (.A(gt_n), .Y(gt));\n", "", ["gt has no driver", "gt_n is never read"]),
    (".Y(par_b));", ".Y(par_bb));", ["par_bb is not declared", "par_b has no driver", "par_bb is never read"]),
    (".Y(lt_t0));", ".Y(lt_t1));", ["lt_t0 has no driver", "lt_t1 is driven by u_lt1.Y and u_lt0.Y"]),
    ("u_tie (.HI(tie_hi), .LO(tie_lo))", "u_tie (.HI(tie_hi))",
     ["u_tie connects ['HI'], otl12t__conb_1 has ['HI', 'LO']", "tie_hi has no driver", "tie_lo has no driver"]),
    ("otl12t__inv_1 u_e3 ", "sky130_fd_sc_hd__inv_1 u_e3 ",
     ["u_e3 is a sky130_fd_sc_hd__inv_1, which has no model", "eq3 has no driver"]),
])
def test_broken_connection_is_reported(old, new, problems):
    text = NETLIST.read_text()
    assert old in text
    assert net_problems(parse_netlist(text.replace(old, new))) == problems


# simulation against the reference
TESTBENCH = """\
`timescale 1ns / 1ps
module tb;
  reg [3:0] a, b;
  wire gt, lt, eq, par, tie_hi, tie_lo;
  integer i, errors, checked;

  otl12t_block dut (.a(a), .b(b), .gt(gt), .lt(lt), .eq(eq), .par(par), .tie_hi(tie_hi), .tie_lo(tie_lo));

  initial begin
    errors = 0;
    checked = 0;
    for (i = 0; i < 256; i = i + 1) begin
      {a, b} = i[7:0];
      #10;
      checked = checked + 1;
      if ({gt, lt, eq, par, tie_hi, tie_lo} !== {a > b, a < b, a == b, ^{a, b}, 1'b1, 1'b0}) begin
        errors = errors + 1;
        $display("FAIL a=%0d b=%0d gt=%b lt=%b eq=%b par=%b tie_hi=%b tie_lo=%b",
                 a, b, gt, lt, eq, par, tie_hi, tie_lo);
      end
    end
    $display("checked %0d errors %0d", checked, errors);
    $finish;
  end
endmodule
"""


def simulate(tmp_path, netlist_path):
    assert shutil.which("iverilog"), "iverilog is not on PATH"
    assert shutil.which("vvp"), "vvp is not on PATH"
    testbench = tmp_path / "tb.v"
    testbench.write_text(TESTBENCH)
    image = tmp_path / "tb.vvp"
    models = [str(model(cell)) for cell in CELLS]
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "tb", "-o", str(image), str(testbench), str(netlist_path), *models],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    return run.stdout


def test_simulation_matches_reference(tmp_path):
    assert NETLIST.is_file(), f"{NETLIST} is missing"
    out = simulate(tmp_path, NETLIST)
    assert "checked 256 errors 0" in out, out


def test_simulation_catches_swapped_inputs(tmp_path):
    text = NETLIST.read_text()
    old = "u_g2 (.A(a[2]), .B(b[2])"
    assert old in text
    broken = tmp_path / "broken.v"
    broken.write_text(text.replace(old, "u_g2 (.A(b[2]), .B(a[2])"))
    out = simulate(tmp_path, broken)
    assert "FAIL" in out
    assert "checked 256 errors 0" not in out
