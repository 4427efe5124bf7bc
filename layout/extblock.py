# Magic writes rppd without EXTBlock (111/0), so it is added here over the
# pSD and SalBlock of every rppd cell, as the kit's own rppd draws it.
import klayout.db as db

layout = db.Layout()
layout.read(gds)
psd = layout.layer(14, 0)
salblock = layout.layer(28, 0)
extblock = layout.layer(111, 0)
resistors = 0
for cell in layout.each_cell():
    if not cell.name.startswith("rppd"):
        continue
    region = db.Region(cell.shapes(psd)) + db.Region(cell.shapes(salblock))
    if region.is_empty():
        raise RuntimeError(f"{cell.name} has no pSD or SalBlock")
    cell.shapes(extblock).insert(region.merged())
    resistors += 1
if resistors == 0:
    raise RuntimeError(f"{gds} holds no rppd cell")
layout.write(out)
