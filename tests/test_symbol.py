import re
import shutil

from binsize import xschem
from tests.test_benches import ROOT

SYMBOL = ROOT / "blocks" / "alpf" / "alpf.sym"

PINS = [("inp", "in"), ("inn", "in"), ("outp", "out"), ("outn", "out"), ("ibias", "in"),
        ("vdd", "inout"), ("vss", "inout")]

PORT_SYMBOLS = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}


def pin_boxes(text):
    """Name, direction, pin number and centre of every pin box, in file order."""
    boxes = []
    for line in text.splitlines():
        found = re.match(r"B 5 (\S+) (\S+) (\S+) (\S+) \{(.*)\}", line)
        if not found:
            continue
        left, top, right, bottom = (float(value) for value in found.groups()[:4])
        attributes = dict(re.findall(r"(\w+)=(\S+)", found.group(5)))
        boxes.append((attributes["name"], attributes["dir"], int(attributes["sim_pinnumber"]),
                      ((left + right) / 2, (top + bottom) / 2)))
    return boxes


def parent_schematic(boxes):
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             "C {alpf.sym} 0 0 0 0 {name=x1}"]
    nets = {name: f"a{index}" for index, (name, _) in enumerate(PINS, start=1)}
    for index, (name, direction, _, (x, y)) in enumerate(boxes, start=1):
        net = nets[name]
        lines.append(f"C {{lab_pin.sym}} {x:g} {y:g} 0 0 {{name=l{index} sig_type=std_logic lab={net}}}")

        # every net also becomes a port of the parent, because xschem exits non-zero on a label
        # that nothing drives
        lines.append(f"C {{{PORT_SYMBOLS[direction]}}} -400 {40 * index} 0 0 {{name=p{index} lab={net}}}")
    return "\n".join(lines) + "\n"


def test_symbol_pins_and_directions():
    text = SYMBOL.read_text()
    assert "type=subcircuit" in text
    assert 'format="@name @pinlist @symname"' in text
    assert 'template="name=x1"' in text

    boxes = pin_boxes(text)
    assert [(name, direction) for name, direction, _, _ in boxes] == PINS
    assert [number for _, _, number, _ in boxes] == list(range(1, len(PINS) + 1))
    assert len({centre for _, _, _, centre in boxes}) == len(PINS)


def test_netlist_pin_order(tmp_path):
    shutil.copy(SYMBOL, tmp_path / "alpf.sym")
    parent = tmp_path / "parent.sch"
    parent.write_text(parent_schematic(pin_boxes(SYMBOL.read_text())))

    text = xschem.netlist(parent, tmp_path / "out" / "parent.spice")

    body = text.split(".subckt parent", 1)[1].split(".ends", 1)[0].splitlines()[1:]
    instances = [line.strip() for line in body if line.strip() and not line.startswith("*")]
    assert instances == ["x1 a1 a2 a3 a4 a5 a6 a7 alpf"]
    assert ".subckt alpf inp inn outp outn ibias vdd vss" in text
