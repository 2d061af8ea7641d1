# ----------------------------------------------------------------------------
# liberty.py
# Liberty writer for the characterised cells
# ----------------------------------------------------------------------------

import math
import re
import textwrap
from pathlib import Path

from characterise.library import DATA_SLEWS_NS, LOADS_PF, check_clk_index

KIT_LIBERTY = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"

# Units and thresholds copied from the kit's Liberty header
KIT_HEADER = (
    ("delay_model",                   "table_lookup"),
    ("capacitive_load_unit",          "(1,pf)"),
    ("current_unit",                  '"1uA"'),
    ("leakage_power_unit",            '"1pW"'),
    ("pulling_resistance_unit",       '"1kohm"'),
    ("time_unit",                     '"1ns"'),
    ("voltage_unit",                  '"1V"'),
    ("input_threshold_pct_fall",      "50"),
    ("input_threshold_pct_rise",      "50"),
    ("output_threshold_pct_fall",     "50"),
    ("output_threshold_pct_rise",     "50"),
    ("slew_derate_from_library",      "1"),
    ("slew_lower_threshold_pct_fall", "20"),
    ("slew_lower_threshold_pct_rise", "20"),
    ("slew_upper_threshold_pct_fall", "80"),
    ("slew_upper_threshold_pct_rise", "80"),
)

# The slope bench limits CLK only, and no D edge slower than the last data
# slew of the setup and hold tables was run
DATA_MAX_TRANSITION = DATA_SLEWS_NS[-1]

# The kit's default_input_pin_cap in pF, the load of an unknown kit input
KIT_INPUT_PIN_CAP = 0.006

# No wire-load defaults. They complete wire_load groups, of which this library
# has none, and a block takes its wire loads from the kit's Liberty or from
# extracted parasitics.


class LibertyError(Exception):
    pass


def kit_header(path):
    """The kit's units and thresholds, refusing any that differ from ours."""
    text = Path(path).read_text(errors="replace")
    for key, value in KIT_HEADER:
        if key == "capacitive_load_unit":
            pattern = rf"{key}\s*\(\s*1\s*,\s*pf\s*\)"
        else:
            pattern = rf"{key}\s*:\s*{re.escape(value)}\s*;"
        if not re.search(pattern, text):
            raise LibertyError(f"{path}: {key} is not {value} as this writer assumes")


def printed(value):
    """A figure as this writer prints it, to six significant digits."""
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LibertyError(f"{value!r} is not a finite number")
    return float(f"{value:.6g}")


def numbers(values, scale=1.0):
    return ", ".join(f"{printed(value * scale):.6g}" for value in values)


def check_shape(rows, index_1, index_2, what):
    """Refuse a table whose size differs from its index."""
    if index_2 is None:
        if len(rows) != len(index_1):
            raise LibertyError(f"{what}: {len(rows)} values for {len(index_1)} index points")
        return
    if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
        shape = [len(row) for row in rows]
        raise LibertyError(f"{what}: rows of {shape} values for a {len(index_1)} by {len(index_2)} index")


def table(kind, template, rows, scale, indent, index_1, index_2=None):
    check_shape(rows, index_1, index_2, f"{kind} ({template})")
    pad = " " * indent
    lines = [f"{pad}{kind} ({template}) {{", f'{pad}  index_1 ("{numbers(index_1)}");']
    if index_2 is not None:
        lines.append(f'{pad}  index_2 ("{numbers(index_2)}");')
        body = [f'{pad}    "{numbers(row, scale)}"' for row in rows]
        lines.append(f"{pad}  values ( \\")
        lines.append((", \\\n").join(body) + " \\")
        lines.append(f"{pad}  );")
    else:
        lines.append(f'{pad}  values ("{numbers(rows, scale)}");')
    lines.append(f"{pad}}}")
    return lines


# ----------------------------------------------------------------------------
# Library
# ----------------------------------------------------------------------------

