# name: ngspice vector expression; drift prints its lowest value over the four points as <name>_min_v

DEVICES = {
    "tail": ("xdut.xcore.xgm.xm3", "xdut.xcore.xgm.xm4"),
    "gm": ("xdut.xcore.xgm.xm1", "xdut.xcore.xgm.xm2"),
    "quad": ("xdut.xcore.xquad.xm5", "xdut.xcore.xquad.xm6",
             "xdut.xcore.xquad.xm7", "xdut.xcore.xquad.xm8"),
}


def parameter(device, name):
    return f"@m.{device}.msky130_fd_pr__nfet_01v8[{name}]"


def margin(device):
    return f"{parameter(device, 'vds')} - {parameter(device, 'vdsat')}"


# device parameters are not kept in a transient unless saved by name
SAVES = [parameter(device, name) for group in DEVICES.values() for device in group
         for name in ("vds", "vdsat")]

MARGINS = {
    f"margin_{group}_{'abcd'[index]}": margin(device)
    for group, devices in DEVICES.items()
    for index, device in enumerate(devices)
}
