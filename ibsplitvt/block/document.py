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
STAGES = ("synth", "swap", "floorplan", "place", "cts", "route", "finish", "report", "gatesim")


def ps(value_ns):
    return f"{value_ns * 1000:.1f}"


def ratio(numerator, denominator):
    return f"{numerator / denominator:.3f}"


def path_rows(results, check):
    rows = []
    for build, label in BUILD_LABELS:
        for corner, _ in CORNERS:
            path = results[build]["timing"]["corners"][corner][check]
            rows.append([label, corner, ps(path["arrival_ns"]), ps(path["slack_ns"]),
                         path["start"], path["end"]])
    return rows


def critical_path(path):
    """Cells along a path, in order, once each."""
    seen = []
    for point in path["points"]:
        label = f"{point['instance']} ({point['cell']})" if point["instance"] else point["pin"]
        if point["instance"] and seen and seen[-1] == label:
            continue
        seen.append(label)
    return " > ".join(seen)


def kit_names(masters):
    """Kit cell names as a sentence lists them, with the kit prefix written once."""
    names = [masters[0]] + [name.replace("sky130_fd_sc_hd__", "") for name in masters[1:]]
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def before_after(item, corner):
    return f"{ps(item['before'][corner]['arrival_ns'])} > {ps(item['after'][corner]['arrival_ns'])}"


def pin_text(pairs):
    """A pin map as a sentence gives it, kit pin first."""
    moves = [f"{kit} to {library}" for kit, library in pairs]
    return moves[0] if len(moves) == 1 else ", ".join(moves[:-1]) + " and " + moves[-1]


def candidate_rows(record):
    rows = []
    for item in record["candidates"]:
        pins = pin_text(item["pins"].items()) if item.get("pins") else ""
        note = ", ".join(part for part in (pins, item["note"]) if part)
        rows.append([item["instance"], item["master"].replace("sky130_fd_sc_hd__", ""),
                     item["cell"], item["kind"],
                     *(before_after(item, corner) for corner, _ in CORNERS),
                     item["outcome"], note or "-"])
    return rows


def gdi_sentence(maps):
    """The gdi_f1_1 candidates and the pin map of each kit cell."""
    families = {}
    for master, pairs in maps.items():
        family = re.sub(r"_\d+$", "", master.replace("sky130_fd_sc_hd__", ""))
        families.setdefault(family, pairs)
    clauses = [f"{pin_text(pairs)} from {'an' if family[0] in 'aeiou' else 'a'} {family}"
               for family, pairs in families.items()]
    return (f"Each kit cell of !A & B ({kit_names(list(maps))}) is then tried as gdi_f1_1 "
            "in one pin order only, because G and P are not interchangeable. Its nets move "
            "to the pins of gdi_f1_1 by name, " + ", and ".join(clauses) + ". ")


def arc_rows(check):
    return [[arc["instance"], arc["cell"].replace("sky130_fd_sc_hd__", ""),
             f"{arc['from_pin']} to {arc['to_pin']}", arc["edge"], ps(arc["slew_ns"]),
             f"{arc['load_pf'] * 1000:.2f}", ps(arc["reported_ns"]), ps(arc["table_ns"])]
            for arc in check["arcs"]]


