"""Liberty writer"""

from .logic import CELLS, tag

POWER = (("VGND", "primary_ground", 0), ("VNB", "pwell", 0),
         ("VPB", "nwell", 1), ("VPWR", "primary_power", 1))


def capacitance(entry):
    """A pin's capacitance: the mean of its rise and fall figures."""
    return (entry["rise"] + entry["fall"]) / 2


def number(value):
    return f"{value:.7g}"


def row(values):
    return "\"" + ", ".join(number(value) for value in values) + "\""


def table(name, template, slews, loads, values, indent):
    pad = " " * indent
    lines = [f"{pad}{name} (\"{template}\") {{",
             f"{pad}    index_1({row(slews)});",
             f"{pad}    index_2({row(loads)});"]
    body = (", \\\n" + pad + "        ").join(row(line) for line in values)
    lines.append(f"{pad}    values({body});")
    lines.append(f"{pad}}}")
    return lines


def conditions_name(result):
    vdd = f"{result['vdd']:.2f}".replace(".", "v")
    temp = f"{result['temp']:03d}" if result["temp"] >= 0 else f"n{-result['temp']:02d}"
    return f"{result['process']}_{temp}C_{vdd}"


def write(result, area, source):
    """One whole Liberty library for one cell at one corner."""
    cell = CELLS[result["cell"]]
    vdd, name = result["vdd"], result["cell"]
    slews, loads = result["slews"], result["loads"]
    conditions = conditions_name(result)
    lines = [f"/* Written by ibsplitvt char (ibsplitvt/char/liberty.py) from {source} */",
             f"library (\"{name}__{result['corner']}\") {{",
             "    technology (\"cmos\");",
             "    delay_model : \"table_lookup\";",
             "    time_unit : \"1ns\";",
             "    voltage_unit : \"1V\";",
             "    current_unit : \"1mA\";",
             "    leakage_power_unit : \"1nW\";",
             "    pulling_resistance_unit : \"1kohm\";",
             "    capacitive_load_unit (1, \"pf\");",
             f"    nom_process : 1;",
             f"    nom_voltage : {number(vdd)};",
             f"    nom_temperature : {number(result['temp'])};",
             f"    operating_conditions (\"{conditions}\") {{",
             "        process : 1;",
             f"        voltage : {number(vdd)};",
             f"        temperature : {number(result['temp'])};",
             "    }",
             f"    default_operating_conditions : \"{conditions}\";",
             "    default_max_transition : 1.5;",
             "    default_input_pin_cap : 0;",
             "    default_output_pin_cap : 0;",
             "    default_inout_pin_cap : 0;",
             "    default_leakage_power_density : 0;",
             "    default_cell_leakage_power : 0;",
             "    default_fanout_load : 1;"]
    for edge in ("rise", "fall"):
        lines += [f"    input_threshold_pct_{edge} : 50;",
                  f"    output_threshold_pct_{edge} : 50;",
                  f"    slew_lower_threshold_pct_{edge} : 20;",
                  f"    slew_upper_threshold_pct_{edge} : 80;"]
    lines.append("    slew_derate_from_library : 1;")
    for pin, _, level in POWER:
        lines.append(f"    voltage_map (\"{pin}\", {number(level * vdd)});")
    lines += ["    lu_table_template (\"delay_7x7\") {",
              "        variable_1 : input_net_transition;",
              "        variable_2 : total_output_net_capacitance;",
              f"        index_1({row(slews)});",
              f"        index_2({row(loads)});",
              "    }",
              "    power_lut_template (\"energy_7x7\") {",
              "        variable_1 : input_transition_time;",
              "        variable_2 : total_output_net_capacitance;",
              f"        index_1({row(slews)});",
              f"        index_2({row(loads)});",
              "    }"]
    lines += cell_lines(cell, result, area)
    lines.append("}")
    return "\n".join(lines) + "\n"


def cell_lines(cell, result, area):
    slews, loads = result["slews"], result["loads"]
    leakage = result["leakage"]["1e-15"]
    lines = [f"    cell (\"{cell.name}\") {{",
             f"        area : {number(area)};",
             f"        cell_leakage_power : {number(sum(leakage.values()) / len(leakage))};"]
    for state in cell.states():
        lines += ["        leakage_power () {",
                  f"            when : \"{cell.when(state)}\";",
                  f"            value : {number(leakage[tag(state)])};",
                  "        }"]
    for pin, kind, _ in POWER:
        lines += [f"        pg_pin (\"{pin}\") {{",
                  f"            pg_type : {kind};",
                  f"            voltage_name : \"{pin}\";"]
        if kind in ("pwell", "nwell"):
            lines.append("            physical_connection : device_layer;")
        else:
            lines.append(f"            related_bias_pin : \"{'VNB' if pin == 'VGND' else 'VPB'}\";")
        lines.append("        }")

    for pin in cell.inputs:
        entry = result["capacitance"][pin]
        lines += [f"        pin (\"{pin}\") {{",
                  "            direction : input;",
                  f"            capacitance : {number(capacitance(entry))};",
                  f"            rise_capacitance : {number(entry['rise'])};",
                  f"            fall_capacitance : {number(entry['fall'])};",
                  "            max_transition : 1.5;",
                  "            related_power_pin : \"VPWR\";",
                  "            related_ground_pin : \"VGND\";",
                  "        }"]

    # Let an output reach the widest slew in its tables, so that every table point stays usable
    for output, function in cell.outputs.items():
        arcs = [arc for arc in result["arcs"] if arc["output"] == output]
        widest = max(value for arc in arcs for edge in ("rise", "fall")
                     for line in arc["tables"][edge]["slew"] for value in line)
        lines += [f"        pin (\"{output}\") {{",
                  "            direction : output;",
                  f"            function : \"{function}\";",
                  f"            max_capacitance : {number(result['max_capacitance'])};",
                  f"            max_transition : {number(max(1.5, widest))};",
                  "            related_power_pin : \"VPWR\";",
                  "            related_ground_pin : \"VGND\";"]
        for arc in arcs:
            several = sum(1 for other in arcs if other["group"] == arc["group"]) > 1
            for pin in arc["pins"]:
                lines += ["            timing () {",
                          f"                related_pin : \"{pin}\";",
                          f"                timing_sense : {arc['sense']};",
                          "                timing_type : combinational;"]
                if several:
                    lines += [f"                when : \"{arc['when']}\";",
                              f"                sdf_cond : \"{arc['when']}\";"]
                tables = arc["tables"]
                for kind, edge, key in (("cell_rise", "rise", "delay"),
                                        ("rise_transition", "rise", "slew"),
                                        ("cell_fall", "fall", "delay"),
                                        ("fall_transition", "fall", "slew")):
                    lines += table(kind, "delay_7x7", slews, loads, tables[edge][key], 16)
                lines.append("            }")
        for arc in arcs:
            for pin in arc["pins"]:
                lines += ["            internal_power () {",
                          f"                related_pin : \"{pin}\";"]
                if sum(1 for other in arcs if other["group"] == arc["group"]) > 1:
                    lines.append(f"                when : \"{arc['when']}\";")
                for kind, edge in (("rise_power", "rise"), ("fall_power", "fall")):
                    lines += table(kind, "energy_7x7", slews, loads,
                                   arc["tables"][edge]["energy"], 16)
                lines.append("            }")
        lines.append("        }")
    lines.append("    }")
    return lines
