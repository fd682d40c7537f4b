"""ngspice decks for characterisation"""

from dataclasses import dataclass, field

from .logic import tag

# Index 1 of every table: input slew (20% to 80%), ns
SLEWS = (0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5)
LEAST_LOAD = 0.0005
POINTS = 7

# Datasheet points: 50 ps input slew and three fixed loads, pF
DATASHEET_SLEW = 0.05
DATASHEET_LOADS = (0.001, 0.005, 0.02)

# The load and input slew that the routed CRC-16 block gives its XOR and mux outputs
BLOCK_SLEW = 0.15
BLOCK_LOAD = 0.015

# Kit cell of the first driven session; the second takes the weakest kit output (drivers.py)
DRIVER = "sky130_fd_sc_hd__inv_2"
DRIVER_SUPPLY = "vdrive"
POWER = ("VGND", "VNB", "VPB", "VPWR")

START = 20e-12
STEP = 1e-12
GMINS = (1e-15, 1e-16)

# An edge's run stops once every output has passed its far slew threshold and SETTLE_SLEWS
# of its own slews more, and then once the supply current has fallen under SETTLE_SHARE of
# its peak, read every SETTLE_STEP at most SETTLE_COUNT times, so that the energy takes in
# inner nodes that switch after the output. It never stops within LEAST_WIDE of the end of
# its input ramp, and gives up at STOP_LIMIT times the window of the drive estimate.
SETTLE_SLEWS = 3
SETTLE_SHARE = 1e-3
SETTLE_STEP = 20e-12
SETTLE_COUNT = 50
LEAST_WIDE = 10e-12
STOP_LIMIT = 4
SUPPLIES = ("vvpwr", "vvpb")

# Window of a run with open outputs, and the unit of STOP_LIMIT: two ramps plus six time
# constants of the output. Until the drive probe has measured the cell's own drive, the
# resistance is that of a 0.42 um HVT pfet at tt, doubled at ss and 1.6 V.
DRIVE_OHMS = {"tt": 30e3, "ss": 60e3}
SELF_LOAD = 3e-15
LEAST_WINDOW = 0.3e-9
TIME_CONSTANTS = 6


def loads(max_capacitance):
    """Index 2: geometric from 0.5 fF to the cell's max_capacitance, pF."""
    ratio = (max_capacitance / LEAST_LOAD) ** (1 / (POINTS - 1))
    values = [LEAST_LOAD * ratio ** index for index in range(POINTS)]
    values[-1] = max_capacitance
    return tuple(round(value, 10) for value in values)


def window(slew_ns, load_pf, process, stretch=1, ohms=None):
    ramp = slew_ns * 1e-9 / 0.6
    if ohms is None:
        ohms = DRIVE_OHMS.get(process, DRIVE_OHMS["ss"])
    settle = TIME_CONSTANTS * ohms * (load_pf * 1e-12 + SELF_LOAD)
    return stretch * max(LEAST_WINDOW, 2 * ramp + settle)


@dataclass(frozen=True)
class Driver:
    """A kit cell that drives every input group of a driven point: the ramp feeds its input
    related, its output drives the group, and its other inputs are held at the levels of
    held, ((pin, 0 or 1), ...). role names its session and the prefix of its points, and
    kohm is the slope by which the cell was chosen, where it was."""
    name: str
    related: str
    output: str
    held: tuple = ()
    inverting: bool = True
    netlist: str = None
    role: str = "driven"
    kohm: float = None

    @property
    def pins(self):
        return {self.related, self.output, *(pin for pin, _ in self.held), *POWER}

    def description(self):
        """What a result records of its driver."""
        return {"cell": self.name, "pin": self.output, "related": self.related,
                "held": dict(self.held), "inverting": self.inverting, "kohm": self.kohm}


def inv2(netlist=None):
    """The kit's inv_2, the driver of every cell's driven table."""
    return Driver(DRIVER, "A", "Y", netlist=netlist)


