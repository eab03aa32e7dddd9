"""Liberty library of one cell at one corner, from its characterisation results."""
from ..cell.logic import Expression, arcs, input_vectors, when
from ..draw import layout

TIME = "{:.5f}"          # ns
CAPACITANCE = "{:.6f}"   # pF
ENERGY = "{:.6g}"        # pJ a transition
LEAKAGE = "{:.6g}"       # nW
DELAY_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")
PG_TYPES = {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}
BIAS = {"VPWR": "VPB", "VGND": "VNB"}


class LibertyError(Exception):
    pass


def need(record, key, cell, where):
    if not isinstance(record, dict) or key not in record:
        raise LibertyError(f"{cell}: {where} lacks {key}")
    return record[key]


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def need_number(record, key, cell, where):
    value = need(record, key, cell, where)
    if not is_number(value):
        raise LibertyError(f"{cell}: {key} of {where} is no number")
    return value


def check_table(rows, shape, cell, where):
    if not isinstance(rows, list) or len(rows) != shape[0] or \
            any(not isinstance(row, list) or len(row) != shape[1] for row in rows):
        raise LibertyError(f"{cell}: {where} is not {shape[0]} by {shape[1]}")
    if not all(is_number(value) for row in rows for value in row):
        raise LibertyError(f"{cell}: {where} holds a value that is no number")


def checked_arcs(model, results, shape):
    """The results' arcs in the function's arc order, each checked against it."""
    cell = model.name
    given = {}
    for arc in need(results, "arcs", cell, "results"):
        key = (need(arc, "pin", cell, "an arc"), need(arc, "output", cell, "an arc"))
        if key in given:
            raise LibertyError(f"{cell}: arc {key[0]} -> {key[1]} is given twice")
        given[key] = arc
    ordered = []
    for expected in arcs(model.function):
        key = (expected.pin, expected.output)
        if key not in given:
            raise LibertyError(f"{cell}: results lack the arc {key[0]} -> {key[1]}")
        arc = given.pop(key)
        where = f"arc {key[0]} -> {key[1]}"
        if need(arc, "sense", cell, where) != expected.sense:
            raise LibertyError(f"{cell}: {where} is {arc['sense']}, the function makes it {expected.sense}")
        for name in DELAY_TABLES + POWER_TABLES:
            check_table(need(arc, name, cell, where), shape, cell, f"{name} of {where}")
        ordered.append(arc)
    if given:
        pin, output = next(iter(given))
        raise LibertyError(f"{cell}: arc {pin} -> {output} is not in function {model.function.name}")
    return ordered


def check_index(results, key, length, cell, what):
    values = need(results, key, cell, "results")
    if not isinstance(values, list) or len(values) != length:
        raise LibertyError(f"{cell}: {key} does not have the {length} {what} of the tables")
    if not all(is_number(value) for value in values):
        raise LibertyError(f"{cell}: {key} holds a value that is no number")
    return values


def checked_leakage(function, results, cell):
    """(when, value) of every input vector in the function's vector order. A
    cell with no input has one state, whose when is empty."""
    leakage = need(results, "leakage_nw", cell, "results")
    if not isinstance(leakage, list) or not leakage:
        raise LibertyError(f"{cell}: leakage_nw holds no state")
    given = {}
    for state in leakage:
        condition = need(state, "when", cell, "a leakage state")
        if condition in given:
            raise LibertyError(f"{cell}: leakage state {condition!r} is given twice")
        given[condition] = need_number(state, "value", cell, f"leakage state {condition!r}")
    states = []
    for vector in input_vectors(function):
        condition = when(vector)
        if condition not in given:
            raise LibertyError(f"{cell}: leakage_nw lacks the state {condition!r}")
        states.append((condition, given.pop(condition)))
    if given:
        raise LibertyError(f"{cell}: leakage state {next(iter(given))!r} is not a state of {function.name}")
    return states


def joined(values, form):
    return ", ".join(form.format(value) for value in values)


def table(name, template_name, rows, slews, loads, form, indent):
    pad = " " * indent
    lines = [f'{pad}{name} ("{template_name}") {{',
             f'{pad}    index_1 ("{joined(slews, TIME)}");',
             f'{pad}    index_2 ("{joined(loads, CAPACITANCE)}");']
    body = [f'{pad}        "{joined(row, form)}"' for row in rows]
    lines.append(f"{pad}    values (\\\n" + ", \\\n".join(body) + ");")
    lines.append(f"{pad}}}")
    return lines


def header(library, corner_name, vdd, temp, template, slews, loads, names):
    lines = [
        f'library ("{library}") {{',
        '    technology ("cmos");',
        '    delay_model : "table_lookup";',
        '    time_unit : "1ns";',
        '    voltage_unit : "1V";',
        '    current_unit : "1mA";',
        '    capacitive_load_unit (1, "pf");',
        '    leakage_power_unit : "1nW";',
        '    pulling_resistance_unit : "1kohm";',
        "    nom_process : 1.0;",
        f"    nom_temperature : {temp:g};",
        f"    nom_voltage : {vdd:g};",
        f'    operating_conditions ("{corner_name}") {{',
        "        process : 1.0;",
        f"        temperature : {temp:g};",
        f"        voltage : {vdd:g};",
        "    }",
        f'    default_operating_conditions : "{corner_name}";',
    ]
    for supply in ("VPWR", "VGND", "VPB", "VNB"):
        lines.append(f'    voltage_map ("{supply}", {vdd if supply in ("VPWR", "VPB") else 0:g});')
    for edge in ("rise", "fall"):
        lines += [f"    input_threshold_pct_{edge} : {100 * template.delay_threshold:g};",
                  f"    output_threshold_pct_{edge} : {100 * template.delay_threshold:g};",
                  f"    slew_lower_threshold_pct_{edge} : {100 * template.slew_low:g};",
                  f"    slew_upper_threshold_pct_{edge} : {100 * template.slew_high:g};"]
    lines += ["    slew_derate_from_library : 1.0;",
              f"    default_max_transition : {TIME.format(max(slews))};"]
    for group, variable in (("lu_table_template", "input_net_transition"),
                            ("power_lut_template", "input_transition_time")):
        lines += [f'    {group} ("{names[group]}") {{',
                  f"        variable_1 : {variable};",
                  "        variable_2 : total_output_net_capacitance;",
                  f'        index_1 ("{joined(slews, TIME)}");',
                  f'        index_2 ("{joined(loads, CAPACITANCE)}");',
                  "    }"]
    return lines


