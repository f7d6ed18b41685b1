import sys

from lemixtrim.devices import NetlistError

CORE_GROUPS = ("tail", "gm", "quad")
GROUPS = CORE_GROUPS + ("bias",)


def probes(devices):
    """Saturation margin expression of every current-carrying device in a margin group."""
    return {device.name: device.margin() for device in devices if device.group in GROUPS}


def saves(devices):
    # device parameters are not kept in a transient unless saved by name
    return [device.parameter(name) for device in devices if device.group in GROUPS
            for name in ("vds", "vdsat")]


def replica(devices):
    """Fingers of the pmos that feeds the replica stack, with VCMLO on either channel end."""
    found = [device for device in devices
             if device.group == "bias" and device.model.endswith("pfet_01v8")
             and "xbias.vcmlo" in (device.drain, device.source)]
    if not found:
        raise NetlistError("no replica pmos on xbias.vcmlo")
    gates = sorted({device.gate for device in found})
    if len(gates) != 1:
        raise NetlistError(f"pmos devices with gates {', '.join(gates)} all feed xbias.vcmlo")
    return found


def current(fingers, scale, parameter="id"):
    """Sum of the fingers' drain currents (or another parameter), as one ngspice expression."""
    terms = " + ".join(f"abs({finger.parameter(parameter)})" for finger in fingers)
    return f"({terms}) * {scale:.9g}"


def summary(devices, lowest):
    """Group minima of per-device margins, lowest keyed by device name, in volts."""
    figures = {}
    worst = {}
    for group in GROUPS:
        names = [device.name for device in devices if device.group == group]
        missing = [name for name in names if name not in lowest]
        if missing:
            raise NetlistError(f"no margin for {', '.join(missing[:4])}")
        if not names:
            raise NetlistError(f"no {group} device to judge")
        worst[group] = min(names, key=lambda name: lowest[name])
        figures[f"margin_{group}_v"] = lowest[worst[group]]
    core = min(CORE_GROUPS, key=lambda group: figures[f"margin_{group}_v"])
    figures["margin_min_v"] = figures[f"margin_{core}_v"]
    figures["bias_margin_min_v"] = figures["margin_bias_v"]
    return figures, worst


def judged(devices, lowest):
    """Group minima as figures, with the device behind each named on stderr."""
    figures, worst = summary(devices, lowest)
    for group, name in worst.items():
        print(f"lowest {group} margin: {name}", file=sys.stderr)
    return figures