def defaults(results, max_transition):
    """The kit's default_* attributes with this library's values and sources.

    Every pin and cell here carries its own figures, so the defaults serve
    only a tool that meets one without them. The limits are this library's,
    a default that stands for a measurement is the greatest in the file, and
    the zeros and the fanout load are the kit's, so that nets mixing both
    libraries add up alike.
    """
    if not results:
        raise LibertyError("no characterised cells")
    heaviest, leakiest, limits = 0.0, 0.0, [max_transition]
    for result in results.values():
        data = item(result, "cell").data
        heaviest = max([heaviest, item(result, "clk_cap")] + [item(result, "data_cap", pin) for pin in data])
        leakiest = max(leakiest, cell_leakage(result))
        if data:
            limits.append(DATA_MAX_TRANSITION)
    fanout = math.floor(LOADS_PF[-1] / KIT_INPUT_PIN_CAP + 1e-9)
    return (
        ("default_cell_leakage_power",    leakiest,         "greatest cell_leakage_power below"),
        ("default_fanout_load",           1,                "the kit's"),
        ("default_inout_pin_cap",         heaviest * 1e12,  "as default_input_pin_cap"),
        ("default_input_pin_cap",         heaviest * 1e12,  "greatest input capacitance below"),
        ("default_leakage_power_density", 0,                "the kit's"),
        ("default_max_capacitance",       LOADS_PF[-1],     "last load index"),
        ("default_max_fanout",            fanout,           f"kit inputs of {KIT_INPUT_PIN_CAP} pF in the last load"),
        ("default_max_transition",        min(limits),      "least max_transition of an input"),
        ("default_output_pin_cap",        0,                "the kit's, as the delay tables hold it"),
    )


def header_comment(corner, netlist, max_transition, note):
    label = ("Generated by characterise (python -m characterise build); do not edit. "
             f"Characterised from ngspice transients of {netlist} with the {corner.process} "
             f"models at {corner.vdd:g} V and {corner.temp:g} C, corner {corner.name}. "
             f"max_transition on CLK is {max_transition} ns, {note}. "
             "The internal_power tables hold only the energy of a CLK rise that moves Q. CLK carries "
             "no internal_power, so a power estimate from these files leaves out the falling CLK edge "
             "and the rises that leave Q unchanged.")
    lines = textwrap.wrap(label, 74)
    out = ["/* " + lines[0]] + ["   " + line for line in lines[1:]]
    out[-1] += " */"
    return out


def write(path, corner, results, clk_delay_index, clk_constraint_index, max_transition, note, source=None):
    check_clk_index(clk_delay_index, max_transition)
    check_clk_index(clk_constraint_index, max_transition)
    name = f"decimator_{corner.name}"
    out = header_comment(corner, source or "build/extracted/NAME.spice", max_transition, note)
    out.append(f"library ({name}) {{")
    for key, value in KIT_HEADER:
        if key == "capacitive_load_unit":
            out.append(f"  capacitive_load_unit {value};")
        else:
            out.append(f"  {key} : {value};")
    for key, value, source in defaults(results, max_transition):
        out.append(f"  {key} : {printed(value):.6g}; /* {source} */")
    out += [
        "  nom_process : 1;",
        f"  nom_temperature : {corner.temp:g};",
        f"  nom_voltage : {corner.vdd:g};",
        f"  operating_conditions ({corner.name}) {{",
        "    process : 1;",
        f"    temperature : {corner.temp:g};",
        f"    voltage : {corner.vdd:g};",
        "  }",
        f"  default_operating_conditions : {corner.name};",
        "  lu_table_template (delay_5x5) {",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{numbers(clk_delay_index)}");',
        f'    index_2 ("{numbers(LOADS_PF)}");',
        "  }",
        "  power_lut_template (energy_5x5) {",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{numbers(clk_delay_index)}");',
        f'    index_2 ("{numbers(LOADS_PF)}");',
        "  }",
        "  lu_table_template (constraint_3x3) {",
        "    variable_1 : constrained_pin_transition;",
        "    variable_2 : related_pin_transition;",
        f'    index_1 ("{numbers(DATA_SLEWS_NS)}");',
        f'    index_2 ("{numbers(clk_constraint_index)}");',
        "  }",
        "  lu_table_template (width_3) {",
        "    variable_1 : constrained_pin_transition;",
        f'    index_1 ("{numbers(clk_constraint_index)}");',
        "  }",
    ]
    for cell_name in sorted(results):
        out += cell_group(results[cell_name], corner, clk_delay_index, clk_constraint_index, max_transition)
    out.append("}")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(out) + "\n")


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

def item(result, *keys):
    """One entry of a cell's results, refusing a missing one."""
    value = result
    for key in keys:
        try:
            value = value[key]
        except (KeyError, IndexError, TypeError):
            cell = getattr(result.get("cell"), "name", "a cell")
            raise LibertyError(f"{cell}: no {'/'.join(str(k) for k in keys)} in the results") from None
    return value


def cell_leakage(result):
    leakage = item(result, "leakage")
    if not leakage:
        raise LibertyError(f"{item(result, 'cell').name}: no leakage states")
    return sum(value for _, value in leakage) / len(leakage) * 1e12


