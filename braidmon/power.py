"""Counter supply current from OpenSTA report_power, with the activity of the co-simulated counter."""

import os
import re
import subprocess
from pathlib import Path
from typing import NamedTuple

from braidmon import ExtractionError

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "counter" / "braidmon_counter_syn.v"
DESIGN = "braidmon_counter"
VCD_NAME = "counter.vcd"
SCOPE = ("braidmon_counter_cosim", "counter")

# OpenSTA takes a clock pin's activity from its clock, not from the VCD, so each clock is
# given the mean period that the VCD shows in the window
CLOCKS = ("clk_ref", "ctr_clk")

# Yosys recodes the state machine one-hot, so the RTL state bits are not the netlist's.
RECODED = {"state"}

TIME_UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
LIBERTY_NAME = re.compile(r"sg13g2_stdcell_(?P<process>[a-z]+)_(?P<volts>\d+)p(?P<fraction>\d+)V_"
                          r"(?P<temp>m?\d+)C\.lib")
STA_TIMEOUT = 600


# VCD

class Var(NamedTuple):
    scope: tuple
    kind: str
    width: int
    ident: str
    name: str
    msb: int
    lsb: int

    def bits(self):
        """Bit names from the leftmost character of a value to the rightmost."""
        if self.width == 1 and self.msb is None:
            return [self.name]
        step = -1 if self.msb >= self.lsb else 1
        return [f"{self.name}[{self.msb + step * k}]" for k in range(self.width)]


class Vcd(NamedTuple):
    tick: float
    timescale: str
    variables: list
    changes: dict
    end: int


def _range(text):
    found = re.fullmatch(r"\[(-?\d+)(?::(-?\d+))?\]", text)
    if not found:
        raise ExtractionError(f"VCD range {text!r} is not [msb:lsb]")
    msb = int(found[1])
    return msb, int(found[2]) if found[2] is not None else msb


def _widen(value, width):
    """A vector value left-extended as VCD says: with x or z where it starts so, else with 0."""
    value = value.lower()
    if len(value) > width:
        raise ExtractionError(f"VCD value {value!r} is wider than {width} bits")
    fill = value[0] if value[0] in "xz" else "0"
    return fill * (width - len(value)) + value


def read_vcd(text):
    """Header and value changes of a VCD. Changes are {ident: [(time, value)]}, values full width."""
    tokens = text.split()
    scope = []
    variables = []
    changes = {}
    widths = {}
    tick = None
    timescale = None
    time = None
    position = 0

    def statement():
        nonlocal position
        body = []
        while position < len(tokens) and tokens[position] != "$end":
            body.append(tokens[position])
            position += 1
        if position == len(tokens):
            raise ExtractionError("VCD statement without $end")
        position += 1
        return body

    while position < len(tokens):
        token = tokens[position]
        position += 1
        if token == "$timescale":
            body = "".join(statement())
            found = re.fullmatch(r"(1|10|100)([munpf]?s)", body)
            if not found:
                raise ExtractionError(f"VCD timescale {body!r} is not understood")
            tick = int(found[1]) * TIME_UNITS[found[2]]
            timescale = body
        elif token == "$scope":
            body = statement()
            if len(body) != 2:
                raise ExtractionError(f"VCD scope {' '.join(body)!r} is not 'kind name'")
            scope.append(body[1])
        elif token == "$upscope":
            statement()
            if not scope:
                raise ExtractionError("VCD $upscope outside any scope")
            scope.pop()
        elif token == "$var":
            body = statement()
            if len(body) not in (4, 5) or not body[1].isdigit() or int(body[1]) < 1:
                raise ExtractionError(f"VCD variable {' '.join(body)!r} is not understood")
            msb, lsb = _range(body[4]) if len(body) == 5 else (None, None)
            width = int(body[1])
            if msb is not None and abs(msb - lsb) + 1 != width:
                raise ExtractionError(f"VCD variable {body[3]} has width {width} and range {body[4]}")
            variables.append(Var(tuple(scope), body[0], width, body[2], body[3], msb, lsb))
            widths[body[2]] = width
            changes.setdefault(body[2], [])
        elif token in ("$date", "$version", "$comment", "$enddefinitions", "$dumpall"):
            statement()
        elif token in ("$dumpvars", "$dumpon", "$dumpoff", "$end"):
            continue
        elif token.startswith("#"):
            if not token[1:].isdigit():
                raise ExtractionError(f"VCD time {token!r} is not a number")
            if time is not None and int(token[1:]) < time:
                raise ExtractionError(f"VCD time {token} goes back from #{time}")
            time = int(token[1:])
        elif token[0] in "01xzXZ":
            _change(changes, widths, time, token[1:], token[0].lower(), 1)
        elif token[0] in "bB":
            if position == len(tokens):
                raise ExtractionError(f"VCD value {token!r} has no variable")
            ident = tokens[position]
            position += 1
            _change(changes, widths, time, ident, token[1:], None)
        elif token[0] in "rR":
            # real values do not occur in the counter; skip their identifier
            position += 1
        else:
            raise ExtractionError(f"VCD token {token!r} is not understood")

    if tick is None:
        raise ExtractionError("VCD has no $timescale")
    if not variables:
        raise ExtractionError("VCD has no variable")
    if time is None:
        raise ExtractionError("VCD has no time stamp")
    return Vcd(tick, timescale, variables, changes, time)


