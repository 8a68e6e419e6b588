"""The kit's PCells for cap_cmim, rppd and rsil, each distinct size written once to its own GDS."""

import os
import pathlib
import sys

FOLDER = pathlib.Path("build/passives")
PCELLS = {"cap_cmim": "cmim", "rppd": "rppd", "rsil": "rsil"}


def _library():
    kit = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout"
    os.environ.setdefault("KLAYOUT_PATH", str(kit))
    for path in (kit / "python", kit / "python/pycell4klayout-api/source/python"):
        if str(path) not in sys.path:
            sys.path.insert(0, str(path))
    import klayout.db as db
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    return db


def name(model, values):
    sizes = "_".join(f"{key}{values[key].rstrip('u').replace('.', 'p')}" for key in ("w", "l", "b") if key in values)
    return f"{model}_{sizes}"


def draw(model, values):
    """Path of the GDS that holds one cell, named by name(), of the device at these sizes."""
    cell_name = name(model, values)
    path = FOLDER / f"{cell_name}.gds"
    if path.exists():
        return path, cell_name
    db = _library()
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    parameters = {key: values[key] for key in ("w", "l", "b") if key in values}
    pcell = layout.create_cell(PCELLS[model], "SG13_dev", parameters)
    if pcell is None or pcell.bbox().empty():
        raise RuntimeError(f"the kit's PCell {PCELLS[model]} drew nothing for {parameters}")
    top = layout.create_cell(cell_name)
    top.insert(db.CellInstArray(pcell.cell_index(), db.Trans()))
    top.flatten(True)
    FOLDER.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.add_cell(top.cell_index())
    # write to a temporary name first, so that an interrupted run leaves no half file behind
    partial = path.with_suffix(".part")
    layout.write(str(partial), options)
    partial.rename(path)
    return path, cell_name
