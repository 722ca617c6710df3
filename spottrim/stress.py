"""Largest gate-source and gate-drain voltage on any HV MOS, from a flattened netlist."""

HV_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos"}
GROUNDS = {"0", "gnd"}


class NetlistError(Exception):
    """The netlist cannot be flattened."""


def read_netlist(text):
    """Subcircuit name -> (ports, instance lines), and the top level's instance lines.

    Continuation lines are joined and comments dropped.
    """
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    subcircuits = {}
    top = []
    current = None
    for line in lines:
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            ports = [field.lower() for field in fields[2:] if "=" not in field]
            current = subcircuits[fields[1].lower()] = (ports, [])
        elif keyword.startswith(".ends"):
            current = None
        elif keyword.startswith("x"):
            (current[1] if current is not None else top).append(fields)
    return subcircuits, top


def hv_devices(subcircuits, top_lines, prefix=""):
    """(name, drain, gate, source) of every HV MOS below the given instance lines."""
    devices = []

    def walk(lines, path, netmap):
        for fields in lines:
            nodes = [field for field in fields[1:] if "=" not in field]
            model = nodes[-1].lower()
            pins = [netmap(node.lower()) for node in nodes[:-1]]
            name = path + fields[0].lower()
            if model in HV_MODELS:
                devices.append((name, pins[0], pins[1], pins[2]))
            elif model in subcircuits:
                ports, body = subcircuits[model]
                if len(ports) != len(pins):
                    raise NetlistError(f"{name}: {len(pins)} pins for {len(ports)} ports of {model}")
                binding = dict(zip(ports, pins))
                walk(body, name + ".", lambda node, binding=binding, name=name: (
                    node if node in GROUNDS else binding.get(node, f"{name}.{node}")))

    walk(top_lines, prefix, lambda node: node)
    return devices


def worst_stress(devices, voltages):
    """Largest |VGS| and |VGD| over every device and every time point."""
    def wave(node):
        if node in GROUNDS:
            return None
        key = f"v({node})" if f"v({node})" in voltages else node
        if key not in voltages:
            raise NetlistError(f"no voltage saved for node {node}")
        return voltages[key]

    length = len(next(iter(voltages.values())))
    zero = [0.0] * length
    worst_vgs = worst_vgd = (-1.0, "")
    for name, drain, gate, source in devices:
        vd, vg, vs = (wave(node) or zero for node in (drain, gate, source))
        vgs = max(abs(g - s) for g, s in zip(vg, vs))
        vgd = max(abs(g - d) for g, d in zip(vg, vd))
        worst_vgs = max(worst_vgs, (vgs, name))
        worst_vgd = max(worst_vgd, (vgd, name))
    if not devices:
        raise NetlistError("no HV device found")
    return worst_vgs, worst_vgd