def _change(changes, widths, time, ident, value, width):
    if ident not in widths:
        raise ExtractionError(f"VCD value for unknown variable {ident!r}")
    if time is None:
        raise ExtractionError(f"VCD value for {ident!r} before any time stamp")
    if not value or not re.fullmatch(r"[01xzXZ]+", value):
        raise ExtractionError(f"VCD value {value!r} for {ident!r} is not binary")
    if width is not None and widths[ident] != width:
        raise ExtractionError(f"VCD scalar value for the {widths[ident]}-bit variable {ident!r}")
    changes[ident].append((time, _widen(value, widths[ident])))


# Netlist

def register_outputs(netlist_text):
    """{net: (instance, 'Q')} for every flop output net of a structural netlist."""
    found = {}
    cell = re.compile(r"^\s*(\w+)\s+(\\\S+|\w+)\s*\((.*?)\);", re.M | re.S)
    pin = re.compile(r"\.(\w+)\s*\(\s*(\\\S+\s|[^()\s]+)\s*\)")
    for match in cell.finditer(netlist_text):
        if match[1] in ("module", "input", "output", "wire", "assign"):
            continue
        pins = {name: net.strip().lstrip("\\") for name, net in pin.findall(match[3])}
        if "CLK" in pins and "Q" in pins:
            found[pins["Q"]] = (match[2].strip().lstrip("\\"), "Q")
    return found


def mapped_registers(variables, outputs, scope):
    """[(var, bit position, instance)] for RTL registers whose netlist flops carry the same name.

    A register is left out unless every one of its bits, and no other bit of that name, is a
    flop output in the netlist.
    """
    mapped = []
    for var in variables:
        if var.scope != scope or var.kind not in ("reg", "wire") or var.name in RECODED:
            continue
        bits = var.bits()
        netlist_bits = {net for net in outputs if net == var.name or net.startswith(var.name + "[")}
        if set(bits) != netlist_bits:
            continue
        mapped.extend((var, position, outputs[bit][0]) for position, bit in enumerate(bits))
    return mapped


# Window

def window_vcd(vcd, t_from, t_to, scope=SCOPE, outputs=None):
    """VCD text of [t_from, t_to] (seconds), restarted at 0, with flop outputs as instance pins.

    Returns (text, number of flop outputs added).
    """
    start = round(t_from / vcd.tick)
    stop = round(t_to / vcd.tick)
    if not 0 <= start < stop:
        raise ExtractionError(f"window {t_from:g} to {t_to:g} s is empty or negative")
    first = min((changes[0][0] for changes in vcd.changes.values() if changes), default=None)
    if first is None or first > start:
        raise ExtractionError(f"the VCD starts after {t_from:g} s")
    if vcd.end < stop:
        raise ExtractionError(f"the VCD ends at {vcd.end * vcd.tick:g} s, before {t_to:g} s")

    kept = [var for var in vcd.variables if var.scope == scope and var.kind in ("reg", "wire")]
    if not kept:
        raise ExtractionError(f"the VCD has no signal in scope {'.'.join(scope)}")
    mapped = mapped_registers(kept, outputs or {}, scope)

    # one new identifier per flop output
    used = {var.ident for var in vcd.variables}
    pins = []
    for count, (var, position, instance) in enumerate(mapped):
        ident = f"q{count}"
        while ident in used:
            ident += "_"
        used.add(ident)
        pins.append((ident, var.ident, position, instance))

    # every source value as (time, ident, value), sorted by time
    events = []
    for var in kept:
        for time, value in vcd.changes[var.ident]:
            events.append((time, var.ident, value))
    for ident, source, position, _ in pins:
        for time, value in vcd.changes[source]:
            events.append((time, ident, value[position]))
    events.sort(key=lambda event: event[0])

    initial = {}
    inside = []
    for time, ident, value in events:
        if time <= start:
            initial[ident] = value
        elif time <= stop:
            inside.append((time - start, ident, value))

    lines = [f"$timescale {vcd.timescale} $end"]
    lines += [f"$scope module {name} $end" for name in scope]
    for var in kept:
        index = "" if var.msb is None else f" [{var.msb}:{var.lsb}]" if var.width > 1 else f" [{var.msb}]"
        lines.append(f"$var {var.kind} {var.width} {var.ident} {var.name}{index} $end")
    for ident, _, _, instance in pins:
        lines += [f"$scope module {instance} $end", f"$var wire 1 {ident} Q $end", "$upscope $end"]
    lines += ["$upscope $end"] * len(scope)
    lines += ["$enddefinitions $end", "#0", "$dumpvars"]
    widths = {var.ident: var.width for var in kept} | {ident: 1 for ident, *_ in pins}
    lines += [_value_line(ident, value, widths[ident]) for ident, value in initial.items()]
    lines.append("$end")
    time = 0
    for offset, ident, value in inside:
        if offset != time:
            lines.append(f"#{offset}")
            time = offset
        lines.append(_value_line(ident, value, widths[ident]))
    if time != stop - start:
        lines.append(f"#{stop - start}")
    return "\n".join(lines) + "\n", len(pins)


