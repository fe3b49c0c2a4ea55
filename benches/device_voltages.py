# ----------------------------------------------------------------------------------------------
# device_voltages.py: terminal voltages of every MOSFET in the macro
# ----------------------------------------------------------------------------------------------
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

KIT           = "sky130_fd_pr__"
KIT_MOSFET    = re.compile(r"sky130_fd_pr__\S*fet\S*")
GROUND        = ("0", "gnd")
PAIRS         = {"vgs": ("gate", "source"), "vgd": ("gate", "drain"),
                 "vds": ("drain", "source"), "vgb": ("gate", "body")}
RAIL_PAIRS    = ("vgs", "vgd", "vds")


class DeviceError(ValueError):
    """The netlist or the run does not give every device's voltages; the message says why."""


@dataclass(frozen=True)
class Mosfet:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str


@dataclass
class Subckt:
    name: str
    ports: list
    cards: list
    origin: str


# ---- netlist cards ---------------------------------------------------------------------------

def cards(text, origin):
    """(where, words) for each card, lower case, continuations joined and comments dropped."""
    joined, control = [], False
    for number, line in enumerate(text.splitlines(), 1):
        line = re.split(r"(?:^|\s)[$;]|//", line, maxsplit=1)[0].strip()
        if re.match(r"(?i)\.(control|endc)\b", line):
            control = line[1:].lower().startswith("control")
            continue
        if control or not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise DeviceError(f"{origin}:{number}: a continuation line with nothing to continue")
            joined[-1][1] += " " + line[1:]
        else:
            joined.append([f"{origin}:{number}", line])
    result = []
    for where, line in joined:
        line = re.sub(r"\s*=\s*", "=", line.lower())
        words = re.findall(r"(?:\{[^}]*\}|'[^']*'|[^\s{'])+", line)
        if line.count("{") != line.count("}") or line.count("'") % 2:
            raise DeviceError(f"{where}: unbalanced braces or quotes: {line}")
        result.append((where, words))
        if words[0] == ".end":
            break
    return result


def split_instance(where, words):
    """Nodes and subcircuit of an X card: the subcircuit is the last word that is no parameter."""
    names = [word for word in words[1:] if "=" not in word and word != "params:"]
    if not names:
        raise DeviceError(f"{where}: instance {words[0]} names no subcircuit")
    return names[:-1], names[-1]


def read_netlists(texts):
    """Subcircuits by name, the global nets, and the top-level cards, from (origin, text) pairs."""
    subckts, globals_, top = {}, set(), []
    for origin, text in texts:
        open_subckt = None
        for where, words in cards(text, origin):
            head = words[0]
            if head == ".subckt":
                if open_subckt:
                    raise DeviceError(f"{where}: .subckt inside .subckt {open_subckt.name}")
                if len(words) < 2 or "=" in words[1]:
                    raise DeviceError(f"{where}: .subckt without a name")
                ports = []
                for word in words[2:]:
                    if "=" in word or word == "params:":
                        break
                    ports.append(word)
                open_subckt = Subckt(words[1], ports, [], where)
            elif head == ".ends":
                if not open_subckt:
                    raise DeviceError(f"{where}: .ends without .subckt")
                if len(words) > 1 and words[1] != open_subckt.name:
                    raise DeviceError(f"{where}: .ends {words[1]} closes .subckt {open_subckt.name}")
                if open_subckt.name in subckts:
                    raise DeviceError(f"{where}: .subckt {open_subckt.name} is defined twice "
                                      f"(also at {subckts[open_subckt.name].origin})")
                subckts[open_subckt.name] = open_subckt
                open_subckt = None
            elif head == ".global":
                globals_.update(words[1:])
            elif open_subckt:
                open_subckt.cards.append((where, words))
            else:
                top.append((where, words))
        if open_subckt:
            raise DeviceError(f"{origin}: .subckt {open_subckt.name} has no .ends")
    return subckts, globals_, top


# ---- the device list -------------------------------------------------------------------------

def mosfets(netlists, instance):
    """Every MOSFET under one instance of the deck (the line 'x1 ... fatmix'), named and with its
    nodes as ngspice names them. netlists are texts, or (origin, text) pairs for the messages."""
    texts = [item if isinstance(item, tuple) else (f"netlist {k + 1}", item) for k, item in enumerate(netlists)]
    subckts, globals_, _ = read_netlists(texts)
    lines = cards(instance, "instance")
    if len(lines) != 1:
        raise DeviceError(f"the instance must be one card, not {len(lines)}")
    (where, words), = lines
    if words[0][0] != "x":
        raise DeviceError(f"{where}: {words[0]} is not a subcircuit instance")
    nodes, name = split_instance(where, words)
    top = [node if node not in GROUND else "0" for node in nodes]
    found = []
    expand(subckts, globals_, words[0], name, top, where, found, ())
    if not found:
        raise DeviceError(f"no MOSFET under {words[0]} ({name})")
    names = [device.name for device in found]
    if len(set(names)) != len(names):
        raise DeviceError(f"two devices share a name under {words[0]}")
    return sorted(found, key=lambda device: device.name)


