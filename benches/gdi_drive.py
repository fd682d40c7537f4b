"""GDI drive bench"""

import sys
from dataclasses import dataclass
from pathlib import Path

# Put this tree first on the path, so that a fault copy imports its own sources
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ibsplitvt.char import weakest  # noqa: E402
from ibsplitvt.char.bench import (BenchError, corner_from_environment, environment,  # noqa: E402
                                  simulate, subcircuit_span)

# Reached by the tests only
from ibsplitvt.char.bench import readings  # noqa: E402, F401

CELL = "gdi_f1_1"
KIT_SPICE = Path("sky130A") / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
LOAD_F = 5e-15

# Driver input ramp (20% to 80%)
SLEW_S = 50e-12
START_S = 1e-9

# Sample 20 ns after each edge, although the driver settles in 2 ns. A node moved only by
# subthreshold current (N after P falls) holds the supply current 30 pA over leakage at 4 ns
# and under 1 pA over it at 19 ns.
SETTLE_S = 20e-9
WINDOW_S = 2e-9
PERIOD_S = SETTLE_S + 1e-9
MAX_STEP_S = 20e-12

# Edge sequence (switched input, G, P), reaching each state from both inputs
EDGES = (("P", 0, 1), ("G", 1, 1), ("P", 1, 0), ("G", 0, 0),
         ("G", 1, 0), ("P", 1, 1), ("G", 0, 1), ("P", 0, 0))

# Cell pin nets before the copy suffix
CELL_NETS = {"g": "g", "p": "p", "vgnd": "vgnd", "vnb": "vgnd", "vpb": "vpwr", "vpwr": "vpwr",
             "y": "y"}
DRIVER_SUPPLIES = {"vgnd": "0", "vnb": "0", "vpb": "vdrive", "vpwr": "vdrive"}

@dataclass(frozen=True)
class Sample:
    copy: int
    edge: int
    g: int
    p: int
    p_v: float
    y_v: float
    current_a: float

    @property
    def y(self):
        return int(not self.g and self.p)


@dataclass(frozen=True)
class Driver:
    name: str
    output: str
    related: str
    kohm: float
    states: tuple
    ports: tuple
    text: str


# Netlists

def subcircuit(text, name, where):
    """The lines and ports of the one .subckt name in a netlist."""
    lines, start, end = subcircuit_span(text, name, where)
    return lines[start:end + 1], tuple(lines[start].split()[2:])


def cell_ports(text, where):
    _, ports = subcircuit(text, CELL, where)
    unknown = [port for port in ports if port.lower() not in CELL_NETS]
    if unknown or len({port.lower() for port in ports}) != len(CELL_NETS):
        raise BenchError(f"{CELL} in {where} has ports {' '.join(ports)}, not G P VGND VNB VPB VPWR Y")
    return ports


def kit_driver(pdk_root=None, flow_home=None):
    """The weakest kit output, with its netlist from the kit's SPICE."""
    try:
        output = weakest.kit_weakest(pdk_root, flow_home)
    except weakest.WeakestError as error:
        raise BenchError(f"no driver: {error}") from None
    if not output.held:
        raise BenchError(f"{output.cell} {output.pin} has no sensitising state from "
                         f"{output.related} in its function, so it can't be held")
    path = Path(pdk_root or environment("PDK_ROOT")) / KIT_SPICE
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"can't read {path}: {error.strerror}") from None
    lines, ports = subcircuit(text, output.cell, str(path))
    return driver_of(output, lines, ports)


def driver_of(output, lines, ports):
    inputs = {output.related} | {pin for state in output.held for pin in state}
    known = {pin.lower() for pin in inputs | {output.pin}} | set(DRIVER_SUPPLIES)
    unknown = [port for port in ports if port.lower() not in known]
    if unknown or output.pin not in ports or not inputs <= set(ports):
        raise BenchError(f"{output.cell} has ports {' '.join(ports)}, which don't match its "
                         f"Liberty pins")
    return Driver(output.cell, output.pin, output.related, output.kohm, output.held, ports,
                  "\n".join(lines) + "\n")


