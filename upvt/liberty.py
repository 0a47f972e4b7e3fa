import functools
import re

from . import kit, pads

UNITS = ["time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit",
         "leakage_power_unit", "capacitive_load_unit"]
THRESHOLDS = ["input_threshold_pct_rise", "input_threshold_pct_fall",
              "output_threshold_pct_rise", "output_threshold_pct_fall",
              "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
              "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
              "slew_derate_from_library"]
GROUND_NAMES = ("VSSD", "VSSIO", "VSSIO_Q", "VSSA")


class LibertyError(Exception):
    pass


# KIT HEADER

# The header ends where the first cell group opens. Parsing it alone saves most of a second
# on the kit's pad Liberty, whose tables follow.
FIRST_CELL = re.compile(r"^\s*cell\s*\(", re.MULTILINE)


@functools.lru_cache(maxsize=None)
def header_text(path):
    text = kit.require(path).read_text()
    cell = FIRST_CELL.search(text)
    return text if cell is None else text[:cell.start()] + "}\n"


# The library's own attributes sit at depth one, before any group below it closes.
SIMPLE = re.compile(r'^\s*(\w+)\s*:\s*("[^"]*"|[^;\s]+)\s*;', re.MULTILINE)
COMPLEX = re.compile(r'^\s*(\w+)\s*\(([^()]*)\)\s*;', re.MULTILINE)


def value_of(text):
    text = text.strip()
    if text.startswith('"'):
        return text.strip('"')
    try:
        return float(text)
    except ValueError:
        return text


def library_attributes(text):
    """Simple and complex attributes of the library group itself, without a parser: the
    text is cut down to depth one first."""
    depth, top = 0, []
    for char in text:
        if char == "{":
            depth += 1
            if depth == 2:
                top.append(" ")
            continue
        if char == "}":
            depth -= 1
            continue
        if depth == 1:
            top.append(char)
    flat = re.sub(r"\\[ \t]*\r?\n", " ", "".join(top))
    found = {name: value_of(value) for name, value in SIMPLE.findall(flat)}
    for name, args in COMPLEX.findall(flat):
        found.setdefault(name, [value_of(a) for a in args.split(",")])
    return found


def kit_header(path):
    path = kit.require(path)
    library = library_attributes(header_text(path))
    header = {}
    for name in UNITS + THRESHOLDS:
        value = library.get(name)
        if value is None:
            raise LibertyError(f"{path.name} has no {name}")
        header[name] = value
    if str(header["time_unit"]).strip('"') != "1ns":
        raise LibertyError(f"kit time_unit {header['time_unit']} is not 1ns")
    load_unit = header["capacitive_load_unit"]
    if float(load_unit[0]) != 1.0 or str(load_unit[1]).strip('"').lower() != "pf":
        raise LibertyError(f"kit capacitive_load_unit {load_unit} is not 1 pf")
    return header


def format_attribute(name, value):
    if name == "capacitive_load_unit":
        return f"capacitive_load_unit ({float(value[0]):g}, {str(value[1]).strip(chr(34))});"
    if isinstance(value, (int, float)):
        return f"{name} : {float(value):g};"
    return f"{name} : \"{str(value).strip(chr(34))}\";"


# WHEN CONDITIONS

def when_of(description, mode_text, related_pin="OUT"):
    """The mode pins that select a mode, OE_N first, as the kit writes them. An arc from
    OE_N does not name OE_N."""
    mode = pads.parse_mode(mode_text)
    levels = pads.mode_pin_levels(description, mode)
    names = [n for n in ["OE_N", "DM[2]", "DM[1]", "DM[0]", "SLOW"] if n != related_pin]
    return " & ".join(n if levels[n] else f"!{n}" for n in names)


def sdf_cond_of(when):
    return " & ".join(f"{t.lstrip('!')}==1'b{0 if t.startswith('!') else 1}"
                      for t in when.split(" & "))


