# one KLayout PCell of the kit, flattened under a name of its own:
# python3 layout/pcell.py GDS NAME DEVICE [PARAMETER=VALUE ...]
# for example: python3 layout/pcell.py build/layout/nmos_w40_ng8.gds nmos_w40_ng8 nmosHV w=40u l=0.45u ng=8
import os, shutil, sys, tempfile

# The library writes each preprocessed module under a fixed name in the temporary
# folder and removes it after loading, so two runs sharing a folder can lose each
# other's files. Every run gets a folder of its own.
own = tempfile.mkdtemp(prefix="pcell-")
tempfile.tempdir = own
os.environ["TMPDIR"] = own

try:
    pycells = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
    sys.path += [pycells, pycells + "/pycell4klayout-api/source/python"]
    import klayout.db as db, sg13g2_pycell_lib

    path, name, device = sys.argv[1:4]
    parameters = {}
    for item in sys.argv[4:]:
        key, value = item.split("=", 1)
        parameters[key] = int(value) if value.isdigit() else value

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    cell = layout.create_cell(device, "SG13_dev", parameters)
    if cell is None:
        sys.exit(f"pcell: SG13_dev has no device {device}")
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    top.flatten(True)

    # written beside its place and moved in whole, since two builds may want one cell
    partial = f"{path[:-4]}.{os.getpid()}.gds"
    layout.write(partial)
    os.replace(partial, path)
finally:
    shutil.rmtree(own, ignore_errors=True)