def driver_line(driver, name, state, related_net, output_net, supply):
    nets = []
    for port in driver.ports:
        if port == driver.related:
            nets.append(related_net)
        elif port == driver.output:
            nets.append(output_net)
        elif port in state:
            nets.append(supply if state[port] else "0")
        else:
            nets.append(DRIVER_SUPPLIES[port.lower()].replace("vdrive", supply))
    return f"{name} {' '.join(nets)} {driver.name}"


def cell_line(ports, copy):
    return f"xcell_{copy} {' '.join(f'{CELL_NETS[port.lower()]}_{copy}' for port in ports)} {CELL}"


# Decks

def title(corner, what):
    return f"* {CELL} {what} at {corner.name}, written by benches/gdi_drive.py"


def polarity_deck(corner, driver, driver_path):
    """The driver alone in each state, with its related input at 0 and at VDD."""
    lines = [title(corner, f"driver {driver.name} polarity"),
             f'.include "{corner.header}"', f'.include "{driver_path}"',
             f"Vdrive vdrive 0 {corner.vdd}", "Vrelated related 0 0"]
    for copy, state in enumerate(driver.states):
        lines.append(driver_line(driver, f"xcheck_{copy}", state, "related", f"out_{copy}", "vdrive"))
    lines += [".control", f"dc Vrelated 0 {corner.vdd} {corner.vdd}"]
    for copy in range(len(driver.states)):
        lines.append(f"meas dc low_{copy} find v(out_{copy}) at=0")
        lines.append(f"meas dc high_{copy} find v(out_{copy}) at={corner.vdd}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def inverting(values, vdd, copies):
    """Whether the driver's output falls as its related input rises, in each state alike."""
    found = set()
    for copy in range(copies):
        low, high = values[f"low_{copy}"], values[f"high_{copy}"]
        if low > 0.9 * vdd and high < 0.1 * vdd:
            found.add(True)
        elif low < 0.1 * vdd and high > 0.9 * vdd:
            found.add(False)
        else:
            raise BenchError(f"the driver's output is at {low:.3g} V and {high:.3g} V with its "
                             f"related input low and high in state {copy}, so it does not switch")
    if len(found) != 1:
        raise BenchError("the driver inverts in some states and not in others")
    return found.pop()


def edge_times():
    return [START_S + index * PERIOD_S for index in range(len(EDGES))]


def sample_times():
    return [time + SETTLE_S for time in edge_times()]


def waveform(pin, invert, vdd):
    """PWL at a driver's related input that gives pin its levels of EDGES."""
    ramp = SLEW_S / 0.6
    level = {"G": EDGES[-1][1], "P": EDGES[-1][2]}[pin]
    points = [(0.0, level)]
    for time, (switched, g, p) in zip(edge_times(), EDGES):
        if switched != pin:
            continue
        new = g if pin == "G" else p
        points += [(time, level), (time + ramp, new)]
        level = new
    volts = [(time, (1 - value if invert else value) * vdd) for time, value in points]
    return "PWL(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in volts) + ")"


