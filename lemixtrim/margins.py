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
    """The pmos that feeds the replica stack: its drain is VCMLO."""
    found = [device for device in devices
             if device.group == "bias" and device.model.endswith("pfet_01v8")
             and device.drain == "xbias.vcmlo"]
    if len(found) != 1:
        raise NetlistError(f"expected one replica pmos on xbias.vcmlo, found {len(found)}")
    return found[0]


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
