"""CRC-16 block report"""

import re

from ..char.datasheet import heading, paragraph, table
from . import flow

CORNERS = (("tt", "tt models, 1.80 V, 25 C"), ("ss", "ss models, 1.60 V, 100 C"))
BUILD_LABELS = (("kit", "all-kit"), ("lib", "library"))
CONSTRAINTS = {
    "period": r"create_clock\b.*-period\s+([\d.]+)",
    "uncertainty": r"set_clock_uncertainty\s+([\d.]+)",
    "input_delay": r"set_input_delay\s+([\d.]+)",
    "output_delay": r"set_output_delay\s+([\d.]+)",
    "driver": r"set_driving_cell\s+-lib_cell\s+(\S+)",
    "load": r"set_load\s+([\d.]+)",
}


class DocumentError(ValueError):
    """Constraints that the block report can't read."""


def constraints(sdc_text):
    """The figures of the block's SDC that the report quotes."""
    found = {}
    for key, pattern in CONSTRAINTS.items():
        matches = re.findall(pattern, sdc_text)
        if len(matches) != 1:
            raise DocumentError(f"the SDC has {len(matches)} {key} statements, not one")
        found[key] = matches[0] if key == "driver" else float(matches[0])
    return found
STAGES = ("synth", "swap", "floorplan", "place", "cts", "route", "finish", "report", "stage",
          "stagecheck", "gatesim")


def ps(value_ns):
    return f"{value_ns * 1000:.1f}"


def ratio(numerator, denominator):
    return f"{numerator / denominator:.3f}"


def short(cell):
    return cell.replace("sky130_fd_sc_hd__", "")


def path_rows(results, check):
    rows = []
    for build, label in BUILD_LABELS:
        for corner, _ in CORNERS:
            path = results[build]["timing"]["corners"][corner][check]
            rows.append([label, corner, ps(path["arrival_ns"]), ps(path["slack_ns"]),
                         path["start"], path["end"]])
    return rows


def stage_rows(path):
    """Each cell of a path with its stage delay: from its input pin on the path to the next
    cell's input pin, so that a stage holds the cell and its output wire. The first stage runs
    from the clock edge, so that the stages add up to the path delay."""
    points = path["points"]
    first = points[0]
    entries = [(first["pin"], "port") if not first["instance"]
               else (first["instance"], short(first["cell"]))]
    times = [0.0]
    for point in points[1:]:
        if point["instance"] and point["instance"] != entries[-1][0]:
            entries.append((point["instance"], short(point["cell"])))
            times.append(point["arrival_ns"])
    rows = [[name, cell, ps(end - start)]
            for (name, cell), start, end in zip(entries, times, times[1:])]
    return rows + [[*entries[-1], "endpoint"]]


def kit_names(masters):
    """Kit cell names as a sentence lists them, with the kit prefix written once."""
    names = [masters[0]] + [short(name) for name in masters[1:]]
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def pin_text(pairs):
    """A pin map as a sentence gives it, kit pin first."""
    moves = [f"{kit} to {library}" for kit, library in pairs]
    return moves[0] if len(moves) == 1 else ", ".join(moves[:-1]) + " and " + moves[-1]


def slack_pair(item, corner, key):
    if item["before"] is None:
        return "-"
    return f"{ps(item['before'][corner][key])} > {ps(item['after'][corner][key])}"


def candidate_rows(record):
    rows = []
    for item in record["candidates"]:
        renamed = {kit: lib for kit, lib in item.get("pins", {}).items() if kit != lib}
        pins = pin_text(item["pins"].items()) if renamed else ""
        note = ", ".join(part for part in (pins, item["note"]) if part)
        rows.append([item["instance"], short(item["master"]), item["cell"] or "-", item["kind"],
                     *(slack_pair(item, corner, "slack_ns") for corner, _ in CORNERS),
                     *(slack_pair(item, corner, "worst_ns") for corner, _ in CORNERS),
                     item["outcome"], note or "-"])
    return rows


