"""GDI drive bench"""

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

# Import the package from this tree, so that a fault copy reads its own sources
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ibsplitvt.char import weakest  # noqa: E402
from ibsplitvt.char.deck import statements  # noqa: E402
from ibsplitvt.char.measured import MeasureError, number  # noqa: E402

CELL = "gdi_f1_1"
KIT_SPICE = Path("sky130A") / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
SPICEINIT = "set num_threads=1\n"
TIMEOUT_S = 600
LOAD_F = 5e-15

# Ideal ramp at the driver's input, 50 ps from 20% to 80%
SLEW_S = 50e-12
START_S = 1e-9

# Wait 20 ns after each edge. The driver's output settles within 2 ns, but a node that only
# subthreshold current moves (N after P falls) keeps the supply current 30 pA above its
# leakage 4 ns after the edge, and less than 1 pA above it after 19 ns. The current is
# averaged over the last 2 ns.
SETTLE_S = 20e-9
WINDOW_S = 2e-9
PERIOD_S = SETTLE_S + 1e-9
MAX_STEP_S = 20e-12

# Edges in order, each as (input that switches, G and P after it), so that every state is
# reached from an edge of either input, in both directions
EDGES = (("P", 0, 1), ("G", 1, 1), ("P", 1, 0), ("G", 0, 0),
         ("G", 1, 0), ("P", 1, 1), ("G", 0, 1), ("P", 0, 0))

# Top-level net of each cell pin, before the copy's suffix
CELL_NETS = {"g": "g", "p": "p", "vgnd": "vgnd", "vnb": "vgnd", "vpb": "vpwr", "vpwr": "vpwr",
             "y": "y"}
DRIVER_SUPPLIES = {"vgnd": "0", "vnb": "0", "vpb": "vdrive", "vpwr": "vdrive"}

LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


class BenchError(Exception):
    """A netlist, run or reading that gives no figure."""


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


# Environment

@dataclass
class Corner:
    name: str
    vdd: float
    header: Path
    folder: Path


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def corner_from_environment():
    name = environment("SIGNOFF_CORNER")
    text = environment("SIGNOFF_VDD")
    try:
        vdd = float(text)
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is {text!r}, not a number") from None
    header = Path(environment("SIGNOFF_HEADER"))
    if not header.is_file():
        raise BenchError(f"no header {header}")
    return Corner(name, vdd, header, Path(environment("SIGNOFF_DIR")))


# Netlists

def subcircuit(text, name, where):
    """The lines and ports of the one .subckt name in a netlist."""
    try:
        lines = statements(text)
    except ValueError as error:
        raise BenchError(f"{where} is garbled: {error}") from None
    starts = [index for index, line in enumerate(lines)
              if line.split()[0].lower() == ".subckt" and len(line.split()) > 1
              and line.split()[1] == name]
    if len(starts) != 1:
        raise BenchError(f"{where} holds {len(starts)} .subckt {name}, not one")
    start = starts[0]
    ends = [index for index in range(start + 1, len(lines))
            if lines[index].split()[0].lower() == ".ends"]
    if not ends:
        raise BenchError(f".subckt {name} in {where} has no .ends")
    return lines[start:ends[0] + 1], tuple(lines[start].split()[2:])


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
    # Integrate with gear, because the trapezoidal rule leaves the supply current ringing by
    # about a uA for tens of ns after an edge, far above the leakage being measured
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


# Runs and readings

def readings(text, names, where):
    """The named 'name = number' values of an ngspice log."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match and match[1].lower() in names:
            found.setdefault(match[1].lower(), set()).add(match[2])
    values = {}
    for name in names:
        texts = found.get(name)
        if not texts:
            raise BenchError(f"{where}: ngspice printed no {name}")
        if len(texts) > 1:
            raise BenchError(f"{where}: {name} was printed with {len(texts)} different values")
        try:
            values[name] = number(texts.pop(), f"{where}: {name}")
        except MeasureError as error:
            raise BenchError(str(error)) from None
    return values


def simulate(folder, name, deck, names):
    """Run one deck in its own folder, and read the named values."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(deck)
    log = folder / f"{name}.log"
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=TIMEOUT_S, stdin=subprocess.DEVNULL,
                                env=dict(os.environ, OMP_NUM_THREADS="1"))
    except FileNotFoundError:
        raise BenchError("ngspice is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice ran past {TIMEOUT_S} s") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited {result.returncode} (see {log})")
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if re.match(r"\s*error", line, re.I)]
    if errors:
        raise BenchError(f"{name}: ngspice reported {errors[0].strip()!r} (see {log})")
    return readings(result.stdout, names, f"{name} (see {log})")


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
    # Write the driver's netlist
    folder = corner.folder
    folder.mkdir(parents=True, exist_ok=True)
    driver_path = folder / f"{driver.name}.spice"
    driver_path.write_text(f"* Written by benches/gdi_drive.py from the kit's {KIT_SPICE.name}\n"
                           + driver.text)

    # Find the driver's polarity
    copies = len(driver.states)
    names = [f"{level}_{copy}" for copy in range(copies) for level in ("low", "high")]
    invert = inverting(simulate(folder, "polarity", polarity_deck(corner, driver, driver_path), names),
                       corner.vdd, copies)

    # Step the cell through its states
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