def expand(subckts, globals_, path, name, nodes, where, found, stack):
    if name in stack:
        raise DeviceError(f"{where}: {name} instantiates itself through {' -> '.join(stack)}")
    if name not in subckts:
        raise DeviceError(f"{where}: no .subckt {name} in the netlists")
    subckt = subckts[name]
    if len(nodes) != len(subckt.ports):
        raise DeviceError(f"{where}: {path} gives {len(nodes)} nodes to {name}, which has "
                          f"{len(subckt.ports)} ports ({subckt.origin})")
    bound = dict(zip(subckt.ports, nodes))

    def net(local):
        if local in GROUND:
            return "0"
        if local in globals_:
            return local
        return bound.get(local, f"{path}.{local}")

    for card_where, words in subckt.cards:
        letter = words[0][0]
        if letter == "m":
            if len(words) < 6 or any("=" in word for word in words[1:6]):
                raise DeviceError(f"{card_where}: MOSFET {words[0]} needs four nodes and a model")
            found.append(Mosfet(f"{path}.{words[0]}", words[5], *map(net, words[1:5])))
        elif letter == "x":
            inner, model = split_instance(card_where, words)
            if KIT_MOSFET.fullmatch(model):
                if len(inner) != 4:
                    raise DeviceError(f"{card_where}: {words[0]} gives {len(inner)} nodes to {model}, "
                                      f"which has 4 (d g s b)")
                found.append(Mosfet(f"{path}.{words[0]}", model, *map(net, inner)))
            elif model in subckts:
                expand(subckts, globals_, f"{path}.{words[0]}", model, [net(node) for node in inner],
                       card_where, found, stack + (name,))
            elif not model.startswith(KIT):
                raise DeviceError(f"{card_where}: no .subckt {model} in the netlists")


def deck_mosfets(deck, header, instance="x1"):
    """mosfets() of a deck file: reads the files it includes, and theirs, but not the model header
    (the kit's own subcircuits), and takes the deck's own instance line."""
    deck = Path(deck)
    skipped = {Path(header).resolve()}
    texts, queue, seen = [], [deck.resolve()], set()
    while queue:
        path = queue.pop(0)
        if path in seen or path in skipped:
            continue
        seen.add(path)
        try:
            text = path.read_text()
        except OSError as error:
            raise DeviceError(f"cannot read {path}: {error}") from error
        texts.append((path.name, text))
        for found in re.finditer(r"(?im)^\s*\.inc(?:lude)?\s+(\"[^\"]+\"|'[^']+'|\S+)", text):
            queue.append((path.parent / found[1].strip("\"'")).resolve())

    deck_text = texts.pop(0)[1]
    lines = [words for _, words in read_netlists([(deck.name, deck_text)])[2] if words[0] == instance.lower()]
    if len(lines) != 1:
        raise DeviceError(f"{deck.name}: {len(lines)} top-level lines of instance {instance}")
    return mosfets(texts, " ".join(lines[0]))


def vectors(devices):
    """The save list for the devices' nodes (ground left out)."""
    nodes = {node for device in devices for node in (device.drain, device.gate, device.source, device.body)}
    return [f"v({node})" for node in sorted(nodes - {"0"})]


# ---- voltages over a window ------------------------------------------------------------------

def tabulate(devices, largest):
    """Each device's figures from largest(a, b), the largest |v(a) - v(b)| over the window, and the
    worst of each as (value, device)."""
    if not devices:
        raise DeviceError("no devices to measure")
    table = {}
    for device in devices:
        table[device.name] = {figure: largest(getattr(device, plus), getattr(device, minus))
                              for figure, (plus, minus) in PAIRS.items()}
    worst = {}
    for figure in PAIRS:
        name = max(sorted(table), key=lambda device: table[device][figure])
        worst[figure] = (table[name][figure], name)
    return table, worst