def _value_line(ident, value, width):
    return f"{value}{ident}" if width == 1 else f"b{value} {ident}"


# Liberty

class Liberty(NamedTuple):
    path: Path
    volts: float
    temp: float


def liberties(folder):
    found = []
    for path in sorted(Path(folder).glob("sg13g2_stdcell_*.lib")):
        match = LIBERTY_NAME.fullmatch(path.name)
        if match:
            volts = float(f"{match['volts']}.{match['fraction']}")
            temp = float(match["temp"].replace("m", "-"))
            found.append(Liberty(path, volts, temp))
    return found


def closest_liberty(choices, vdd, temp=None):
    """The Liberty nearest in supply, then in temperature where one is given."""
    if not choices:
        raise ExtractionError("no sg13g2_stdcell Liberty to choose from")
    return min(choices, key=lambda lib: (round(abs(lib.volts - vdd), 6),
                                         abs(lib.temp - temp) if temp is not None else 0.0))


def _block_end(text, open_brace):
    """Index just past the brace that closes the one at open_brace."""
    depth = 0
    inside_string = False
    for index in range(open_brace, len(text)):
        char = text[index]
        if char == '"' and text[index - 1] != "\\":
            inside_string = not inside_string
        elif not inside_string and char == "{":
            depth += 1
        elif not inside_string and char == "}":
            depth -= 1
            if depth == 0:
                return index + 1
    raise ExtractionError(f"Liberty group opened at character {open_brace} is never closed")


def _top_attribute(block, name):
    """Value of a simple attribute at the top level of a group's body, or None."""
    depth = 0
    for line in block.splitlines():
        if depth == 1:
            found = re.fullmatch(rf"\s*{name}\s*:\s*\"?([^\";]*)\"?\s*;\s*", line)
            if found:
                return found[1].strip()
        depth += line.count("{") - line.count("}")
    return None


def default_power_as_rest(text):
    """Liberty text in which an input pin's internal_power group without a when condition,
    beside groups with one, holds only for the states that none of them covers.

    OpenSTA adds such a default group at full weight on top of the conditional ones, and the
    kit's flops carry one on CLK, D and RESET_B, so their clock power would count twice.
    Returns the new text and the number of groups given a condition.
    """
    edits = []
    for pin in re.finditer(r"\bpin\s*\(\s*\"?[\w\[\]]+\"?\s*\)\s*\{", text):
        pin_end = _block_end(text, pin.end() - 1)
        body = text[pin.start():pin_end]
        if _top_attribute(body, "direction") != "input":
            continue
        groups = []
        for group in re.finditer(r"\binternal_power\s*\(\s*\)\s*\{", body):
            end = _block_end(body, group.end() - 1)
            block = body[group.start():end]
            key = (_top_attribute(block, "related_pin"), _top_attribute(block, "related_pg_pin"))
            groups.append((pin.start() + group.end(), key, _top_attribute(block, "when")))
        for position, key, when in groups:
            others = [other for _, other_key, other in groups if other_key == key and other]
            if when is None and others:
                rest = " | ".join(f"({other})" for other in others)
                edits.append((position, f'\n        when : "!({rest})";'))
    for position, insert in sorted(edits, reverse=True):
        text = text[:position] + insert + text[position:]
    return text, len(edits)


def liberty_folder():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise ExtractionError("PDK_ROOT is not set, so no Liberty can be found")
    return Path(pdk) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"


# OpenSTA

POWER_TOTAL = re.compile(r"Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%")


