"""Write the GDS of self-written Magic test cells, for the sign-off gates that read GDS.

No GDS is committed: the cells stay as .mag files in tests/cases/, and write_gds writes each
cell's GDS in a tmp folder with Magic (`load X; gds write X.gds` in one session per cell), so
the GDS a test feeds a gate is what Magic's GDS writer makes of the case.
"""
import shutil
from pathlib import Path

from kits.load import load_kit
from signoff.magic_run import run_magic, tcl_guard


def write_gds(case_dir, cells, dest, kit_name="sky130A"):
    """Write <dest>/<cell>.gds for each cell (its .mag and subcells' in case_dir); return dest."""
    dest = Path(dest)
    work = dest / "magic-gds-write"
    work.mkdir(parents=True, exist_ok=True)
    for mag in Path(case_dir).glob("*.mag"):
        shutil.copy2(mag, work / mag.name)
    kit = load_kit(kit_name)
    for cell in cells:
        script = work / f"write-{cell}.tcl"
        script.write_text(tcl_guard(f"load {cell}\ngds write {cell}.gds\n"))
        run_magic(kit, script, work, work / f"write-{cell}.log")
        shutil.move(str(work / f"{cell}.gds"), str(dest / f"{cell}.gds"))
    return dest
