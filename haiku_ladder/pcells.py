"""The kit's KLayout PCell library, loaded with a temporary folder of its own."""

import atexit
import os
import shutil
import sys
import tempfile
from pathlib import Path


def load():
    """Register the library SG13_dev."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
    sys.path[0:0] = [str(kit), str(kit / "pycell4klayout-api/source/python")]

    # The library writes its preprocessed modules under fixed names in the temporary
    # folder and removes them again, so two layouts built at once collide there.
    folder = tempfile.mkdtemp(prefix="pcells-")
    atexit.register(shutil.rmtree, folder, True)
    tempfile.tempdir = folder
    import sg13g2_pycell_lib  # noqa: F401
