# --------------------------------------------------------------------------
# conftest.py   Shared helpers of the tool tests
# --------------------------------------------------------------------------

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))


def write_dat(path, columns):
    """Write columns the way ngspice wrdata does with wr_singlescale and
    wr_vecnames: a header of names padded to 16 characters, then rows of
    sign-padded %.8e fields, each followed by a space."""
    names = list(columns)
    length = len(columns[names[0]])
    lines = ["".join(f" {name:<15}" for name in names)]
    for row in range(length):
        lines.append("".join(f"{columns[name][row]: .8e} " for name in names))
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


@pytest.fixture
def project_root():
    return ROOT