def gdi_sentence(maps):
    """The gdi_f1_1 candidates and the pin map of each kit cell."""
    families = {}
    for master, pairs in maps.items():
        family = re.sub(r"_\d+$", "", short(master))
        families.setdefault(family, pairs)
    clauses = [f"{pin_text(pairs)} from {'an' if family[0] in 'aeiou' else 'a'} {family}"
               for family, pairs in families.items()]
    return (f"Each kit cell of !A & B ({kit_names(list(maps))}) is then tried as gdi_f1_1 "
            "in one pin order only, because G and P are not interchangeable. Its nets move "
            "to the pins of gdi_f1_1 by name, " + ", and ".join(clauses) + ". ")


def arc_rows(check):
    return [[arc["instance"], short(arc["cell"]),
             f"{arc['from_pin']} to {arc['to_pin']}", arc["edge"], ps(arc["slew_ns"]),
             f"{arc['load_pf'] * 1000:.2f}", ps(arc["reported_ns"]), ps(arc["table_ns"])]
            for arc in check["arcs"]]


def stage_check_rows(passes):
    rows = []
    for number, record in enumerate(passes, start=1):
        for stage in record["stages"]:
            if stage.get("removed"):
                rows.append([str(number), stage["instance"], stage["cell"], "-", "-", "-",
                             "removed by the flow"])
                continue
            figures = stage["corners"]
            slower = [corner for corner, _ in CORNERS
                      if figures[corner]["library_ns"] > figures[corner]["kit_ns"]]
            if stage["instance"] in record["undone"]:
                outcome = "undone"
            elif slower and stage["kind"] == "swap":
                outcome = "slower, left after the last pass"
            elif slower:
                outcome = "slower, coverage cell"
            else:
                outcome = "kept"
            rows.append([str(number), stage["instance"], stage["cell"], short(stage["master"]),
                         *(f"{ps(figures[corner]['library_ns'])} / {ps(figures[corner]['kit_ns'])}"
                           for corner, _ in CORNERS), outcome])
    return rows


def coverage_sentence(judged, last):
    """What each coverage cell and the island cost at ss."""
    stages = {stage["instance"]: stage for stage in last["stages"] if not stage.get("removed")}
    costs = []
    for item in judged["candidates"]:
        placed = item["outcome"] == "kept" or (item["outcome"] == "spare"
                                                and item["instance"] in stages)
        if not placed or item["kind"] not in ("coverage", "island"):
            continue
        if item["instance"] in stages and item["kind"] == "coverage":
            figures = stages[item["instance"]]["corners"]["ss"]
            difference = figures["library_ns"] - figures["kit_ns"]
            costs.append(f"{item['instance']} ({item['cell']}) is {ps(abs(difference))} ps "
                         f"{'slower' if difference > 0 else 'faster'} than "
                         f"{short(item['master'])} at ss in the library build")
        else:
            loss = item["before"]["ss"]["slack_ns"] - item["after"]["ss"]["slack_ns"]
            costs.append(f"the island at {item['instance']} takes {ps(loss)} ps of ss slack "
                         "through it on the all-kit routes")
    if not costs:
        return "No coverage cell was placed."
    return ("Coverage cells and their cost: " + ", ".join(costs[:-1])
            + (" and " if len(costs) > 1 else "") + costs[-1] + ".")


def stage_sim_rows(check):
    rows = []
    for item in check["rows"]:
        simulated = ps(item["simulated_ns"]) if item["simulated_ns"] is not None else "-"
        ratio_text = f"{item['ratio']:.3f}" if item["ratio"] is not None else "-"
        swing = (f"{item['low'] * 100:.0f} / {item['high'] * 100:.0f}"
                 if item["low"] is not None else "-")
        edge = f"{item['input']} {item['edge']}, {item['output']} {item['output_edge']}"
        if item["worst"]:
            edge += " *"
        driver = (f"port {item['driver']} ({short(item['driver_cell'])})" if item.get("port")
                  else f"{item['driver']}/{item['driver_input']} ({short(item['driver_cell'])})")
        rows.append([item["instance"], item["cell"], driver, item["corner"], edge,
                     simulated, ps(item["sta_ns"]), ratio_text, swing, item["verdict"]])
    return rows