def write(results, command, commit, sdc):
    """The block report as reStructuredText lines; sdc holds the figures of constraints()."""
    kit, lib = results["kit"], results["lib"]
    swap = lib["swap"]
    lines = [".. Written by ibsplitvt block (ibsplitvt/block/document.py); do not edit", ""]
    lines += ["=" * 12, "CRC-16 block", "=" * 12, ""]
    lines += paragraph(
        "The CRC-16 block folds one 16-bit word, or the first byte of one, into a "
        "CRC-16-CCITT each cycle (polynomial 0x1021, initial value 0xFFFF, most significant "
        "bit first, no reflection and no final XOR). It is built twice on the sky130hd "
        "platform of OpenROAD-flow-scripts, with the same RTL, constraints and flow "
        "settings. The all-kit build uses sky130_fd_sc_hd cells only. The library build "
        "also runs the swap step, which puts library cells in place of kit cells where the "
        "worst setup path at tt and at ss gets no slower.")
    lines += paragraph(
        f"Every figure below was made by ``{command}`` at commit {commit}. Timing is from "
        "OpenSTA on the routed database with the parasitics that the flow extracted "
        "(6_final.spef, read at both corners), with propagated clocks. The corners are "
        "tt (" + CORNERS[0][1] + ") and ss (" + CORNERS[1][1] + "), each with the kit's "
        "Liberty of that corner and the library's own.")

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
        "input delay where the path starts at an input.")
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
    for build, label in BUILD_LABELS:
        for corner, _ in CORNERS:
            path = results[build]["timing"]["corners"][corner]["setup"]
            lines += paragraph(f"Critical path of the {label} build at {corner}: "
                               f"{critical_path(path)}.")

    lines += heading("Hold")
    lines += paragraph(
        "Hold is reported on the routed database, after clock-tree synthesis, with "
        "propagated clocks. The fast corner is not characterised yet, so hold at a fast "
        "corner is not checked.")
    lines += table(["Build", "Corner", "Arrival (ps)", "Slack (ps)", "Start", "End"],
                   path_rows(results, "hold"))

    lines += heading("Swap step")
    mux_sentence = (
        f"Each mux2 ({kit_names(flow.MUX2)}) is then tried as tgmux2_1 in its own pin order "
        "only, because exchanging A0 and A1 would invert the select. ")
    gdi_text = gdi_sentence(flow.GDI_PINS)
    lines += paragraph(
        "The swap step reads the synthesised netlist with the Liberty of both corners, "
        "without parasitics, and first keeps a report of the worst tt paths "
        "(build/block/crc16/lib/swap/worst_tt.rpt). Each NAND2 candidate "
        "(sky130_fd_sc_hd__nand2_1) becomes sg1_nand2_1, tried once, in order of the worst "
        "tt slack through it, in its own pin order and then with A and B exchanged. The "
        "XOR with the worst tt slack (sky130_fd_sc_hd__xor2_1) becomes an island of four "
        "sg2_nand2_1, with kit nets driving both members of each input pair, and either "
        "output member driving the kit net. Each remaining xor2_1 is then tried as "
        "ptl_xor2_1 in the same way as the NAND2s. " + mux_sentence + gdi_text +
        "A swap is kept only where the worst "
        "setup path at tt and at ss gets no slower. A library cell that no swap keeps is "
        "placed once, at the candidate with the most slack where its own path keeps "
        "positive slack, and the island is placed before the XOR swaps so that an xor2_1 "
        "is left for it. Kept instances are marked dont_touch.")
    lines += paragraph(
        "The RTL keeps the half-word select of bit 10 in a module of its own "
        "(crc16_mux2, instance select10), because synthesis would otherwise fold every "
        "select into the CRC logic and leave no mux2 for tgmux2_1. Its cell is named "
        "after the instance (select10/...).")
    mask = next((item for item in swap["candidates"] if item["instance"].startswith("mask3/")),
                None)
    if mask:
        lines += paragraph(
            "The RTL also keeps bit 3 of the data, masked while half is asserted, in a module "
            "of its own (crc16_mask, instance mask3), so that gdi_f1_1 has a candidate off "
            "the critical path. The mask leaves the CRC unchanged, because the low byte is "
            "not used while half is asserted. Synthesis maps it to "
            f"{mask['master'].replace('sky130_fd_sc_hd__', '')}.")
    lines += paragraph("The columns give the worst path delay (ps) of the whole block before "
                       "and after each candidate.")
    lines += table(["Instance", "Kit cell", "Library cell", "Kind", "tt before > after",
                    "ss before > after", "Outcome", "Note"], candidate_rows(swap))
    kept = ", ".join(f"{item['instance']} ({item['cell']})" for item in swap["kept"])
    lines += paragraph(f"Library instances kept: {kept}.")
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

    check = swap["pathcheck"]
    lines += heading("Liberty cross-check")
    lines += paragraph(
        "The worst tt path through the first kept sg1_nand2_1 of the swapped netlist was "
        "taken from OpenSTA with each pin's slew and load. Each cell arc was then looked up "
        "again in the Liberty tables by ibsplitvt/block/pathcheck.py, bilinear in input "
        "slew and load, from the timing groups whose sense fits the arc's input and output "
        "edges (the larger where several fit). The sums are compared below.")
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

    lines += heading("Stage times")
    lines += paragraph(f"Wall-clock seconds of each stage, with both builds running side by "
                       f"side on {results['jobs']} cores.")
    rows = []
    for stage in STAGES:
        rows.append([stage] + [f"{results[build]['times'][stage]:.0f}"
                               if stage in results[build]["times"] else "-"
                               for build, _ in BUILD_LABELS])
    lines += table(["Stage", "All-kit (s)", "Library (s)"], rows)
    return lines
