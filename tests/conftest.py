"""Shared set-up of the tests"""

import os

# Run every make of the tests as a top-level make, because under `make unit` the inherited
# MAKEFLAGS and MAKELEVEL add "Entering directory" lines and pass the outer make's options on.
for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL"):
    os.environ.pop(name, None)