@dataclass
class Point:
    """A group's rising edge and its falling edge, each a transient of its own from the
    operating point of the state before it.

    A point with outputs that switch stops each run where its output has settled. With
    wides, each run goes on for that time after its input ramp instead, as a point with open
    outputs does for the window of the drive estimate."""
    key: str
    group: int
    side: tuple
    slew: float
    load: float
    stretch: int = 1
    open_outputs: bool = False
    ohms: float = None
    wides: tuple = None
    driven: bool = False

    @property
    def raised(self):
        """The side state with the switching group high."""
        return self.side[:self.group] + (1,) + self.side[self.group + 1:]

    @property
    def stopping(self):
        """True where each run stops itself once its outputs have settled."""
        return not self.open_outputs and self.wides is None

    def stops(self, process):
        """The input ramp, and the time at which the rising and the falling edge's run end,
        or at which a run that stops itself gives up."""
        ramp = self.slew * 1e-9 / 0.6
        if self.wides is None:
            wide = window(self.slew, 0 if self.open_outputs else self.load, process,
                          self.stretch, self.ohms)
            wides = (wide * (STOP_LIMIT if self.stopping else 1),) * 2
        else:
            wides = tuple(self.stretch * wide for wide in self.wides)
        return ramp, tuple(START + ramp + wide for wide in wides)


@dataclass
class Session:
    """One ngspice process: a cell at a corner, with its points and leakage states."""
    cell: object
    corner: dict
    netlist: str
    models: str
    points: list = field(default_factory=list)
    leakage: bool = False
    retried: int = 0
    driver: Driver = None

    @property
    def driven(self):
        """True for a session whose inputs are driven through its driver cell; every one of
        its points must be driven, and no other session's may be."""
        return self.driver is not None


def statements(text):
    """SPICE statements with continuation lines joined and comments and blank lines dropped."""
    joined = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise ValueError("a continuation line with nothing to continue")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def ports(netlist_text, cell):
    """Port order of a cell's .subckt statement in an extracted netlist."""
    for line in statements(netlist_text):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise ValueError(f"no .subckt {cell} in the extracted netlist")


def source(pin):
    return "v" + pin.lower()


def driving(cell, driven):
    """The pins that a source sets: every input, or the first pin of each group where a
    driver feeds the whole group."""
    return [group[0] for group in cell.groups] if driven else cell.inputs


def drive_node(pin):
    """The node between a pin's source and its driver."""
    return f"{pin}_DRIVE"


def header(session, port_order, driver_ports=None):
    cell, corner = session.cell, session.corner
    vdd = corner["vdd"]
    lines = [f"* ibsplitvt char: {cell.name} at {corner['name']}",
             f".lib \"{session.models}\" {corner['process']}",
             f".include \"{session.netlist}\""]
    if session.driven:
        lines.append(f".include \"{session.driver.netlist}\"")
    lines += [f".temp {corner['temp']}",
              f".param vdd={vdd} slew=50p tr={{slew/0.6}} cload=1f",
              f".param t1={START}"]
    pins = driving(cell, session.driven)
    for pin in pins:
        lines.append(f".param lo_{pin.lower()}=0 hi_{pin.lower()}=0")
    lines += [f"vvpwr VPWR 0 {vdd}", f"vvpb VPB 0 {vdd}", "vvgnd VGND 0 0", "vvnb VNB 0 0"]
    for pin in pins:
        low, high = f"{{lo_{pin.lower()}}}", f"{{hi_{pin.lower()}}}"
        node = drive_node(pin) if session.driven else pin
        lines.append(f"{source(pin)} {node} 0 PWL(0 {low} {{t1}} {low} {{t1+tr}} {high})")
    if not session.driven:
        lines.append(f"xdut {' '.join(port_order)} {cell.name}")
    else:
        lines += driver_lines(cell, port_order, session.driver, driver_ports, vdd)
    for output in cell.outputs:
        lines.append(f"cl_{output.lower()} {output} 0 {{cload}}")
    return lines


def driver_lines(cell, port_order, driver, driver_ports, vdd):
    """One driver for each input group, on a supply of its own so that the cell's supply
    charge stays its own, with both members of a pair on the driver's output. The driver's
    held inputs sit on that supply or on ground."""
    if not driver_ports or set(driver_ports) != driver.pins:
        raise ValueError(f"the driver {driver.name} has ports {driver_ports}, not "
                         f"{sorted(driver.pins)}")
    supply = DRIVER_SUPPLY.upper()
    lines = [f"v{DRIVER_SUPPLY} {supply} 0 {vdd}"]
    held = {pin: supply if level else "0" for pin, level in driver.held}
    net = {}
    for group in cell.groups:
        first = group[0]
        nets = {driver.related: drive_node(first), driver.output: first, "VGND": "0",
                "VNB": "0", "VPB": supply, "VPWR": supply, **held}
        lines.append(f"xdrive_{first.lower()} {' '.join(nets[port] for port in driver_ports)} "
                     f"{driver.name}")
        net.update({pin: first for pin in group})
    lines.append(f"xdut {' '.join(net.get(port, port) for port in port_order)} {cell.name}")
    return lines


