import os
import shutil
from pathlib import Path


class KitError(Exception):
    pass


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def models():
    """The kit's MOS corner library."""
    return pdk_root() / "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"


def simulator(folder, *lines):
    """Environment for ngspice runs below the folder: the kit's init file, one thread, and any further init lines."""
    init = pdk_root() / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not init.is_file():
        raise KitError(f"no ngspice init file of the kit at {init}")
    if not shutil.which("ngspice"):
        raise KitError("ngspice is not installed")
    (folder / ".spiceinit").write_text(init.read_text() + "".join(f"{line}\n" for line in ("set num_threads=1", *lines)))
    return dict(os.environ, PDK_ROOT=str(pdk_root()), PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")


def fresh_folder(base, force):
    """Make an empty run folder; an existing one is replaced only when forced, and is otherwise kept (False)."""
    if base.exists():
        if not force:
            return False
        shutil.rmtree(base)
    base.mkdir(parents=True)
    return True