def pg_pin(port, supplies):
    lines = [f'        pg_pin ("{port}") {{',
             f'            pg_type : "{PG_TYPES[port]}";',
             f'            voltage_name : "{port}";']
    if port in BIAS and BIAS[port] in supplies:
        lines.append(f'            related_bias_pin : "{BIAS[port]}";')
    if port not in BIAS:
        lines.append('            physical_connection : "device_layer";')
    return lines + ["        }"]


def input_pin(port, rise, fall, max_transition):
    return [f'        pin ("{port}") {{',
            '            direction : "input";',
            f"            capacitance : {CAPACITANCE.format((rise + fall) / 2)};",
            f"            rise_capacitance : {CAPACITANCE.format(rise)};",
            f"            fall_capacitance : {CAPACITANCE.format(fall)};",
            f"            max_transition : {TIME.format(max_transition)};",
            '            related_power_pin : "VPWR";',
            '            related_ground_pin : "VGND";',
            "        }"]


def output_pin(port, expression, max_capacitance, port_arcs, slews, loads, names):
    # a constant is written bare, as "1" or "0"
    function = f"({expression})" if Expression(expression).inputs else expression
    lines = [f'        pin ("{port}") {{',
             '            direction : "output";',
             f'            function : "{function}";',
             f"            max_capacitance : {CAPACITANCE.format(max_capacitance)};",
             '            power_down_function : "(!VPWR + VGND)";',
             '            related_power_pin : "VPWR";',
             '            related_ground_pin : "VGND";']
    for arc in port_arcs:
        lines += ["            internal_power () {",
                  f'                related_pin : "{arc["pin"]}";']
        for name in POWER_TABLES:
            lines += table(name, names["power_lut_template"], arc[name], slews, loads, ENERGY, 16)
        lines.append("            }")
    for arc in port_arcs:
        lines += ["            timing () {",
                  f'                related_pin : "{arc["pin"]}";',
                  f'                timing_sense : "{arc["sense"]}";',
                  '                timing_type : "combinational";']
        for name in DELAY_TABLES:
            lines += table(name, names["lu_table_template"], arc[name], slews, loads, TIME, 16)
        lines.append("            }")
    return lines + ["        }"]


def write(model, results, template, width=None):
    cell, function = model.name, model.function
    if need(results, "cell", cell, "results") != cell:
        raise LibertyError(f"{cell}: results are for {results['cell']}")
    corner = need(results, "corner", cell, "results")
    corner_name = need(corner, "name", cell, "corner")
    vdd, temp = (need_number(corner, key, cell, "corner") for key in ("vdd", "temp"))
    shape = (len(template.slews_ns), template.load_points)
    ordered = checked_arcs(model, results, shape)
    slews = check_index(results, "slews_ns", shape[0], cell, "rows")
    loads = check_index(results, "loads_pf", shape[1], cell, "columns")
    capacitance = need(results, "capacitance_pf", cell, "results")
    pin_caps = {pin: [need_number(need(capacitance, pin, cell, "capacitance_pf"), edge, cell, f"capacitance of {pin}")
                      for edge in ("rise", "fall")] for pin in function.inputs}
    max_capacitance = need(results, "max_capacitance_pf", cell, "results")
    max_caps = {pin: need_number(max_capacitance, pin, cell, "max_capacitance_pf") for pin in function.outputs}
    states = checked_leakage(function, results, cell)

    names = {"lu_table_template": f"delay_{shape[0]}x{shape[1]}",
             "power_lut_template": f"energy_{shape[0]}x{shape[1]}"}
    area = (layout.draw(model).width if width is None else width) * model.template.height / 1e6
    lines = [f"/* generated by uctox.timing.liberty from the characterisation results of {cell} at {corner_name}; "
             "do not edit */"]
    lines += header(f"{cell}_{corner_name}", corner_name, vdd, temp, template, slews, loads, names)
    lines += [f'    cell ("{cell}") {{',
              f"        area : {area:.6f};",
              f"        cell_leakage_power : {LEAKAGE.format(sum(value for _, value in states) / len(states))};"]
    for condition, value in states:
        lines.append("        leakage_power () {")
        if condition:
            lines.append(f'            when : "{condition}";')
        lines += [f"            value : {LEAKAGE.format(value)};",
                  "        }"]
    for port in model.ports:
        if port in function.supplies:
            lines += pg_pin(port, function.supplies)
        elif port in function.inputs:
            lines += input_pin(port, *pin_caps[port], max(slews))
        else:
            port_arcs = [arc for arc in ordered if arc["output"] == port]
            lines += output_pin(port, function.expression[port], max_caps[port], port_arcs, slews, loads, names)
    lines += ["    }", "}"]
    return "\n".join(lines) + "\n"