def levels(session, values):
    """alterparam lines that set each pin's low and high level."""
    vdd = session.corner["vdd"]
    lines = []
    for pin, (low, high) in values.items():
        lines.append(f"alterparam lo_{pin.lower()} = {low * vdd}")
        lines.append(f"alterparam hi_{pin.lower()} = {high * vdd}")
    return lines


def point_lines(session, point):
    """Control lines of a point's two runs, each with the echo of its measurements."""
    cell, vdd, process = session.cell, session.corner["vdd"], session.corner["process"]
    ramp, stops = point.stops(process)
    group = cell.groups[point.group]
    trigger = group[0]
    load = 0 if point.open_outputs else point.load * 1e-12
    middle, low, high = vdd / 2, 0.2 * vdd, 0.8 * vdd

    if point.driven != session.driven:
        raise ValueError(f"point {point.key} is {'' if point.driven else 'not '}driven, and "
                         f"its session is {'' if session.driven else 'not '}")

    lines = []
    for half, edge_in, stop in (("1", "rise", stops[0]), ("2", "fall", stops[1])):
        values = {}
        for index, (pins, value) in enumerate(zip(cell.groups, point.side)):
            for pin in pins:
                if index != point.group:
                    values[pin] = (value, value)
                else:
                    values[pin] = (0, 1) if half == "1" else (1, 0)

        # An inverting driver takes the opposite levels, and its input edge is the trigger
        edge_trigger, node = edge_in, trigger
        if point.driven:
            inverting = session.driver.inverting
            values = {pin: ((1 - values[pin][0], 1 - values[pin][1]) if inverting
                            else values[pin]) for pin in driving(cell, True)}
            node = drive_node(trigger)
            if inverting:
                edge_trigger = "fall" if edge_in == "rise" else "rise"
        lines += [f"alterparam slew = {point.slew * 1e-9:.6e}",
                  f"alterparam cload = {load:.6e}"]
        lines += levels(session, values)
        lines.append("reset")

        # Each switching output's edge, with its far slew threshold
        edges = {}
        if not point.open_outputs:
            for output in cell.outputs:
                before, after = cell.value(output, point.side), cell.value(output, point.raised)
                if before != after:
                    rises = (after if half == "1" else before) == 1
                    edges[output] = ("rise", low, high) if rises else ("fall", high, low)

        if point.stopping and edges:
            lines += [f"stop when v({output}) {'>' if edge == 'rise' else '<'} {far}"
                      for output, (edge, _, far) in edges.items()]
            lines.append(f"tran {STEP:.0e} {stop:.6e} 0 {STEP:.0e}")
            lines += stopping(edges, START + ramp + LEAST_WIDE)
        else:
            lines.append(f"tran {STEP:.0e} {stop:.6e} 0 {STEP:.0e}")
        names = []

        def meas(name, text):
            lines.append(f"meas tran {name} {text}")
            names.append(name)

        def let(name, text):
            lines.append(f"let {name} = {text}")
            names.append(name)

        # Supply charge and input charge over the whole run, and the time it ended
        for supply in SUPPLIES:
            meas(f"q{half}_{supply}", f"integ i({supply})")
        if not point.driven:
            for pin in group:
                meas(f"q{half}_{source(pin)}", f"integ i({source(pin)})")
        let(f"e{half}", "time[length(time) - 1]")

        # The driver's own delay and the slew that it gives the pin
        if point.driven:
            first, last = (low, high) if edge_in == "rise" else (high, low)
            meas(f"r{half}", f"trig v({node}) val={middle} {edge_trigger}=1 "
                             f"targ v({trigger}) val={middle} {edge_in}=1")
            meas(f"w{half}", f"trig v({trigger}) val={first} {edge_in}=1 "
                             f"targ v({trigger}) val={last} {edge_in}=1")
            let(f"k{half}", f"v({trigger})[0]")
            let(f"l{half}", f"v({trigger})[length(time) - 1]")

        # Output levels before and after, and each edge's delay from the trigger and slew
        for output in cell.outputs:
            key = output.lower()
            let(f"b{half}_{key}", f"v({output})[0]")
            let(f"v{half}_{key}", f"v({output})[length(time) - 1]")
            if output not in edges:
                continue
            edge, first, last = edges[output]
            meas(f"d{half}_{key}", f"trig v({node}) val={middle} {edge_trigger}=1 "
                                   f"targ v({output}) val={middle} {edge}=1")
            meas(f"s{half}_{key}", f"trig v({output}) val={first} {edge}=1 "
                                   f"targ v({output}) val={last} {edge}=1")

        fields = " ".join(f"{name}=$&{name}" for name in names)
        lines += [f"echo \"point {point.key} {fields}\" >> measured.txt", "destroy all"]
    return lines


