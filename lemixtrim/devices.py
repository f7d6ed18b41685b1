import math
import re
from dataclasses import dataclass
from pathlib import Path

MOSFETS = {"sky130_fd_pr__nfet_01v8": "nfet", "sky130_fd_pr__pfet_01v8": "pfet"}

# gate nets of the core, as seen from the top cell
GROUPS = {"nbias": "tail", "grfp": "gm", "grfn": "gm", "glop": "quad", "glon": "quad"}

# the top cell's block instances; an extraction of the whole macro is flat and prefixes each
# block's inner nets with them (xcore/sp becomes xcore_sp)
BLOCKS = ("xcore", "xbias", "xdac", "xcomp")


# letters after the scale are ignored, as SPICE does (10uA is 10u)
SPICE_VALUE = re.compile(
    r"^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*$", re.IGNORECASE)
SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
               "p": 1e-12, "f": 1e-15}


class NetlistError(Exception):
    pass


def spice_number(text):
    match = SPICE_VALUE.match(text)
    if not match:
        raise NetlistError(f"{text!r} is not a SPICE value")
    value = float(match[1]) * SPICE_SCALE.get((match[2] or "").lower(), 1.0)
    if not math.isfinite(value):
        raise NetlistError(f"{text!r} is not finite")
    return value


@dataclass(frozen=True)
class Device:
    path: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    group: str

    def parameter(self, name):
        return f"@m.{self.path}.m{self.model}[{name}]"

    def margin(self):
        """Vds - Vdsat, in magnitudes so that pfets read as nfets."""
        return f"abs({self.parameter('vds')}) - abs({self.parameter('vdsat')})"

    @property
    def name(self):
        return self.path.replace(".", "_")

    @property
    def dummy(self):
        return self.drain == self.gate == self.source


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def read_subcircuits(*paths):
    """Subcircuits of SPICE files: name -> (ports, [(instance, nets, cell)])."""
    subcircuits = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise NetlistError(f"{path}: no such netlist")
        current = None
        for line in logical_lines(path.read_text()):
            words = line.lower().split()
            if words[0] == ".subckt":
                if current is not None:
                    raise NetlistError(f"{path}: .subckt {words[1]} inside .subckt {current}")
                current = words[1]
                ports = [word for word in words[2:] if "=" not in word]
                subcircuits[current] = (ports, [])
            elif words[0] == ".ends":
                if current is None:
                    raise NetlistError(f"{path}: .ends with no .subckt")
                current = None
            elif current is not None and words[0].startswith("x"):
                nodes = [word for word in words[1:] if "=" not in word]
                if len(nodes) < 2:
                    raise NetlistError(f"{path}: unparsed instance {line!r}")
                subcircuits[current][1].append((words[0], nodes[:-1], nodes[-1]))
        if current is not None:
            raise NetlistError(f"{path}: .subckt {current} has no .ends")
    return subcircuits


def walk(subcircuits, cell, prefix, nets):
    """MOSFETs under one instance; nets maps the cell's ports to names seen from the top."""
    if cell not in subcircuits:
        raise NetlistError(f"no subcircuit {cell}")
    ports, instances = subcircuits[cell]
    if len(ports) != len(nets):
        raise NetlistError(f"{prefix} has {len(nets)} nets for the {len(ports)} ports of {cell}")
    local = dict(zip(ports, nets))
    scope = prefix.split(".", 1)[1] + "." if "." in prefix else ""
    found = []
    for instance, nodes, child in instances:
        resolved = [local.get(node, scope + node) for node in nodes]
        path = f"{prefix}.{instance}"
        if child in MOSFETS:
            if len(resolved) != 4:
                raise NetlistError(f"{path}: a MOSFET needs 4 nets, has {len(resolved)}")
            drain, gate, source, body = resolved
            block = path.split(".")[1]
            group = GROUPS.get(gate, "") if block == "xcore" else block[1:]
            found.append(Device(path, child, drain, gate, source, body, group))
        elif child in subcircuits:
            found.extend(walk(subcircuits, child, path, resolved))
    return found


def is_flat(subcircuits):
    """True when the macro is one extraction, with no instance of its blocks."""
    if "lemixtrim" not in subcircuits:
        raise NetlistError("no subcircuit lemixtrim")
    return not any(cell.startswith("lemixtrim_") for _, _, cell in subcircuits["lemixtrim"][1])


def flat_macro(netlist):
    return is_flat(read_subcircuits(netlist))


def inner(node, flat):
    """An inner net of a block as the simulated netlist names it: xdut.xcore.sp, or
    xdut.xcore_sp in the flat extraction of the whole macro."""
    if not flat:
        return node
    parts = node.split(".")
    for index, part in enumerate(parts[:-1]):
        if part in BLOCKS:
            return ".".join(parts[:index] + [part + "_" + ".".join(parts[index + 1:])])
    return node


def dotted(net):
    """A flat extraction's net in the hierarchical form that the benches match on."""
    block, _, rest = net.partition("_")
    return f"{block}.{rest}" if block in BLOCKS and rest else net


def flat_devices(subcircuits, instance):
    """MOSFETs of the flat macro, each put in its block by the inner nets that it touches.

    Only the bias block has devices on the top cell's nets alone (its mirror, reference and
    dac diode), so a device with no block's inner net is the bias block's.
    """
    found = []
    for device in walk(subcircuits, "lemixtrim", instance, subcircuits["lemixtrim"][0]):
        nets = [dotted(net) for net in (device.drain, device.gate, device.source, device.body)]
        blocks = {net.split(".")[0] for net in nets if "." in net}
        if len(blocks) > 1:
            raise NetlistError(f"{device.path} touches the inner nets of {', '.join(sorted(blocks))}")
        block = blocks.pop() if blocks else "xbias"
        group = GROUPS.get(nets[1], "") if block == "xcore" else block[1:]
        found.append(Device(device.path, device.model, *nets, group))
    return found


def macro_devices(netlist, top, instance="xdut"):
    """Every MOSFET of the macro that carries current, under the bench's instance."""
    subcircuits = read_subcircuits(netlist, top)
    ports = subcircuits.get("lemixtrim", (None,))[0]
    if ports is None:
        raise NetlistError(f"{top}: no subcircuit lemixtrim")
    if is_flat(subcircuits):
        devices = flat_devices(subcircuits, instance)
    else:
        devices = walk(subcircuits, "lemixtrim", instance, ports)
    devices = [device for device in devices if not device.dummy]
    for group in ("tail", "gm", "quad", "bias"):
        if not any(device.group == group for device in devices):
            raise NetlistError(f"no {group} device found in {netlist}")
    return devices
