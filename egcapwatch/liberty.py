# Liberty writer

from decimal import Decimal
from pathlib import Path

from . import arcs, capacitance, cells, waveform
from .constraints import CONSTRAINT_TABLES, ConstraintError

INDENT = "    "
CAPACITANCE_DIGITS = 7
TIME_DIGITS = arcs.WRITTEN_DIGITS
GENERATOR = "egcapwatch/liberty.py"
CAPACITANCE_ATTRIBUTES = ("capacitance", "rise_capacitance", "fall_capacitance",
                          "miller_capacitance")
TABLE_ORDER = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
WAVEFORM_TEMPLATE = "driver_waveform_template"


def femto(value):
    """A capacitance in fF, rounded once to the digits that the bench writes."""
    return Decimal(f"{value:.{CAPACITANCE_DIGITS}g}")


def decimal_text(value):
    text = format(value, "f")
    return text if "." in text else text + ".0"


def written_capacitances(record):
    """Every capacitance attribute of one pin in fF, rounded as written."""
    return {k: femto(v) for k, v in capacitance.liberty_values(record).items()}


def template_name(index_1, index_2):
    return f"delay_template_{len(index_1)}x{len(index_2)}"


def numbers(values):
    return ", ".join(f"{v:.{TIME_DIGITS}g}" for v in values)


def quoted(value):
    return f'"{value}"'


def attribute(level, name, value):
    return f"{INDENT * level}{name} : {value};"


def table_group(level, name, template, index_1, index_2, rows):
    """One lookup table; index_2 is None for a table of one variable."""
    inner = INDENT * (level + 1)
    lines = [f"{INDENT * level}{name} ({template}) {{",
             f'{inner}index_1 ("{numbers(index_1)}");']
    if index_2 is not None:
        lines.append(f'{inner}index_2 ("{numbers(index_2)}");')
    body = ", \\\n".join(f'{inner}{INDENT}"{numbers(row)}"' for row in rows)
    lines.append(f"{inner}values ( \\\n{body});")
    lines.append(f"{INDENT * level}}}")
    return lines


def timing_group(arc, level):
    pad = INDENT * level
    lines = [f"{pad}timing () {{",
             attribute(level + 1, "related_pin", quoted(arc["related_pin"])),
             attribute(level + 1, "timing_sense", arc["timing_sense"]),
             attribute(level + 1, "timing_type", arc["timing_type"])]
    template = template_name(arc["index_1"], arc["index_2"])
    for name in TABLE_ORDER:
        lines += table_group(level + 1, name, template, arc["index_1"], arc["index_2"],
                             arc["tables"][name])
    lines.append(f"{pad}}}")
    return lines


# Latch constraints

def constraint_template(constraint):
    if "index_2" in constraint:
        return f"vio_{len(constraint['index_1'])}_{len(constraint['index_2'])}_1"
    return f"constraint_{len(constraint['index_1'])}_0_1"


def check_written(constraints):
    """A cell whose constraint missed is left out whole, so none reaches the writer."""
    left = sorted(kind for kind, constraint in constraints.items() if constraint.get("left_out"))
    if left:
        raise ConstraintError(f"{', '.join(left)} missed between points and cannot be written;"
                              f" the cell must be left out")


def constraint_templates(constraints, level=1):
    """lu_table_template groups for every constraint template in use."""
    pad, inner = INDENT * level, INDENT * (level + 1)
    lines = []
    check_written(constraints)
    used = {constraint_template(constraint): constraint for constraint in constraints.values()}
    for name, constraint in sorted(used.items()):
        lines.append(f"{pad}lu_table_template ({name}) {{")
        lines.append(f"{inner}variable_1 : related_pin_transition;")
        axes = [constraint["index_1"]]
        if "index_2" in constraint:
            lines.append(f"{inner}variable_2 : constrained_pin_transition;")
            axes.append(constraint["index_2"])
        for number, axis in enumerate(axes, 1):
            places = ", ".join(str(place + 1) for place in range(len(axis)))
            lines.append(f'{inner}index_{number} ("{places}");')
        lines.append(f"{pad}}}")
    return lines