def literals(expression):
    """A conjunction of pin literals as a set, for matching `when` across libraries."""
    text = str(expression).strip().strip('"').replace("(", " ").replace(")", " ")
    items = [t.strip() for t in text.split("&")]
    if any(not re.fullmatch(r"!?\s*[A-Za-z_][\w\[\]]*", t) for t in items):
        raise LibertyError(f"when {expression!r} is not a conjunction of pins")
    return frozenset(t.replace(" ", "") for t in items)


def three_state(description):
    """OE_N, the DM codes that have no driver in either direction, and the OUT level that
    a code with one released edge leaves undriven."""
    terms = ["OE_N"]
    for code, kinds in sorted(description["edges"].items()):
        pins = [f"{'' if c == '1' else '!'}DM[{b}]" for b, c in zip((2, 1, 0), code)]
        if kinds["rise"] == "released" and kinds["fall"] == "released":
            terms.append("(" + " & ".join(pins) + ")")
        elif kinds["rise"] == "released":
            terms.append("(" + " & ".join(pins + ["OUT"]) + ")")
        elif kinds["fall"] == "released":
            terms.append("(" + " & ".join(pins + ["!OUT"]) + ")")
    return " | ".join(terms)


# WRITER

def numbers(values, fmt="{:.6f}"):
    return ", ".join(fmt.format(v) for v in values)


def table_group(quantity, template, transitions, loads, values, indent):
    pad = "\t" * indent
    if loads:
        rows = ", \\\n".join(f"{pad}\t\t\"{numbers(row)}\"" for row in values)
        index_2 = f"{pad}\tindex_2 (\"{numbers(loads, '{:g}')}\");\n"
    else:
        rows = f"{pad}\t\t\"{numbers(values)}\""
        index_2 = ""
    return (f"{pad}{quantity} (\"{template}\") {{\n"
            f"{pad}\tindex_1 (\"{numbers(transitions, '{:g}')}\");\n"
            f"{index_2}"
            f"{pad}\tvalues ( \\\n{rows});\n"
            f"{pad}}}\n")


def template_name(table):
    loads = table["load_pf"]
    size = f"{len(table['transition_ns'])}x{len(loads)}" if loads else \
        f"{len(table['transition_ns'])}"
    return f"upvt_{table['arc']}_{size}"


def template_group(name, transitions, loads):
    lines = [f"\tlu_table_template (\"{name}\") {{\n",
             "\t\tvariable_1 : input_net_transition;\n"]
    if loads:
        lines.append("\t\tvariable_2 : total_output_net_capacitance;\n")
    lines.append(f"\t\tindex_1 (\"{numbers(transitions, '{:g}')}\");\n")
    if loads:
        lines.append(f"\t\tindex_2 (\"{numbers(loads, '{:g}')}\");\n")
    lines.append("\t}\n")
    return "".join(lines)


QUANTITY_ORDER = ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]


def corner_name(process, corner):
    def part(value, unit):
        text = f"{abs(value):g}".replace(".", "v" if unit == "v" else "p")
        if unit == "v" and "v" not in text:
            text += "v00"
        return ("n" if value < 0 else "") + text
    return (f"{process}_{part(corner.temp, 'C')}C_{part(corner.vccd, 'v')}_"
            f"{part(corner.vddio, 'v')}")


def voltage_of(level, corner):
    return {"vccd": corner.vccd, "vddio": corner.vddio, "0": 0.0}[str(level)]


