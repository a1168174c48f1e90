"""Runs the tests on the kit whatever the login shell sets PDK to."""

import os

# set on import, before any test module imports twilight
os.environ["PDK"] = "ihp-sg13g2"
os.environ.setdefault("PDK_ROOT", "/opt/pdk")