def stage_sim_lines(check):
    if check is None:
        return paragraph("These results hold no transistor-level stage check.")
    limits = check["limits"]
    lines = paragraph(
        "Every library instance of the routed library build is simulated in ngspice behind "
        "the real driver of each arc that its worst setup path takes at tt or ss "
        "(ibsplitvt/block/stagecheck.py). Each arc runs at both corners, with a rising and a "
        "falling edge at the instance's input. The deck holds the extracted netlist of the "
        "instance and of its driver, and each of their output nets is a capacitor of the "
        "net's total from 6_final.spef plus the Liberty pin capacitance of every other load "
        "on it. The driver's input is an ideal ramp with OpenSTA's slew there, and a register "
        "driver is clocked twice with its reset or set held inactive. The instance's other "
        "inputs are held at the state of the slowest timing group that OpenSTA would take. "
        "OpenSTA gives an input port only the part of its driving cell's delay that the load "
        "adds, so the delay of an unloaded copy of the driving cell is taken off the "
        "simulated stage of a port.")
    lines += paragraph(
        f"The instance's output must end within {limits['rail_share']:.0%} of VDD of each "
        "rail, or ``ibsplitvt block`` stops. The stage runs from the driver's input (50%) to "
        "the instance's output (50%), and a simulated stage more than "
        f"{limits['delay_share']:.0%} away from OpenSTA's arrival difference is listed as a "
        f"miss. The check ran {check['runs']} simulations on {check['jobs']} cores in "
        f"{check['seconds']:.0f} s. The driver column names the driver's input on the path. "
        "Swing gives the low and high ends of the output in percent of VDD, and an asterisk "
        "marks the edge of the worst path at that corner.")
    lines += table(["Instance", "Cell", "Driver", "Corner", "Edge", "Simulated (ps)",
                    "OpenSTA (ps)", "Ratio", "Swing (%)", "Verdict"], stage_sim_rows(check))
    misses = len(check["misses"])
    lines += paragraph(f"{misses} of {check['runs']} stages are misses." if misses
                       else "No stage is a miss.")
    return lines


def period_lines(periods):
    if periods is None:
        return paragraph("The shortest period of each build has not been searched yet "
                         "(``make block-period``).")
    lines = paragraph(
        f"Each build was run again at other clock periods by ``{periods['command']}`` at "
        f"commit {periods['commit']}, with the same flow, judge and undo passes, to find the "
        f"shortest period at which its worst ss setup slack is not negative. A window of "
        f"{periods['resolution_ns'] * 2 ** periods['steps'] * 1000:.0f} ps is moved from "
        f"{periods['start_ns']:g} ns until its top closes and its bottom does not, and is then "
        f"bisected in {periods['steps']} steps, to {periods['resolution_ns'] * 1000:g} ps.")
    rows = []
    for build, label in BUILD_LABELS:
        found = periods["builds"][build]
        tried = ", ".join(f"{item['period_ns']:.3f} ({ps(item['slack_ns'])})"
                          for item in found["tried"])
        rows.append([label, f"{found['period_ns']:.3f}", tried])
    lines += table(["Build", "Shortest period (ns)", "Periods tried (ns) and ss slack (ps)"],
                   rows)
    return lines