def write(description, corner, tables, pad_cap, header, area, ports, directions, source,
          left_out=(), input_caps=None):
    pad = description["pad"]
    supplies = description["supplies"]
    name = corner_name(description["process"], corner)
    out = []
    out.append(f"/* Generated by upvt predict from {source} at \"{corner.text}\".\n"
               f"   Tables are indexed by the external load on PAD. */\n")
    if left_out:
        out.append("/* Left out: " + "; ".join(left_out) + " */\n")
    out.append(f"library (\"{pad}__{corner.tag()}\") {{\n")
    out.append("\tdelay_model : table_lookup;\n")
    out.append("\ttechnology (cmos);\n")
    for key in UNITS + THRESHOLDS:
        out.append("\t" + format_attribute(key, header[key]) + "\n")
    out.append(f"\tnom_process : 1.0;\n\tnom_temperature : {corner.temp:g};\n"
               f"\tnom_voltage : {corner.vccd:g};\n")
    for supply, level in supplies.items():
        out.append(f"\tvoltage_map (\"{supply}\", {voltage_of(level, corner):g});\n")
    out.append(f"\toperating_conditions (\"{name}\") {{\n\t\tprocess : 1.0;\n"
               f"\t\ttemperature : {corner.temp:g};\n\t\tvoltage : {corner.vccd:g};\n"
               f"\t\ttree_type : balanced_tree;\n\t}}\n")
    out.append(f"\tdefault_operating_conditions : \"{name}\";\n")

    templates = {}
    for table in tables:
        key = (table["arc"], tuple(table["transition_ns"]), tuple(table["load_pf"]))
        if key not in templates:
            name, count = template_name(table), 1
            while name in templates.values():
                count += 1
                name = f"{template_name(table)}_{count}"
            templates[key] = name
            out.append(template_group(name, table["transition_ns"], table["load_pf"]))
    out.append(f"\ttype (\"{pad}_dm_bus\") {{\n\t\tbase_type : array;\n\t\tdata_type : bit;\n"
               f"\t\tbit_width : 3;\n\t\tbit_from : 2;\n\t\tbit_to : 0;\n\t\tdownto : true;\n\t}}\n")

    out.append(f"\tcell (\"{pad}\") {{\n\t\tarea : {area:g};\n")
    for supply, level in supplies.items():
        kind = "primary_ground" if str(level) == "0" else "primary_power"
        out.append(f"\t\tpg_pin (\"{supply}\") {{\n\t\t\tvoltage_name : \"{supply}\";\n"
                   f"\t\t\tpg_type : {kind};\n\t\t}}\n")

    arcs = {}
    for table in tables:
        arcs.setdefault((table["arc"], table["mode"]), []).append(table)
    arc_classes = {c["name"]: c for c in description["arc_class"]}

    def related(port):
        if port not in description["pin_supplies"]:
            raise LibertyError(f"pad description gives no power and ground pin for {port}")
        return description["pin_supplies"][port]

    def pin_lines(port, indent):
        tab = "\t" * indent
        power, ground = related(port)
        direction = directions[port]
        lines = [f"{tab}pin (\"{port}\") {{\n", f"{tab}\tdirection : {direction};\n",
                 f"{tab}\trelated_power_pin : \"{power}\";\n",
                 f"{tab}\trelated_ground_pin : \"{ground}\";\n"]
        if port == description["pincap"]["pin"]:
            lines.append(f"{tab}\tis_pad : true;\n")
            lines.append(f"{tab}\tfunction : \"OUT\";\n")
            lines.append(f"{tab}\tthree_state : \"{three_state(description)}\";\n")
            lines.append(f"{tab}\tcapacitance : {pad_cap:.6f};\n")
        elif input_caps and port in input_caps:
            lines.append(f"{tab}\tcapacitance : {input_caps[port]:.6f};\n")
        for (arc, mode), group in arcs.items():
            arc_class = arc_classes[arc]
            if arc_class["pin"] != port:
                continue
            when = when_of(description, mode, arc_class["related_pin"])
            timing_type, timing_sense = pads.timing_of(description, arc_class, mode)
            lines.append(f"{tab}\ttiming () {{\n"
                         f"{tab}\t\trelated_pin : \"{arc_class['related_pin']}\";\n"
                         f"{tab}\t\ttiming_type : {timing_type};\n"
                         f"{tab}\t\ttiming_sense : {timing_sense};\n"
                         f"{tab}\t\twhen : \"{when}\";\n"
                         f"{tab}\t\tsdf_cond : \"{sdf_cond_of(when)}\";\n")
            for table in sorted(group, key=lambda t: QUANTITY_ORDER.index(t["quantity"])):
                key = (table["arc"], tuple(table["transition_ns"]), tuple(table["load_pf"]))
                lines.append(table_group(table["quantity"], templates[key],
                                         table["transition_ns"], table["load_pf"],
                                         table["values"], indent + 2))
            if timing_type.startswith("three_state_disable"):
                # PAD goes to Z and has no transition. OpenSTA warns on a disable arc
                # without one, so each is written as the kit writes it, a scalar zero.
                sides = {"three_state_disable_rise": ("rise_transition",),
                         "three_state_disable_fall": ("fall_transition",)}
                both = ("rise_transition", "fall_transition")
                for quantity in sides.get(timing_type, both):
                    lines.append(f"{tab}\t\t{quantity} (scalar) {{\n"
                                 f"{tab}\t\t\tvalues (\"0\");\n{tab}\t\t}}\n")
            lines.append(f"{tab}\t}}\n")
        lines.append(f"{tab}}}\n")
        return lines

    signal_ports = [p for p in ports if p not in supplies]
    bus = [p for p in signal_ports if p.startswith("DM[")]
    for port in signal_ports:
        if port in bus:
            if port == bus[0]:
                out.append(f"\t\tbus (\"DM\") {{\n\t\t\tbus_type : \"{pad}_dm_bus\";\n"
                           f"\t\t\tdirection : input;\n")
                for bit in bus:
                    out.extend(pin_lines(bit, 3))
                out.append("\t\t}\n")
            continue
        out.extend(pin_lines(port, 2))
    out.append("\t}\n}\n")
    return "".join(out)