def maxima(devices, time, nodes, window):
    """Each device's largest |V_GS|, |V_GD|, |V_DS| and |V_GB| over window (t0, t1), and the worst
    of each. nodes maps a node, or v(node), to its voltage; ground is 0 V."""
    time = np.asarray(time, float)
    start, stop = window
    if time.ndim != 1 or len(time) < 2 or not np.all(np.diff(time) > 0):
        raise DeviceError("the time vector must rise through two or more points")
    if not (time[0] <= start < stop <= time[-1] * (1 + 1e-9)):
        raise DeviceError(f"window {start:g} to {stop:g} s is not inside the run ({time[0]:g} to {time[-1]:g} s)")
    inside = (time >= start) & (time <= stop)

    cache = {"0": np.zeros(np.count_nonzero(inside))}

    def voltage(node):
        if node not in cache:
            values = nodes.get(node, nodes.get(f"v({node})"))
            if values is None:
                raise DeviceError(f"the run has no vector for node {node}")
            values = np.asarray(values, float)
            if values.shape != time.shape or not np.all(np.isfinite(values[inside])):
                raise DeviceError(f"node {node}: {values.shape} values against {time.shape} times, or not finite")
            cache[node] = values[inside]
        return cache[node]

    return tabulate(devices, lambda a, b: float(np.max(np.abs(voltage(a) - voltage(b)))))


def ngspice_maxima(spice, devices, window, batch=50):
    """maxima() taken inside ngspice from the last transient, which must have saved vectors(devices).
    spice is a session with cmd() and values(), as mixer.Ngspice."""
    start, stop = window
    listed = set(re.findall(r"(?m)^\s*(\S+)\s*:\s*voltage,", spice.cmd("display").lower()))
    if missing := [name[2:-1] for name in vectors(devices) if name[2:-1] not in listed]:
        raise DeviceError(f"the run saved no vector for {len(missing)} nodes, first {missing[0]}")
    first, last = spice.values("vecmin(time)", "vecmax(time)")
    if not (first <= start < stop <= last * (1 + 1e-9)):
        raise DeviceError(f"window {start:g} to {stop:g} s is not inside the run ({first:g} to {last:g} s)")

    # The window is a 0/1 mask, so a product with |v(a) - v(b)| keeps its maximum inside.
    spice.cmd(f"let devwin = (time ge {start:.12g}) and (time le {stop:.12g})")
    pairs = sorted({tuple(sorted((getattr(device, plus), getattr(device, minus))))
                    for device in devices for plus, minus in PAIRS.values()})
    pairs = [pair for pair in pairs if pair[0] != pair[1]]
    expressions = [f"vecmax(abs({' - '.join('0' if node == '0' else f'v({node})' for node in pair)})*devwin)"
                   for pair in pairs]
    values = []
    for k in range(0, len(expressions), batch):
        values += spice.values(*expressions[k:k + batch])
    found = dict(zip(pairs, values))
    for pair, value in found.items():
        if not (isinstance(value, float) and np.isfinite(value)):
            raise DeviceError(f"ngspice gave {value} for the largest voltage between {pair[0]} and {pair[1]}")
    return tabulate(devices, lambda a, b: 0.0 if a == b else found[tuple(sorted((a, b)))])


def rail_excess(worst, vdd):
    """The largest of the worst |V_GS|, |V_GD| and |V_DS| less the supply vdd, and its device."""
    value, name = max((worst[figure] for figure in RAIL_PAIRS), key=lambda found: found[0])
    return value - vdd, name


def headline(worst, vdd):
    """(figure, value, device) of each worst voltage and of the rail excess."""
    lines = [(f"{figure}_max_v", value, name) for figure, (value, name) in worst.items()]
    return lines + [("rail_excess_v", *rail_excess(worst, vdd))]


def figures(worst, vdd, log=None):
    """The bench's figures (vgs_max_v and the others, and rail_excess_v over the supply vdd); the
    device of each goes to log (default stderr)."""
    log = log or sys.stderr
    result = {}
    for figure, value, name in headline(worst, vdd):
        result[figure] = value
        print(f"{figure} {value:.4f} V at {name}", file=log)
    return result


def write_table(path, devices, table, worst, vdd):
    """One line a device, sorted by name, under the worst of each voltage and the rail excess."""
    name_width = max(len(device.name) for device in devices)
    model_width = max(len(device.model) for device in devices)
    lines = [f"# {figure} = {value:.4f} V at {name}" for figure, value, name in headline(worst, vdd)]
    lines.append(f"{'device':<{name_width}}" + "".join(f"  {figure + '_v':>7}" for figure in PAIRS)
                 + f"  {'model':<{model_width}}  drain gate source body")
    for device in sorted(devices, key=lambda device: device.name):
        row = table[device.name]
        lines.append(f"{device.name:<{name_width}}" + "".join(f"  {row[figure]:7.4f}" for figure in PAIRS)
                     + f"  {device.model:<{model_width}}  {device.drain} {device.gate} {device.source} {device.body}")
    Path(path).write_text("\n".join(lines) + "\n")


def report(devices, measured, path, vdd, log=None):
    """The table of measured, as maxima() returns it, written to path; returns the figures."""
    table, worst = measured
    write_table(path, devices, table, worst, vdd)
    return figures(worst, vdd, log)
