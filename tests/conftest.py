# ------------------------------------------------------------------------------
# conftest.py  fixtures shared by the block tests
# ------------------------------------------------------------------------------

import os
import subprocess
from pathlib import Path

import pytest

PLATFORM_LIB = Path("/opt/orfs/flow/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib")


# Icarus does not support the edge-sensitive ifnone paths of the kit's own
# Verilog models and reports each one, so these tests simulate kit cells from
# models that Yosys writes from the Liberty. wadsum.gatesim takes the kit's
# models as the platform ships them.
@pytest.fixture(scope="session")
def kit_models(tmp_path_factory):
    path = tmp_path_factory.mktemp("kit") / "kit_cells.v"
    subprocess.run(["yosys", "-q", "-p", f"read_liberty -ignore_miss_func {PLATFORM_LIB}; write_verilog -noattr {path}"],
                   check=True, env={**os.environ, "TMPDIR": "/tmp"})
    return path
