import itertools
import re

# terminal order and the largest voltage across any two terminals
KIT_DEVICES = {
    "sg13_lv_nmos": (("d", "g", "s", "b"), 1.5),
    "sg13_lv_pmos": (("d", "g", "s", "b"), 1.5),
    "sg13_hv_nmos": (("d", "g", "s", "b"), 3.6),
    "sg13_hv_pmos": (("d", "g", "s", "b"), 3.6),
    "npn13g2": (("c", "b", "e", "bn"), None),
}
NPN_VBE_MAX = 1.6
NPN_VBC_MAX = 5.1
NPN_VCE_MAX = 1.6


def subcircuits(text):
    """Subcircuit bodies by name, with their ports, continuation lines joined."""
    lines = []
    for line in text.splitlines():
        line = re.split(r"[;$]", line)[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    found = {}
    current = None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            ports = [w.lower() for w in words[2:] if "=" not in w]
            current = words[1].lower()
            found[current] = (ports, [])
        elif words[0].lower() == ".ends":
            current = None
        elif current:
            found[current][1].append(line)
    return found


def flatten(text, top_lines):
    """Kit devices under the given instance lines, with their nodes as ngspice names them."""
    library = subcircuits(text)
    devices = []

    def expand(lines, prefix, mapping):
        for line in lines:
            words = [w.lower() for w in line.split() if "=" not in w]
            if not words or not words[0].startswith("x"):
                continue
            model = words[-1]
            nodes = [mapping.get(n, n if n == "0" else prefix + n) for n in words[1:-1]]
            name = prefix + words[0]
            if model in KIT_DEVICES:
                devices.append((name, model, nodes))
            elif model in library:
                ports, body = library[model]
                expand(body, name + ".", dict(zip(ports, nodes)))

    expand(top_lines, "", {"0": "0"})
    return devices


def terminal_pairs(devices):
    """Each pair of distinct nets of each device, with the limit that applies to it."""
    for name, model, nodes in devices:
        terminals, limit = KIT_DEVICES[model]
        net = dict(zip(terminals, nodes))
        if limit is not None:
            for a, b in itertools.combinations(terminals, 2):
                if net[a] != net[b]:
                    yield name, f"{a}{b}", net[a], net[b], limit
        else:
            if net["b"] != net["e"]:
                yield name, "be", net["b"], net["e"], NPN_VBE_MAX
            if net["c"] != net["b"]:
                yield name, "cb", net["c"], net["b"], NPN_VBC_MAX


def vector(node):
    return None if node == "0" else f"v({node})"


def difference(a, b):
    """A signal spec for nakar_measure: a node, or two nodes as A-B."""
    va, vb = vector(a), vector(b)
    if va and vb:
        return f"{va}-{vb}"
    if va:
        return va
    return None


def is_instance_line(line):
    return bool(re.match(r"\s*x", line, re.I))
