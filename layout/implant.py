import sys

import klayout.db as db

PSD = (14, 0)

gds_path, implant_path = sys.argv[1], sys.argv[2]
layout = db.Layout()
layout.read(gds_path)
top = layout.top_cell()
layer = layout.layer(*PSD)

region = db.Region(top.shapes(layer))
with open(implant_path) as implants:
    for number, line in enumerate(implants, 1):
        fields = line.split()
        if len(fields) != 4:
            sys.exit(f"{implant_path}:{number}: expected x1 y1 x2 y2, got {line.strip()!r}")
        x1, y1, x2, y2 = (float(field) for field in fields)
        region.insert(db.DBox(x1, y1, x2, y2).to_itype(layout.dbu))

top.shapes(layer).clear()
top.shapes(layer).insert(region.merged())
layout.write(gds_path)