def cell_group(result, corner, clk_delay_index, clk_constraint_index, max_transition):
    cell = item(result, "cell")
    out = [
        f"  cell ({cell.name}) {{",
        f"    area : {item(result, 'area'):.4f};",
        "    dont_use : true;",
        f"    cell_leakage_power : {printed(cell_leakage(result)):.6g};",
    ]
    for when, value in item(result, "leakage"):
        out += ["    leakage_power () {", f"      value : {printed(value * 1e12):.6g};", f'      when : "{when}";', "    }"]
    source = cell.definition
    for ff in source.ffs:
        out += [f"    ff ({ff.state}, {ff.inverse}) {{", f'      clocked_on : "{ff.clocked_on}";',
                f'      next_state : "{ff.next_state}";', "    }"]
    outputs = source.outputs
    if len(outputs) != 1:
        raise LibertyError(f"{cell.name}: the writer handles one output pin, not {len(outputs)}")

    # Clock pin
    out += [
        f"    pin ({source.clock}) {{",
        "      direction : input;",
        "      clock : true;",
        f"      capacitance : {printed(item(result, 'clk_cap') * 1e12):.6g};",
        f"      max_transition : {max_transition:g};",
    ]
    if "min_period" in result:
        # Both ends of the load index, at both extreme splits of each CLK slew
        out.append(f"      min_period : {printed(result['min_period'] / 1000):.6g};")
    out += ["      timing () {", f'        related_pin : "{source.clock}";', "        timing_type : min_pulse_width;"]
    for kind, key in (("rise_constraint", "pulse_high"), ("fall_constraint", "pulse_low")):
        values = [v / 1000 for v in item(result, key)]
        out += table(kind, "width_3", values, 1.0, 8, clk_constraint_index)
    out += ["      }", "    }"]

    # Data pins
    for pin in cell.data:
        out += [
            f"    pin ({pin}) {{",
            "      direction : input;",
            "      nextstate_type : data;",
            f"      capacitance : {printed(item(result, 'data_cap', pin) * 1e12):.6g};",
            f"      max_transition : {DATA_MAX_TRANSITION:g};",
        ]
        when = next(entry.when for entry in source.pins if entry.name == pin)
        for kind in ("setup", "hold"):
            out += ["      timing () {", f'        related_pin : "{source.clock}";', f"        timing_type : {kind}_rising;"]
            if when:
                out += [f'        when : "{when}";', f'        sdf_cond : "{when} == 1\'b1";']
            for sense in ("rise", "fall"):
                rows = [[v / 1000 for v in row] for row in item(result, kind, pin, sense)]
                out += table(f"{sense}_constraint", "constraint_3x3", rows, 1.0, 8,
                             DATA_SLEWS_NS, clk_constraint_index)
            out.append("      }")
        out.append("    }")

    # Output
    out += [
        f"    pin ({outputs[0].name}) {{",
        "      direction : output;",
        f'      function : "{outputs[0].function}";',
        f"      max_capacitance : {LOADS_PF[-1]:g};",
        "      timing () {",
        f'        related_pin : "{source.clock}";',
        "        timing_type : rising_edge;",
        "        timing_sense : non_unate;",
    ]
    points = item(result, "points")
    for kind, key in (("cell_rise", "delay_rise"), ("rise_transition", "slew_rise"),
                      ("cell_fall", "delay_fall"), ("fall_transition", "slew_fall")):
        rows = [[getattr(point, key) * 1e9 for point in row] for row in points]
        out += table(kind, "delay_5x5", rows, 1.0, 8, clk_delay_index, LOADS_PF)
    out += ["      }", "      internal_power () {", f'        related_pin : "{source.clock}";']
    for kind, key in (("rise_power", "energy_rise"), ("fall_power", "energy_fall")):
        rows = [[getattr(point, key) * 1e12 for point in row] for row in points]
        out += table(kind, "energy_5x5", rows, 1.0, 8, clk_delay_index, LOADS_PF)
    out += ["      }", "    }", "  }"]
    return out


# ----------------------------------------------------------------------------
# Reading back
# ----------------------------------------------------------------------------

def read_table(text, cell, group, kind):
    """One table of a cell from a file this module wrote, as rows of floats."""
    start = text.index(f"cell ({cell})")
    end = text.find("  cell (", start + 1)
    body = text[start:end if end > 0 else len(text)]
    anchor = body.index(group)
    found = body.index(f"{kind} (", anchor)
    values = body[body.index("values", found):]
    values = values[:values.index(");")]
    rows = re.findall(r'"([^"]*)"', values)
    return [[float(v) for v in row.split(",")] for row in rows]