def drive_deck(corner, driver, driver_path, netlist, ports, invert):
    """Every copy of the cell behind two drivers, one copy for each state of the driver."""
    vdd = corner.vdd
    lines = [title(corner, f"behind {driver.name} {driver.output}"),
             f'.include "{corner.header}"', f'.include "{driver_path}"', f'.include "{netlist}"',
             f"Vg_in g_in 0 {waveform('G', invert, vdd)}",
             f"Vp_in p_in 0 {waveform('P', invert, vdd)}"]
    for copy, state in enumerate(driver.states):
        lines += [f"Vpwr_{copy} vpwr_{copy} 0 {vdd}", f"Vgnd_{copy} vgnd_{copy} 0 0",
                  f"Vdrive_{copy} vdrive_{copy} 0 {vdd}",
                  driver_line(driver, f"xdrive_g_{copy}", state, "g_in", f"g_{copy}", f"vdrive_{copy}"),
                  driver_line(driver, f"xdrive_p_{copy}", state, "p_in", f"p_{copy}", f"vdrive_{copy}"),
                  cell_line(ports, copy), f"Cload_{copy} y_{copy} 0 {LOAD_F:g}"]
    stop = sample_times()[-1] + 0.1e-9
    # Use gear integration. The trapezoidal rule leaves the supply current ringing by about
    # a uA for tens of ns after an edge, far above the leakage
    lines += [".option method=gear", ".control", f"tran 1p {stop:.6g} 0 {MAX_STEP_S:g}"]
    for edge, time in enumerate(sample_times()):
        window = f"from={time - WINDOW_S:.6g} to={time:.6g}"
        for copy in range(len(driver.states)):
            lines += [f"meas tran p_{edge}_{copy} find v(p_{copy}) at={time:.6g}",
                      f"meas tran y_{edge}_{copy} find v(y_{copy}) at={time:.6g}",
                      f"meas tran pwr_{edge}_{copy} avg i(vpwr_{copy}) {window}",
                      f"meas tran gnd_{edge}_{copy} avg i(vgnd_{copy}) {window}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# Readings

def samples_of(values, copies):
    found = []
    for edge, (_, g, p) in enumerate(EDGES):
        for copy in range(copies):
            current = max(abs(values[f"pwr_{edge}_{copy}"]), abs(values[f"gnd_{edge}_{copy}"]))
            found.append(Sample(copy, edge, g, p, values[f"p_{edge}_{copy}"],
                                values[f"y_{edge}_{copy}"], current))
    return found


def figures(samples, vdd):
    """Least high and greatest low of P and Y as shares of VDD, and the greatest current."""
    if not samples:
        raise BenchError("no samples")
    groups = {"p_high": [], "p_low": [], "y_high": [], "y_low": []}
    for sample in samples:
        groups["p_high" if sample.p else "p_low"].append(sample.p_v / vdd)
        groups["y_high" if sample.y else "y_low"].append(sample.y_v / vdd)
    empty = [name for name, values in groups.items() if not values]
    if empty:
        raise BenchError(f"no sample has {empty[0].replace('_', ' ')}")
    return {
        "p_high_share": min(groups["p_high"]),
        "y_high_share": min(groups["y_high"]),
        "p_low_share": max(groups["p_low"]),
        "y_low_share": max(groups["y_low"]),
        "supply_na": max(sample.current_a for sample in samples) * 1e9,
    }


def read_netlist(netlist_path):
    """The absolute path of the netlist and the cell's ports in it."""
    path = Path(netlist_path).resolve()
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"can't read the netlist {path}: {error.strerror}") from None
    return path, cell_ports(text, str(path))


def run(corner, path, ports, driver):
    """Every figure of the bench at one corner."""
    # Write driver netlist
    folder = corner.folder
    folder.mkdir(parents=True, exist_ok=True)
    driver_path = folder / f"{driver.name}.spice"
    driver_path.write_text(f"* Written by benches/gdi_drive.py from the kit's {KIT_SPICE.name}\n"
                           + driver.text)

    # Find driver polarity
    copies = len(driver.states)
    names = [f"{level}_{copy}" for copy in range(copies) for level in ("low", "high")]
    invert = inverting(simulate(folder, "polarity", polarity_deck(corner, driver, driver_path), names),
                       corner.vdd, copies)

    # Step through every state
    names = [f"{what}_{edge}_{copy}" for edge in range(len(EDGES)) for copy in range(copies)
             for what in ("p", "y", "pwr", "gnd")]
    deck = drive_deck(corner, driver, driver_path, path, ports, invert)
    values = simulate(folder, "drive", deck, names)
    return figures(samples_of(values, copies), corner.vdd)


def report(values):
    return [f"{name} = {value:.6g}" for name, value in values.items()]


def main():
    try:
        corner = corner_from_environment()
        path, ports = read_netlist(environment("SIGNOFF_NETLIST"))
        driver = kit_driver()
        print(f"# {CELL} at {corner.name} behind {driver.name} {driver.output} from {driver.related} "
              f"({driver.kohm:.1f} kohm), {len(driver.states)} held states", flush=True)
        values = run(corner, path, ports, driver)
    except BenchError as error:
        print(f"gdi_drive: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"gdi_drive: {error.filename}: {error.strerror}", file=sys.stderr)
        return 1
    print("\n".join(report(values)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