def constraint_groups(constraints, pin, level):
    """Timing groups of every constraint on a pin, as lines of the cell's Liberty."""
    check_written(constraints)
    lines = []
    for constraint in constraints.values():
        if constraint["pin"] != pin:
            continue
        lines += [f"{INDENT * level}timing () {{",
                  attribute(level + 1, "related_pin", quoted(constraint["related_pin"])),
                  attribute(level + 1, "timing_type", constraint["timing_type"])]
        for table in CONSTRAINT_TABLES:
            if table not in constraint["tables"]:
                continue
            rows = constraint["tables"][table]
            if any(value is None for row in rows for value in row):
                raise ConstraintError(f"{constraint['timing_type']} {table} of {pin} has"
                                      " entries that were not searched")
            lines += table_group(level + 1, table, constraint_template(constraint),
                                 constraint["index_1"], constraint.get("index_2"), rows)
        lines.append(f"{INDENT * level}}}")
    return lines


def fragment(cell, area, capacitances, arcs, constraints=None):
    """One cell group, from the kit's pin facts and the bench's own measurements.

    constraints maps an input pin to the Liberty lines of its constraint groups.
    """
    constraints = constraints or {}
    lines = [f'{INDENT}cell ("{cell["name"]}") {{', attribute(2, "area", f"{area:g}")]
    for key in ("is_isolation_cell", "always_on", "is_level_shifter", "level_shifter_type"):
        if key in cell:
            lines.append(attribute(2, key, cell[key]))
    for key in ("input_voltage_range", "output_voltage_range"):
        if key in cell:
            low, high = cell[key]
            lines.append(f"{INDENT * 2}{key} ({low:g}, {high:g});")
    if "latch" in cell:
        group = cell["latch"]
        names = ", ".join(quoted(name) for name in group["variables"])
        lines += [f"{INDENT * 2}latch ({names}) {{",
                  attribute(3, "enable", quoted(group["enable"])),
                  attribute(3, "data_in", quoted(group["data_in"])),
                  f"{INDENT * 2}}}"]
    for name, pg in cell["pg_pins"].items():
        lines.append(f'{INDENT * 2}pg_pin ("{name}") {{')
        lines.append(attribute(3, "pg_type", pg["pg_type"]))
        lines.append(attribute(3, "voltage_name", quoted(pg["voltage_name"])))
        for key in ("related_bias_pin", "physical_connection"):
            if key in pg:
                lines.append(attribute(3, key, quoted(pg[key]) if key == "related_bias_pin"
                                       else pg[key]))
        lines.append(f"{INDENT * 2}}}")

    def open_pin(name, direction):
        pin = cell["pins"][name]
        lines.append(f'{INDENT * 2}pin ("{name}") {{')
        lines.append(attribute(3, "direction", direction))
        if "function" in pin:
            lines.append(attribute(3, "function", quoted(pin["function"])))
        if "power_down_function" in pin:
            lines.append(attribute(3, "power_down_function", quoted(pin["power_down_function"])))
        lines.append(attribute(3, "related_power_pin", quoted(pin["related_power_pin"])))
        lines.append(attribute(3, "related_ground_pin", quoted(pin["related_ground_pin"])))
        return pin

    for name in cells.inputs(cell):
        pin = open_pin(name, "input")
        for key in ("isolation_cell_data_pin", "isolation_cell_enable_pin",
                    "level_shifter_data_pin"):
            if key in pin:
                lines.append(attribute(3, key, pin[key]))
        if "input_signal_level" in pin:
            lines.append(attribute(3, "input_signal_level", quoted(pin["input_signal_level"])))
        if pin.get("clock") == "true":
            lines.append(attribute(3, "clock", "true"))
        written = written_capacitances(capacitances[name])
        for key in CAPACITANCE_ATTRIBUTES:
            lines.append(attribute(3, key, decimal_text(written[key].scaleb(-3))))
        lines.extend(constraints.get(name, []))
        lines.append(f"{INDENT * 2}}}")

    for name in cells.outputs(cell):
        open_pin(name, "output")
        for arc in arcs.values():
            if arc["pin"] == name:
                lines.extend(timing_group(arc, 3))
        lines.append(f"{INDENT * 2}}}")
    lines.append(f"{INDENT}}}")
    return "\n".join(lines) + "\n"


