# ----------------------------------------------------------------------------
# liberty_shape.py
# Groups and tables a cell's Liberty needs, from its definition
# ----------------------------------------------------------------------------

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from characterise.library import cell_from
from generator import definition

# Table sizes as the writer's templates give them
SIZES = {"delay_5x5": (5, 5), "energy_5x5": (5, 5), "constraint_3x3": (3, 3), "width_3": (3, None)}


def groups(text, kind):
    """Name and body of every group of one kind, braces matched."""
    found = []
    for match in re.finditer(rf"\b{kind}\s*\(\s*([^)]*?)\s*\)\s*\{{", text):
        depth, position = 1, match.end()
        while depth:
            if position >= len(text):
                raise ValueError(f"{kind} ({match.group(1)}) is not closed")
            depth += {"{": 1, "}": -1}.get(text[position], 0)
            position += 1
        found.append((match.group(1), text[match.end():position - 1]))
    return found


def attributes(body):
    """Simple attributes of a group, its nested groups left out."""
    flat, depth = [], 0
    for character in body:
        depth += {"{": 1, "}": -1}.get(character, 0)
        if depth == 0 and character != "}":
            flat.append(character)
    text = re.sub(r"/\*.*?\*/", "", "".join(flat), flags=re.S)
    return dict(re.findall(r"(\w+)\s*:\s*([^;]+?)\s*;", text))


def unquoted(value):
    return value.strip().strip('"') if value is not None else None


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

def table_problems(where, body, kinds):
    found = []
    for kind in kinds:
        tables = groups(body, kind)
        if len(tables) != 1:
            found.append(f"{where}: {len(tables)} {kind} tables, expected 1")
            continue
        template, table = tables[0]
        if template not in SIZES:
            found.append(f"{where}: {kind} has the unknown template {template!r}")
            continue
        rows, columns = SIZES[template]
        values = re.findall(r'"([^"]*)"', table[table.index("values"):]) if "values" in table else []
        shape = [len(row.split(",")) for row in values]
        if shape != ([columns] * rows if columns else [rows]):
            found.append(f"{where}: {kind} ({template}) has rows of {shape}")
    return found


def timing(body, kind):
    return [group for _, group in groups(body, "timing")
            if unquoted(attributes(group).get("timing_type")) == kind]


def problems(text, source):
    """Every way the cell group of source differs from its definition."""
    cell = cell_from(source)
    cells = dict(groups(text, "cell"))
    if cell.name not in cells:
        return [f"no cell {cell.name}"]
    body = cells[cell.name]
    found = []
    values = attributes(body)
    if values.get("dont_use") != "true":
        found.append(f"{cell.name}: no dont_use")
    if not float(values.get("area", 0)) > 0:
        found.append(f"{cell.name}: no area")

    # State
    ffs = groups(body, "ff")
    wanted = [(f"{ff.state}, {ff.inverse}", ff.clocked_on, ff.next_state) for ff in source.ffs]
    written = [(name, unquoted(attributes(ff).get("clocked_on")), unquoted(attributes(ff).get("next_state")))
               for name, ff in ffs]
    if written != wanted:
        found.append(f"{cell.name}: ff groups {written}, expected {wanted}")
    leakage = [unquoted(attributes(group).get("when")) for _, group in groups(body, "leakage_power")]
    if len(leakage) != 2 ** (len(cell.data) + 2) or len(set(leakage)) != len(leakage):
        found.append(f"{cell.name}: {len(leakage)} leakage states, expected {2 ** (len(cell.data) + 2)} distinct")

    # Pins
    pins = dict(groups(body, "pin"))
    if sorted(pins) != sorted(pin.name for pin in source.pins):
        return found + [f"{cell.name}: pins {sorted(pins)}"]
    clock = attributes(pins[source.clock])
    if clock.get("clock") != "true" or not float(clock.get("capacitance", 0)) > 0:
        found.append(f"{cell.name}: {source.clock} is no clock pin with a capacitance")
    if ("min_period" in clock) != cell.divider:
        found.append(f"{cell.name}: min_period {'missing' if cell.divider else 'on a flip-flop'}")
    widths = timing(pins[source.clock], "min_pulse_width")
    if len(widths) != 1:
        found.append(f"{cell.name}: {len(widths)} min_pulse_width groups")
    else:
        found += table_problems(f"{cell.name}/{source.clock} width", widths[0], ("rise_constraint", "fall_constraint"))
    for pin in source.pins:
        if pin.direction != "input" or pin.clock:
            continue
        values = attributes(pins[pin.name])
        if values.get("nextstate_type") != "data" or not float(values.get("capacitance", 0)) > 0:
            found.append(f"{cell.name}/{pin.name}: no data pin with a capacitance")
        for kind in ("setup_rising", "hold_rising"):
            arcs = timing(pins[pin.name], kind)
            if len(arcs) != 1:
                found.append(f"{cell.name}/{pin.name}: {len(arcs)} {kind} groups")
                continue
            arc = attributes(arcs[0])
            condition = (unquoted(arc.get("when")), unquoted(arc.get("sdf_cond")))
            expected = (pin.when, f"{pin.when} == 1'b1") if pin.when else (None, None)
            if condition != expected:
                found.append(f"{cell.name}/{pin.name} {kind}: when and sdf_cond {condition}, expected {expected}")
            found += table_problems(f"{cell.name}/{pin.name} {kind}", arcs[0], ("rise_constraint", "fall_constraint"))
    for pin in source.outputs:
        values = attributes(pins[pin.name])
        if unquoted(values.get("function")) != pin.function:
            found.append(f"{cell.name}/{pin.name}: function {values.get('function')}, expected {pin.function}")
        arcs = timing(pins[pin.name], "rising_edge")
        if len(arcs) != 1:
            found.append(f"{cell.name}/{pin.name}: {len(arcs)} rising_edge groups")
        else:
            found += table_problems(f"{cell.name}/{pin.name}", arcs[0],
                                    ("cell_rise", "cell_fall", "rise_transition", "fall_transition"))
        power = groups(pins[pin.name], "internal_power")
        if len(power) != 1:
            found.append(f"{cell.name}/{pin.name}: {len(power)} internal_power groups")
        else:
            found += table_problems(f"{cell.name}/{pin.name} power", power[0][1], ("rise_power", "fall_power"))
    return found


def main(argv):
    """LIBERTY CELLS_DIR NAME...: print the problems, exit 1 if any."""
    if len(argv) < 3:
        print("usage: liberty_shape.py LIBERTY CELLS_DIR NAME...", file=sys.stderr)
        return 2
    text = Path(argv[0]).read_text()
    found = []
    for name in argv[2:]:
        found += problems(text, definition.read(name, argv[1]))
    for line in found:
        print(line)
    print(f"{len(argv) - 2} cells, {len(found)} problems")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