# READING BACK

def read_tables(text):
    """Timing tables of every cell as {(pin, related_pin, timing_type, when): {quantity:
    (index_1, index_2, values)}} and pin capacitances, from Liberty text."""
    import numpy as np
    from liberty.parser import parse_liberty
    library = parse_liberty(text)
    arcs, caps = {}, {}
    for cell in library.get_groups("cell"):
        pins = list(cell.get_groups("pin"))
        for bus in cell.get_groups("bus"):
            pins += list(bus.get_groups("pin"))
        for pin in pins:
            name = str(pin.args[0]).strip('"')
            if pin.get("capacitance") is not None:
                caps[name] = float(pin["capacitance"])
            for timing in pin.get_groups("timing"):
                key = (name, str(timing["related_pin"]).strip('"'),
                       str(timing["timing_type"] or "combinational").strip('"'),
                       literals(timing["when"]) if timing["when"] is not None
                       else frozenset())
                entry = {}
                for group in timing.groups:
                    if group.group_name not in ("cell_rise", "cell_fall", "rise_transition",
                                                "fall_transition"):
                        continue
                    if str(group.args[0]).strip('"') == "scalar":
                        continue
                    try:
                        index_1 = [float(v) for v in
                                   str(group["index_1"][0]).strip('"').split(",")]
                        values = np.asarray(group.get_array("values"), dtype=float)
                    except (ValueError, TypeError) as error:
                        raise LibertyError(f"{name} {group.group_name}: {error}")
                    if group["index_2"] is None:
                        index_2 = []
                        if values.shape == (1, len(index_1)):
                            values = values[0]
                        if values.shape != (len(index_1),):
                            raise LibertyError(f"{name} {group.group_name}: values are "
                                               f"{values.shape}, index is {len(index_1)}")
                        entry[group.group_name] = (index_1, index_2, values)
                        continue
                    try:
                        index_2 = [float(v) for v in
                                   str(group["index_2"][0]).strip('"').split(",")]
                    except (ValueError, TypeError) as error:
                        raise LibertyError(f"{name} {group.group_name}: {error}")
                    if values.shape != (len(index_1), len(index_2)):
                        raise LibertyError(f"{name} {group.group_name}: values are "
                                           f"{values.shape}, index is "
                                           f"{len(index_1)} x {len(index_2)}")
                    entry[group.group_name] = (index_1, index_2, values)
                if entry:
                    if key in arcs:
                        raise LibertyError(f"two timing groups share {key}")
                    arcs[key] = entry
    return arcs, caps