def header(config, templates, pg_voltages, extra_templates=()):
    values = config.header
    conditions = values["operating_conditions"]
    name = f"egcapwatch__{config.name}"
    load_unit = values["capacitive_load_unit"]
    lines = [
        f"/* Generated by {GENERATOR} from configs/{config.name}.toml and the"
        f" shipped {config.liberty}.lib header. */",
        f'library ("{name}") {{',
        f"{INDENT}define (miller_capacitance, pin, float);",
        f"{INDENT}technology (cmos);",
        attribute(1, "delay_model", "table_lookup"),
    ]
    for key in ("time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit",
                "leakage_power_unit"):
        lines.append(attribute(1, key, quoted(values[key])))
    lines.append(f"{INDENT}capacitive_load_unit ({load_unit[0]:g}, {load_unit[1]});")
    for key in ("input_threshold_pct_rise", "input_threshold_pct_fall",
                "output_threshold_pct_rise", "output_threshold_pct_fall",
                "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
                "slew_derate_from_library", "nom_process", "nom_voltage", "nom_temperature"):
        lines.append(attribute(1, key, f"{values[key]:g}"))
    lines.append(f'{INDENT}operating_conditions ("{conditions["name"]}") {{')
    for key in ("process", "voltage", "temperature"):
        lines.append(attribute(2, key, f"{conditions[key]:g}"))
    lines.append(f"{INDENT}}}")
    lines.append(attribute(1, "default_operating_conditions", quoted(conditions["name"])))
    for voltage_name in sorted(pg_voltages):
        lines.append(f"{INDENT}voltage_map ({voltage_name}, {config.volts(voltage_name):g});")
    for rows, columns in sorted(templates):
        lines.append(f"{INDENT}lu_table_template (delay_template_{rows}x{columns}) {{")
        lines.append(attribute(2, "variable_1", "input_net_transition"))
        lines.append(attribute(2, "variable_2", "total_output_net_capacitance"))
        lines.append(f'{INDENT * 2}index_1 ("{", ".join(str(i + 1) for i in range(rows))}");')
        lines.append(f'{INDENT * 2}index_2 ("{", ".join(str(i + 1) for i in range(columns))}");')
        lines.append(f"{INDENT}}}")
    lines.extend(extra_templates)
    return "\n".join(lines) + "\n"


def driver_waveform(config, slews, level=1):
    """The edge that every table was measured behind, at the least and greatest slew in ns.

    The group has no driver_waveform_name, so it is the library's default for both edges.
    """
    edge = waveform.Edge(config.waveform, config.header)
    pad, inner = INDENT * level, INDENT * (level + 1)
    ends = (min(slews), max(slews))
    shares = [share for _, share in edge.points]
    lines = [f"{pad}lu_table_template ({WAVEFORM_TEMPLATE}) {{",
             attribute(level + 1, "variable_1", "input_net_transition"),
             attribute(level + 1, "variable_2", "normalized_voltage"),
             f'{inner}index_1 ("1, 2");',
             f'{inner}index_2 ("{", ".join(str(place + 1) for place in range(len(shares)))}");',
             f"{pad}}}"]
    rows = [[edge.at(share, slew) for share in shares] for slew in ends]
    return lines + table_group(level, "normalized_driver_waveform", WAVEFORM_TEMPLATE,
                               ends, shares, rows)


def merge(config, results, fragments_dir):
    """The whole library: generated header, then each cell's fragment in sample order."""
    templates, voltages, bodies, constraints, slews = set(), set(), [], {}, set()
    for name, record in results.items():
        cell = config.cells[name]
        voltages |= {pg["voltage_name"] for pg in cell["pg_pins"].values()}
        for arc in record["arcs"].values():
            templates.add((len(arc["index_1"]), len(arc["index_2"])))
            slews |= set(arc["index_1"])
        for kind, constraint in record.get("constraints", {}).items():
            constraints[f"{name} {kind}"] = constraint
        bodies.append(Path(fragments_dir, f"{name}.lib").read_text())
    if not slews:
        raise waveform.WaveformError("no delay table gives the driver edge its slews")
    extra = driver_waveform(config, sorted(slews)) + constraint_templates(constraints)
    return header(config, templates, voltages, extra) + "\n" + "\n".join(bodies) + "}\n"