def write(results, command, commit, sdc, periods=None):
    """The block report as reStructuredText lines; sdc holds the figures of constraints()."""
    kit, lib = results["kit"], results["lib"]
    judged = results["judge"]
    lines = [".. Written by ibsplitvt block (ibsplitvt/block/document.py); do not edit", ""]
    lines += ["=" * 12, "CRC-16 block", "=" * 12, ""]
    lines += paragraph(
        "The CRC-16 block folds one 16-bit word, or the first byte of one, into a "
        "CRC-16-CCITT each cycle (polynomial 0x1021, initial value 0xFFFF, most significant "
        "bit first, no reflection and no final XOR). It is built twice on the sky130hd "
        "platform of OpenROAD-flow-scripts, with the same RTL, constraints and flow "
        "settings. The all-kit build uses sky130_fd_sc_hd cells only and is routed first. "
        "Library cells are then judged in place on its routed netlist and parasitics, and "
        "the library build is made with the swaps that made their own paths faster at both "
        "corners.")
    lines += paragraph(
        f"Every figure below was made by ``{command}`` at commit {commit}. Timing is from "
        "OpenSTA on the routed database with the parasitics that the flow extracted "
        "(6_final.spef, read at both corners), with propagated clocks. The corners are "
        "tt (" + CORNERS[0][1] + ") and ss (" + CORNERS[1][1] + "), each with the kit's "
        "Liberty of that corner and the library's own. The flow repairs timing at both "
        "corners (CORNERS = tt ss). Ports are buffered with "
        f"{flow.PORT_BUFFER} in both builds ({flow.PORT_BUFFER_VARIABLE} = -buffer_cell "
        f"{flow.PORT_BUFFER}), because buffer_ports otherwise picks the smallest buffer of "
        "the Liberty, the delay cell sky130_fd_sc_hd__clkdlybuf4s50_1.")

    lines += heading("Ports")
    lines += table(["Port", "Direction", "Width", "Meaning"], [
        ["clk", "input", "1", "clock"],
        ["rst_n", "input", "1", "asynchronous reset, active low, sets the CRC to 0xFFFF"],
        ["init", "input", "1", "synchronous reload of 0xFFFF, ahead of valid"],
        ["valid", "input", "1", "fold data into the CRC this cycle"],
        ["half", "input", "1", "fold only data[15:8], for messages of odd length"],
        ["data", "input", "16", "the next word, first byte in [15:8]"],
        ["crc", "output", "16", "the current CRC"],
    ])
    lines += paragraph(
        f"The constraints are in block/crc16/constraint.sdc: a {sdc['period']:g} ns clock with "
        f"{sdc['uncertainty']:g} ns of uncertainty, {sdc['input_delay']:g} ns of input and "
        f"{sdc['output_delay']:g} ns of output delay against the clock, inputs driven by "
        f"{sdc['driver']} and {sdc['load'] * 1000:g} fF on each output.")

    lines += heading("Setup")
    lines += paragraph(
        "Path delay is the data arrival time at the endpoint of the worst setup path, "
        f"counted from the launching clock edge. It includes the {sdc['input_delay']:g} ns "
        "input delay where the path starts at an input, and the clock network delay where "
        "it starts at a register.")
    lines += table(["Build", "Corner", "Path delay (ps)", "Slack (ps)", "Start", "End"],
                   path_rows(results, "setup"))
    ratio_rows = []
    for corner, _ in CORNERS:
        kit_path = kit["timing"]["corners"][corner]["setup"]["arrival_ns"]
        lib_path = lib["timing"]["corners"][corner]["setup"]["arrival_ns"]
        ratio_rows.append([corner, ps(kit_path), ps(lib_path), ratio(lib_path, kit_path)])
    lines += paragraph("The ratio below is the library build's worst path delay over the "
                       "all-kit build's, so a figure under 1 means that the library build "
                       "is faster.")
    lines += table(["Corner", "All-kit (ps)", "Library (ps)", "Library / all-kit"],
                   ratio_rows)
    lines += paragraph(
        "Each stage of a critical path below runs from a cell's input pin on the path to the "
        "next cell's input pin, so that it holds the cell and its output wire. The first row "
        "runs from the clock edge, with the input delay and the port's wire, or with the "
        "register's clock network delay and clock-to-Q, so that the stages add up to the path "
        "delay.")
    for build, label in BUILD_LABELS:
        for corner, _ in CORNERS:
            path = results[build]["timing"]["corners"][corner]["setup"]
            lines += table(["Instance", "Cell", "Stage (ps)"], stage_rows(path),
                           title=f"Critical path of the {label} build at {corner}")

    lines += heading("Shortest period")
    lines += period_lines(periods)

    lines += heading("Hold")
    lines += paragraph(
        "Hold is reported on the routed database, after clock-tree synthesis, with "
        "propagated clocks. The fast corner is not characterised yet, so hold at a fast "
        "corner is not checked.")
    lines += table(["Build", "Corner", "Arrival (ps)", "Slack (ps)", "Start", "End"],
                   path_rows(results, "hold"))

    lines += heading("Swaps judged in place")
    mux_sentence = (
        f"Each mux2 ({kit_names(flow.MUX2)}) is then tried as tgmux2_1 in its own pin order "
        "only, because exchanging A0 and A1 would invert the select. ")
    lines += paragraph(
        "The judge reads the all-kit build's routed database with its parasitics at both "
        "corners and the Liberty of kit and library. Each candidate is put in place of its "
        "kit cell on the same nets and wires, with the library cell's own pin capacitance and "
        "tables. Where a swap renames pins or exchanges them, OpenSTA drops the parasitics "
        "of the nets that it reconnects, so the judge reads a copy of the SPEF in which "
        "those pins are renamed (ibsplitvt/block/spef.py). Each NAND2 candidate "
        "(sky130_fd_sc_hd__nand2_1) is tried as sg1_nand2_1, in order of the ss slack "
        "through it, worst first, in its own pin order and then with A and B exchanged. Each "
        "xor2_1 is then tried as ptl_xor2_1 in the same way. " + mux_sentence +
        gdi_sentence(flow.GDI_PINS) +
        "A swap is kept only where the worst setup slack of the block at tt and at ss gets "
        "no worse and the slack through the swapped instance improves at both corners.")
    lines += paragraph(
        "A library cell that no swap keeps is placed once as a coverage cell, so that every "
        "library cell is routed in the block. It goes to the candidate with the most ss "
        f"slack where the slack through it stays at least {judged['margin']:.0%} of the "
        f"clock period above the all-kit build's worst ss slack, that is at or above "
        f"{ps(judged['floor_ns'])} ps. The SG2 island of four sg2_nand2_1 follows the same "
        "rule at an xor2_1, with kit nets driving both members of each input pair and the "
        "output member that leaves the more slack driving the XOR's net. Its pins go on the "
        "XOR's routed nodes, and each of its own nets is given "
        f"{judged['short_net_pf'] * 1000:g} fF of wire, a short net between cells placed "
        "side by side.")
    lines += paragraph(
        "The RTL keeps the half-word select of bit 10 in a module of its own "
        "(crc16_mux2, instance select10), because synthesis would otherwise fold every "
        "select into the CRC logic and leave no mux2 for tgmux2_1. Its cell is named "
        "after the instance (select10/...).")
    mask = next((item for item in judged["candidates"]
                 if item["instance"].startswith("mask3/")), None)
    if mask:
        lines += paragraph(
            "The RTL also keeps bit 3 of the data, masked while half is asserted, in a module "
            "of its own (crc16_mask, instance mask3), so that gdi_f1_1 has a candidate off "
            "the critical path. The mask leaves the CRC unchanged, because the low byte is "
            "not used while half is asserted. The all-kit build maps it to "
            f"{short(mask['master'])}.")
    lines += paragraph("The columns give the slack through the instance and the worst slack "
                       "of the block (ps), before and after each candidate, on the all-kit "
                       "build's routes.")
    lines += table(["Instance", "Kit cell", "Library cell", "Kind", "tt slack", "ss slack",
                    "tt worst", "ss worst", "Outcome", "Note"], candidate_rows(judged))
    kept = ", ".join(f"{item['instance']} ({item['cell']}, {item['kind']})"
                     for item in judged["kept"])
    lines += paragraph(f"Judged and kept: {kept}. The kept swaps are then put into the "
                       "synthesised netlist of the library build, each library input on the "
                       "net with the same logic source, and marked dont_touch.")

    lines += heading("Undo after routing")
    lines += paragraph(
        "After the library build is routed, each kept cell is timed again on its own "
        "parasitics at both corners, and then with its kit cell in its place on the same "
        "nets and wires. A stage runs from the cell's input pin on its worst path through "
        "the next pin after its output. A swap whose stage is slower than the kit cell's at "
        f"either corner is undone and the library build is routed again, at most "
        f"{flow.UNDO_PASSES} times. Coverage cells and the island are never undone. A "
        "losing swap that is the last instance of its cell stays as a coverage cell where it "
        "kept the coverage margin on the all-kit routes, and otherwise the judge's spare "
        "coverage cell of that cell takes its place.")
    lines += table(["Pass", "Instance", "Cell", "Kit cell", "tt stage (ps)", "ss stage (ps)",
                    "Outcome"], stage_check_rows(lib["passes"]),
                   title="Library / kit stage delay of each kept cell")
    undone = [name for record in lib["passes"] for name in record["undone"]]
    lines += paragraph("Undone: " + ", ".join(undone) + "." if undone
                       else "No swap was undone.")
    added = [name for record in lib["passes"] for name in record.get("added", [])]
    if added:
        lines += paragraph("Placed as coverage cells because every swap to their cell was "
                           "undone: " + ", ".join(added) + ".")
    lines += paragraph(coverage_sentence(judged, lib["passes"][-1]))
    if lib["removed"]:
        lines += paragraph("The flow removed these library instances after the swap step: "
                           + ", ".join(lib["removed"]) + ".")
    else:
        lines += paragraph("The flow removed none of them. Every kept instance is in the "
                           "routed netlist.")

    lines += heading("Area")
    area_rows = []
    for build, label in BUILD_LABELS:
        timing = results[build]["timing"]
        area_rows.append([label, f"{timing['cell_area_um2']:.1f}",
                          f"{timing['core_area_um2']:.1f}", f"{timing['die_area_um2']:.1f}"])
    lines += paragraph("Cell area counts every placed cell but fill and decap cells, taps "
                       "included. Both builds are floorplanned at 40% utilisation. The "
                       "cell area from the database was summed again from each cell's "
                       "LEF size and count by ibsplitvt/block/area.py, and the two agree "
                       "within 0.1%.")
    lines += table(["Build", "Cell area (um2)", "Core area (um2)", "Die area (um2)"],
                   area_rows)

    check = lib["pathcheck"]
    lines += heading("Liberty cross-check")
    if check is None:
        lines += paragraph("No sg1_nand2_1 was kept, so the Liberty cross-check did not run.")
    else:
        lines += paragraph(
            "The worst tt path through the first kept sg1_nand2_1 of the synthesised netlist, "
            "with the swaps in and without wires, was taken from OpenSTA with each pin's slew "
            "and load. Each cell arc was then looked up again in the Liberty tables by "
            "ibsplitvt/block/pathcheck.py, bilinear in input slew and load, from the timing "
            "groups whose sense fits the arc's input and output edges (the larger where "
            "several fit). The sums are compared below.")
        lines += table(["Instance", "Cell", "Arc", "Output", "Input slew (ps)", "Load (fF)",
                        "OpenSTA (ps)", "Liberty (ps)"], arc_rows(check))
        lines += paragraph(
            f"The cell delays sum to {ps(check['reported_ns'])} ps in OpenSTA and "
            f"{ps(check['table_ns'])} ps from the tables, a difference of "
            f"{check['difference']:+.2%} against a limit of {check['tolerance']:.0%}.")

    simulation = results["simulation"]
    lines += heading("Gate-level simulation")
    lines += paragraph(
        "The CRC testbench (block/crc16/tb/crc16_tb.v) ran on the routed netlist of the "
        "library build with the kit's functional Verilog models and the library's own "
        f"(cells/*.v). It checked the catalogue value 0x29B1 and {simulation['messages']} "
        f"random messages, and passed. ``ibsplitvt block`` fails on any mismatch.")

    lines += heading("Transistor-level stage check")
    lines += stage_sim_lines(results.get("stagecheck"))

    lines += heading("Stage times")
    lines += paragraph(
        f"Wall-clock seconds of each stage on {results['jobs']} cores. The builds run in "
        f"series, the library build after the judge ({results['judge']['seconds']:.0f} s), "
        f"and the library column gives its last pass of {len(lib['passes'])}.")
    rows = []
    for stage in STAGES:
        rows.append([stage] + [f"{results[build]['times'][stage]:.0f}"
                               if stage in results[build]["times"] else "-"
                               for build, _ in BUILD_LABELS])
    lines += table(["Stage", "All-kit (s)", "Library (s)"], rows)
    return lines