def total_power(report_text):
    """Total power in watts from report_power; its parts must add up to it."""
    if not re.search(r"^Group\s+Internal\s+Switching\s+Leakage\s+Total", report_text, re.M):
        raise ExtractionError("the power report has no group table")
    totals = [POWER_TOTAL.fullmatch(line.strip()) for line in report_text.splitlines()
              if line.strip().startswith("Total")]
    totals = [found for found in totals if found]
    if len(totals) != 1:
        raise ExtractionError(f"the power report has {len(totals)} Total rows, not one")
    try:
        internal, switching, leakage, total = (float(value) for value in totals[0].groups())
    except ValueError:
        raise ExtractionError(f"the power report's Total row is not numbers: {totals[0][0]!r}") from None
    if total <= 0 or min(internal, switching, leakage) < 0:
        raise ExtractionError(f"the power report gives a total of {total} W")
    if abs(internal + switching + leakage - total) > 1e-3 * total:
        raise ExtractionError(f"the power report's parts do not add up to its total of {total} W")
    return total


def annotated_pins(text):
    """Pins annotated from the VCD, from report_activity_annotation."""
    found = re.search(r"^vcd\s+(\d+)\s*$", text, re.M)
    if not found:
        raise ExtractionError("report_activity_annotation lists no VCD pins")
    return int(found[1])


def clock_periods(window_text, scope=SCOPE):
    """{clock: mean period in ns} over a window VCD, for the clocks that toggle in it."""
    vcd = read_vcd(window_text)
    duration = vcd.end * vcd.tick
    periods = {}
    for var in vcd.variables:
        if var.scope == scope and var.name in CLOCKS and var.width == 1:
            changes = vcd.changes[var.ident]
            count = sum(1 for (_, a), (_, b) in zip(changes, changes[1:]) if a != b)
            if count:
                periods[var.name] = 2 * duration / count * 1e9
    if not periods:
        raise ExtractionError(f"no clock of {', '.join(CLOCKS)} toggles in the window")
    return periods


def sta_script(liberty, netlist, vcd_path, report_path, periods, scope=SCOPE):
    clocks = "\n".join(f"create_clock -name {name} -period {period:.6g} [get_ports {name}]"
                       for name, period in periods.items())
    return (f"read_liberty {liberty}\n"
            f"read_verilog {netlist}\n"
            f"link_design {DESIGN}\n"
            f"{clocks}\n"
            f"read_vcd -scope {'/'.join(scope)} {vcd_path}\n"
            f"report_activity_annotation\n"
            f"report_power -digits 6 > {report_path}\n")


class Share(NamedTuple):
    amps: float
    watts: float
    liberty: Liberty
    vcd_pins: int
    registers: int


def counter_current(run_dir, vdd, t_from, t_to, netlist=NETLIST, vcd_name=VCD_NAME, temp=None,
                    folder=None, scope=SCOPE):
    """The counter's average supply current over [t_from, t_to] of the run in run_dir."""
    run_dir = Path(run_dir)
    netlist = Path(netlist)
    if not netlist.is_file():
        raise ExtractionError(f"missing counter netlist {netlist} (make synth)")
    vcd_path = run_dir / vcd_name
    if not vcd_path.is_file():
        raise ExtractionError(f"missing {vcd_path}: the co-simulated counter wrote no VCD")
    if not vdd > 0:
        raise ExtractionError(f"supply {vdd} V is not positive")

    vcd = read_vcd(vcd_path.read_text())
    window, registers = window_vcd(vcd, t_from, t_to, scope, register_outputs(netlist.read_text()))
    window_path = run_dir / "counter_window.vcd"
    window_path.write_text(window)

    liberty = closest_liberty(liberties(folder or liberty_folder()), vdd, temp)
    corrected, _ = default_power_as_rest(liberty.path.read_text())
    liberty_copy = run_dir / f"counter_{liberty.path.name}"
    liberty_copy.write_text(corrected)
    report_path = run_dir / "counter_power.rpt"
    report_path.unlink(missing_ok=True)
    script = run_dir / "counter_power.tcl"
    script.write_text(sta_script(liberty_copy.name, netlist.resolve(), window_path.name, report_path.name,
                                 clock_periods(window, scope), scope))
    try:
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", script.name], cwd=run_dir,
                              capture_output=True, text=True, timeout=STA_TIMEOUT)
    except FileNotFoundError:
        raise ExtractionError("sta (OpenSTA) is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise ExtractionError(f"sta took more than {STA_TIMEOUT} s") from None
    (run_dir / "counter_power.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"^Error", done.stdout + done.stderr, re.M):
        raise ExtractionError(f"sta failed on the counter power, see {run_dir / 'counter_power.log'}")
    if not report_path.is_file():
        raise ExtractionError(f"sta wrote no {report_path.name}")

    watts = total_power(report_path.read_text())
    pins = annotated_pins(done.stdout)
    if pins == 0:
        raise ExtractionError("no pin of the counter netlist took its activity from the VCD")
    return Share(watts / vdd, watts, liberty, pins, registers)
