"""The converter's netlist as the benches see it: kit devices flattened under xdut, and the code logic told
apart by the nets that its devices touch, since extraction renumbers the devices.

An extraction with wire resistance splits a net into NET and pieces NET__*, joined by wire resistors. Each
piece is read here as its whole net, so the code inputs, the rails and the ports keep their plain names.
"""

import re

RAILS = {"VDD", "VSS"}
CODE_PORT = re.compile(r"[GT]\d")
MOS_MODEL = re.compile(r"sky130_fd_pr__[np]fet\w*|sg13_\w*mos\w*", re.IGNORECASE)
PIECE = "__"


class Garbled(Exception):
    pass


def whole(node):
    """The net that a node of the extraction belongs to: NET for NET or a piece NET__*."""
    net = node.split(PIECE, 1)[0]
    if not net:
        raise Garbled(f"node '{node}' names a piece of no net")
    return net


def split_nets(text):
    """The nets that an extraction with wire resistance split into pieces, from the nodes of every element."""
    found = set()
    for line in text.splitlines():
        words = [word for word in line.split() if "=" not in word]
        if not words or words[0][0].upper() not in "XMRC":
            continue
        nodes = words[1:-1] if words[0][0].upper() in "XM" else words[1:3]
        found |= {whole(node).upper() for node in nodes if PIECE in node}
    return found


def subcircuits(text):
    """{name: (ports, [(instance, nodes, master)])}, names in upper case as SPICE reads them."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise Garbled("a continuation line opens the netlist")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    found = {}
    current = None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].upper()
        if head == ".SUBCKT":
            if current is not None or len(words) < 2:
                raise Garbled(f"'{line}' opens a subcircuit inside another or names none")
            ports = [word.upper() for word in words[2:] if "=" not in word]
            current = found.setdefault(words[1].upper(), (ports, []))
        elif head == ".ENDS":
            if current is None:
                raise Garbled(f"'{line}' closes no subcircuit")
            current = None
        elif head[0] in "XM" and current is not None:
            positional = [word for word in words[1:] if "=" not in word]
            if len(positional) < 2 or (head[0] == "M" and len(positional) != 5):
                raise Garbled(f"'{line}' names no nodes and master")
            current[1].append((head, [whole(word).upper() for word in positional[:-1]], positional[-1]))
    if current is not None:
        raise Garbled("the netlist ends inside a subcircuit")
    return found


def flatten(found, top="S2D", path="xdut"):
    """[(path, model, [nets])] of every device under the top cell, nets named from the top cell. A MOS
    element of its own (an M line) has the model "mos"."""
    if top not in found:
        raise Garbled(f"the netlist has no subcircuit {top.lower()}")
    devices = []

    def walk(name, prefix, outer):
        ports, elements = found[name]
        for instance, nodes, master in elements:
            nets = [outer.get(node, f"{prefix}.{node}" if prefix != path else node) for node in nodes]
            here = f"{prefix}.{instance.lower()}"
            if instance.startswith("M"):
                devices.append((here, "mos", nets))
            elif master.upper() in found:
                inner_ports = found[master.upper()][0]
                if len(inner_ports) != len(nets):
                    raise Garbled(f"{here} gives {len(nets)} nodes to {master}, which has {len(inner_ports)} ports")
                walk(master.upper(), here, dict(zip(inner_ports, nets)))
            else:
                devices.append((here, master, nets))

    ports = found[top][0]
    walk(top, path, {port: port for port in ports})
    return devices


def logic_nets(devices):
    """The nets of the code logic: the code inputs, and every net that sits only on the drains and
    sources of devices whose gates are on logic nets."""
    mos = [nets for _, model, nets in devices if model == "mos" or MOS_MODEL.fullmatch(model)]
    logic = {net for nets in mos for net in nets[:3] if CODE_PORT.fullmatch(net)}
    if not logic:
        raise Garbled("no MOS gate or channel touches a code input")

    sides = {}
    for nets in mos:
        for net in (nets[0], nets[2]):
            sides.setdefault(net, []).append(nets[1])
    changed = True
    while changed:
        changed = False
        for net, gates in sides.items():
            if net not in logic and net not in RAILS and all(gate in logic for gate in gates):
                logic.add(net)
                changed = True
    return logic


def logic_devices(devices):
    """Paths of the MOS devices of the code logic: gate, drain and source all on logic nets or rails. A
    steering switch has its gate on a logic net but its drain on an output, so it stays analog."""
    mos = [(path, nets) for path, model, nets in devices if model == "mos" or MOS_MODEL.fullmatch(model)]
    logic = logic_nets(devices)
    known = logic | RAILS
    return {path for path, nets in mos if nets[1] in logic and nets[0] in known and nets[2] in known}
