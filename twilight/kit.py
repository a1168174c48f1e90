"""Where the installed kit keeps the files we read."""

import os
from pathlib import Path

KIT = "ihp-sg13g2"


class KitError(Exception):
    pass


def root():
    pdk = os.environ.get("PDK", KIT)
    if pdk != KIT:
        raise KitError(f"PDK is {pdk!r}; this project runs only on {KIT}")
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT


def path(relative):
    found = root() / relative
    if not found.is_file():
        raise KitError(f"kit file missing: {found}")
    return found


def stdcell_spice():
    return path("libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")


def stdcell_lef():
    return path("libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef")


def stdcell_liberty(corner="typ_1p20V_25C"):
    return path(f"libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib")


def stdcell_verilog():
    return path("libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v")


def spiceinit():
    return path("libs.tech/ngspice/.spiceinit")


def environment():
    """Environment for an ngspice run on the kit."""
    env = dict(os.environ)
    env["PDK"] = KIT
    env["PDK_ROOT"] = str(root().parent)
    return env
