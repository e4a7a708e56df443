import json
import os
import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import checks, kit
from .cells import Cell, CellError, cell_facts

BUILD = Path("build")
SIGNOFF_CONFIG = Path("signoff/kisetta_tt.toml")
CONSTRAINT_INDEX = checks.CONSTRAINT_INDEX
PULSE_INDEX = checks.PULSE_INDEX


class FlowError(Exception):
    pass


def check_cell(cell):
    """the cell's facts, or an error naming the cells that the table holds"""
    try:
        return cell_facts(cell)
    except CellError as error:
        raise FlowError(str(error)) from None


def pulse_index(cell, pin):
    """the slews of a pulsed pin's min_pulse_width table, the added ones with them"""
    facts = check_cell(cell)
    base = facts.pulse_index.get(pin) or PULSE_INDEX
    return sorted(set(base) | set(facts.added_pulse.get(pin, ())))


def release_index(cell):
    """the CLK and RESET_B slews of the cell's recovery and removal grid"""
    return list(check_cell(cell).release_index or CONSTRAINT_INDEX)


def data_index(cell):
    """the D slews of the cell's constraint grid"""
    facts = check_cell(cell)
    return sorted(set(facts.data_index or CONSTRAINT_INDEX) | set(facts.added_data))


def clock_index(cell):
    """the CLK slews of the cell's constraint grid"""
    return sorted(set(CONSTRAINT_INDEX) | set(check_cell(cell).added_clock))


def offgrid_pairs(cell, every=True):
    """the (CLK, D) slew pairs of the cell's off-grid knee check: the midpoint pairs of its
    grid on the diagonal and the anti-diagonal, with every midpoint of the other axis at
    each interval next to an added slew unless every is false, and the pairs that the
    cell keeps"""
    facts = check_cell(cell)
    base = CONSTRAINT_INDEX if every else None
    clocks, data = clock_index(cell), data_index(cell)
    pairs = checks.off_grid_pairs(clocks, data, base=base, clock_base=base)
    for kept in facts.offgrid_pairs:
        # outside the grid OpenSTA extrapolates, which is not what the check compares
        if (len(kept) != 2 or not clocks[0] <= kept[0] <= clocks[-1]
                or not data[0] <= kept[1] <= data[-1]):
            raise FlowError(f"{cell}: the kept off-grid pair {kept} is not a (CLK, D) pair "
                            f"within the grid's slews")
    return sorted(set(pairs) | set(facts.offgrid_pairs))


def extracted_dir():
    return BUILD / "extracted"


def extract(cell, config=SIGNOFF_CONFIG):
    """the extracted view comes from signoff extract of the kit's layout"""
    spice = extracted_dir() / f"{cell}.spice"
    if spice.is_file():
        return spice
    extracted_dir().mkdir(parents=True, exist_ok=True)
    command = ["signoff", "extract", str(config), cell, "--to", str(extracted_dir())]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0 or not spice.is_file():
        raise FlowError(f"signoff extract failed for {cell}: {done.stdout}{done.stderr}")
    return spice


def netlist(cell, view):
    """write the cell's subcircuit for the decks to include"""
    if view == "extracted":
        extract(cell)
    text = kit.read_subcircuit(cell, view=view, extracted_dir=extracted_dir())
    folder = BUILD / "netlists" / view
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell}.spice"
    if not path.is_file() or path.read_text() != text + "\n":
        path.write_text(text + "\n")
    return path


def results_dir(corner, view):
    path = BUILD / "results" / corner / view
    path.mkdir(parents=True, exist_ok=True)
    return path


def lib_dir(corner_name):
    path = BUILD / "lib" / corner_name
    path.mkdir(parents=True, exist_ok=True)
    return path


def write_json(path, data):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(path.suffix + ".tmp")
    temporary.write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
    os.replace(temporary, path)


def write_results(target, tag, data):
    """write one stage's results of the target under its corner and view"""
    out = results_dir(target.corner.name, target.view) / f"{target.cell}.{tag}.json"
    write_json(out, {"cell": target.cell, "corner": target.corner.name, "view": target.view,
                     **data})
    return out


def read_json(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing; run the stage that writes it first")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not valid JSON: {error}") from None


def ports(cell, view):
    """the subcircuit's ports in the order that this view lists them"""
    return kit.ports(kit.read_subcircuit(cell, view=view, extracted_dir=extracted_dir()))


def state_net(cell, view):
    """the stored-value net as this view spells it (the plain view adds a '#')"""
    wanted = check_cell(cell).state_net
    text = kit.read_subcircuit(cell, view=view, extracted_dir=extracted_dir())
    names = {token for line in text.splitlines()[1:] for token in line.split()[1:5]}
    found = sorted(name for name in names if kit.net(name) == wanted)
    if len(found) != 1:
        raise FlowError(f"{cell} {view}: the stored-value net {wanted} is not in the netlist")
    return found[0]


@dataclass(frozen=True)
class Target:
    """one cell at one corner in one netlist view, as every deck of a stage needs it"""
    facts: Cell
    corner: kit.Corner
    view: str
    netlist: Path
    ports: tuple
    state_net: str

    @property
    def cell(self):
        return self.facts.name

    def deck_options(self):
        """the arguments that every deck of this target shares"""
        return {"cell": self.cell, "corner": self.corner.name, "view": self.view,
                "netlist": self.netlist, "vdd": self.corner.vdd,
                "temperature": self.corner.temperature, "section": self.corner.section,
                "pdk_root": kit.kit_root().parent, "state_net": self.state_net,
                "ports": list(self.ports)}

    def job(self, deck):
        """the ngspice job of one of this target's decks"""
        return {"deck_text": deck.text(), "files": [self.netlist]}


def resolve(cell, corner_name, view):
    """the cell's facts, corner, netlist, ports and stored-value net, looked up once"""
    facts = check_cell(cell)
    corner = kit.corner(corner_name)
    path = netlist(cell, view)
    return Target(facts, corner, view, path, tuple(ports(cell, view)), state_net(cell, view))