def stopping(edges, least):
    """Control lines that resume a paused run until every output has passed its far slew
    threshold, SETTLE_SLEWS of its slews have followed, and the supply current has settled."""
    lines = []

    # Resume until every output is past its far threshold, in whichever order they pass
    for output, (edge, _, far) in edges.items():
        lines += ["let last = length(time) - 1",
                  f"if v({output})[last] {'<=' if edge == 'rise' else '>='} {far}",
                  "delete all",
                  f"stop when v({output}) {'>' if edge == 'rise' else '<'} {far}",
                  "resume",
                  "end"]
    lines.append("delete all")

    # Then run on for SETTLE_SLEWS of each output's slew after it passed
    lines.append(f"let settle_end = {least:.6e}")
    for output, (edge, first, far) in edges.items():
        lines += [f"meas tran settle_slew trig v({output}) val={first} {edge}=1 "
                  f"targ v({output}) val={far} {edge}=1",
                  f"meas tran settle_far when v({output})={far} {edge}=1",
                  f"let settle_later = settle_far + {SETTLE_SLEWS} * settle_slew",
                  "if settle_later > settle_end",
                  "let settle_end = settle_later",
                  "end"]
    lines += ["if settle_end > time[length(time) - 1]",
              "stop when time > $&settle_end",
              "resume",
              "delete all",
              "end"]

    # and until the supply current has settled
    current = " + ".join(f"i({supply})" for supply in SUPPLIES)
    lines += [f"let settle_peak = vecmax(abs({current}))",
              "let settle_count = 0",
              f"while settle_count < {SETTLE_COUNT}",
              "let last = length(time) - 1",
              f"if abs({current.replace(')', ')[last]')}) < {SETTLE_SHARE} * settle_peak",
              "break",
              "end",
              f"let settle_next = time[last] + {SETTLE_STEP:.6e}",
              "stop when time > $&settle_next",
              "resume",
              "delete all",
              "let settle_count = settle_count + 1",
              "end"]
    return lines


def leakage_lines(session):
    """One operating point for every state and gmin, with the power drawn from every source."""
    cell, vdd = session.cell, session.corner["vdd"]
    lines = []
    for gmin in GMINS:
        for state in cell.states():
            values = {pin: (value, value) for pin, value in cell.pins(state).items()}
            lines += levels(session, values)

            # Set gmin after the reset, which restores the deck's options
            lines += ["alterparam cload = 0", "reset", f"option gmin={gmin:.0e}", "op"]
            terms = [f"{vdd}*i(vvpwr)", f"{vdd}*i(vvpb)"]
            terms += [f"{value * vdd}*i({source(pin)})" for pin, value in
                      cell.pins(state).items() if value]
            lines.append(f"let leak = -({' + '.join(terms)})")
            lines += [f"echo \"leakage {tag(state)} {gmin:.0e} leak=$&leak\" >> measured.txt",
                      "destroy all"]
    return lines


def write(session, netlist_text, driver_text=None):
    port_order = ports(netlist_text, session.cell.name)
    driver_ports = None
    if session.driven:
        if driver_text is None:
            raise ValueError(f"a driven session of {session.cell.name} has no driver netlist")
        driver_ports = ports(driver_text, session.driver.name)
        if session.leakage:
            raise ValueError(f"a driven session of {session.cell.name} can't take leakage")
    lines = header(session, port_order, driver_ports)
    lines += [".control", "set noaskquit"]
    for point in session.points:
        lines += point_lines(session, point)
    if session.leakage:
        lines += leakage_lines(session)
    lines += ["echo \"done\" >> measured.txt", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"
