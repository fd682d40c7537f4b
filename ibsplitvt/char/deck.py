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

START = 0.1e-9
STEP = 1e-12
GMINS = (1e-15, 1e-16)

# Settling window after each edge: two ramps plus six time constants of the output.
# Until a probe has measured the cell's own drive, the resistance is that of a 0.42 um
# HVT pfet at tt, doubled at ss and 1.6 V.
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


@dataclass
class Point:
    """One transient: a group ramps up, settles, ramps down and settles."""
    key: str
    group: int
    side: tuple
    slew: float
    load: float
    stretch: int = 1
    open_outputs: bool = False
    ohms: float = None

    @property
    def raised(self):
        """The side state with the switching group high."""
        return self.side[:self.group] + (1,) + self.side[self.group + 1:]

    def times(self, process):
        ramp = self.slew * 1e-9 / 0.6
        wide = window(self.slew, 0 if self.open_outputs else self.load, process, self.stretch,
                      self.ohms)
        second = START + ramp + wide
        return ramp, wide, second, second + ramp + wide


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


def header(session, port_order):
    cell, corner = session.cell, session.corner
    vdd = corner["vdd"]
    lines = [f"* ibsplitvt char: {cell.name} at {corner['name']}",
             f".lib \"{session.models}\" {corner['process']}",
             f".include \"{session.netlist}\"",
             f".temp {corner['temp']}",
             f".param vdd={vdd} slew=50p tr={{slew/0.6}} wide=1n cload=1f",
             f".param t1={START} t2={{t1+tr+wide}}"]
    for pin in cell.inputs:
        lines.append(f".param lo_{pin.lower()}=0 hi_{pin.lower()}=0")
    lines += [f"vvpwr VPWR 0 {vdd}", f"vvpb VPB 0 {vdd}", "vvgnd VGND 0 0", "vvnb VNB 0 0"]
    for pin in cell.inputs:
        low, high = f"{{lo_{pin.lower()}}}", f"{{hi_{pin.lower()}}}"
        lines.append(f"{source(pin)} {pin} 0 PWL(0 {low} {{t1}} {low} {{t1+tr}} {high} "
                     f"{{t2}} {high} {{t2+tr}} {low})")
    lines.append(f"xdut {' '.join(port_order)} {cell.name}")
    for output in cell.outputs:
        lines.append(f"cl_{output.lower()} {output} 0 {{cload}}")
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
    """Control lines of one transient and the echo of its measurements."""
    cell, vdd, process = session.cell, session.corner["vdd"], session.corner["process"]
    ramp, wide, second, stop = point.times(process)
    group = cell.groups[point.group]
    trigger = group[0]
    values = {}
    for index, (pins, value) in enumerate(zip(cell.groups, point.side)):
        for pin in pins:
            values[pin] = (0, 1) if index == point.group else (value, value)
    load = 0 if point.open_outputs else point.load * 1e-12

    lines = [f"alterparam slew = {point.slew * 1e-9:.6e}",
             f"alterparam wide = {wide:.6e}",
             f"alterparam cload = {load:.6e}"]
    lines += levels(session, values)
    lines += ["reset", f"tran {STEP:.0e} {stop:.6e} 0 {STEP:.0e}"]

    middle, low, high = vdd / 2, 0.2 * vdd, 0.8 * vdd
    names = []

    def meas(name, text):
        lines.append(f"meas tran {name} {text}")
        names.append(name)

    # Supply charge and input charge in each half
    for half, start, end in (("1", 0, second), ("2", second, stop)):
        for supply in ("vvpwr", "vvpb"):
            meas(f"q{half}_{supply}", f"integ i({supply}) from={start:.6e} to={end:.6e}")
        for pin in group:
            meas(f"q{half}_{source(pin)}", f"integ i({source(pin)}) from={start:.6e} to={end:.6e}")

    # Output edges: delay from the trigger's 50%, 20-80 slew, and the level it settles at
    for output in cell.outputs:
        key = output.lower()
        before, after = cell.value(output, point.side), cell.value(output, point.raised)
        meas(f"v1_{key}", f"find v({output}) at={second:.6e}")
        meas(f"v2_{key}", f"find v({output}) at={stop - 2 * STEP:.6e}")
        if before == after or point.open_outputs:
            continue
        for half, edge_in, start in (("1", "rise", 0), ("2", "fall", second)):
            out_rises = (after if half == "1" else before) == 1
            edge = "rise" if out_rises else "fall"
            first, last = (low, high) if out_rises else (high, low)
            meas(f"d{half}_{key}", f"trig v({trigger}) val={middle} {edge_in}=1 td={start:.6e} "
                                   f"targ v({output}) val={middle} {edge}=1 td={start:.6e}")
            meas(f"s{half}_{key}", f"trig v({output}) val={first} {edge}=1 td={start:.6e} "
                                  f"targ v({output}) val={last} {edge}=1 td={start:.6e}")

    fields = " ".join(f"{name}=$&{name}" for name in names)
    lines += [f"echo \"point {point.key} {fields}\" >> measured.txt", "destroy all"]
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


def write(session, netlist_text):
    port_order = ports(netlist_text, session.cell.name)
    lines = header(session, port_order)
    lines += [".control", "set noaskquit"]
    for point in session.points:
        lines += point_lines(session, point)
    if session.leakage:
        lines += leakage_lines(session)
    lines += ["echo \"done\" >> measured.txt", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"
