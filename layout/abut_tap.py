import argparse
import sys

import klayout.db as db

BOUNDARY = (189, 4)


def fail(message):
    sys.stderr.write('abut_tap: %s\n' % message)
    sys.exit(1)


def read_top(path, name):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail('cannot read %s: %s' % (path, error))
    cell = layout.cell(name)
    if cell is None:
        fail('%s has no cell %s' % (path, name))
    return layout, cell


def boundary(layout, cell, path):
    index = layout.find_layer(*BOUNDARY)
    if index is None:
        fail('%s has no prBoundary %d/%d' % (path, *BOUNDARY))
    box = cell.dbbox_per_layer(index)
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        fail('%s: cell %s has no prBoundary shape' % (path, cell.name))
    return box


parser = argparse.ArgumentParser()
parser.add_argument('cell')
parser.add_argument('cell_gds')
parser.add_argument('tap_gds')
parser.add_argument('output')
parser.add_argument('--tap', default='tap_1')
parser.add_argument('--filler', nargs=2, metavar=('NAME', 'GDS'),
                    help='a filler column between the tap column and the cell')
args = parser.parse_args()

cell_layout, cell_top = read_top(args.cell_gds, args.cell)
tap_layout, tap_top = read_top(args.tap_gds, args.tap)
cell_box = boundary(cell_layout, cell_top, args.cell_gds)
tap_box = boundary(tap_layout, tap_top, args.tap_gds)
columns = [(args.tap, tap_top, tap_box)]
if args.filler:
    filler_name, filler_gds = args.filler
    filler_layout, filler_top = read_top(filler_gds, filler_name)
    filler_box = boundary(filler_layout, filler_top, filler_gds)
    if abs(filler_box.height() - tap_box.height()) > cell_layout.dbu / 2:
        fail('filler %s is %.3f um tall, not one %.3f um tap row'
             % (filler_name, filler_box.height(), tap_box.height()))
    columns.append((filler_name, filler_top, filler_box))

# row count from the prBoundary
rows = round(cell_box.height() / tap_box.height())
if rows < 1 or abs(rows * tap_box.height() - cell_box.height()) > cell_layout.dbu / 2:
    fail('cell %s is %.3f um tall, not a whole number of %.3f um tap rows'
         % (args.cell, cell_box.height(), tap_box.height()))

output = db.Layout()
output.dbu = cell_layout.dbu
top = output.create_cell(args.cell + '_tapped')
cell = output.create_cell(args.cell)
cell.copy_tree(cell_top)
top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans()))

# columns leftward from the cell, the filler first if there is one, odd rows
# mirrored about x
right = cell_box.left
for name, source, box in reversed(columns):
    column = output.create_cell(name)
    column.copy_tree(source)
    x = right - box.right
    for row in range(rows):
        if row % 2 == 0:
            y = cell_box.bottom + row * box.height() - box.bottom
            trans = db.DTrans(db.DTrans.R0, db.DVector(x, y))
        else:
            y = cell_box.bottom + (row + 1) * box.height() + box.bottom
            trans = db.DTrans(db.DTrans.M0, db.DVector(x, y))
        top.insert(db.DCellInstArray(column.cell_index(), trans))
    right -= box.width()

outline = db.DBox(right, cell_box.bottom, cell_box.right, cell_box.top)
top.shapes(output.layer(*BOUNDARY)).insert(outline)

output.write(args.output)
print('rows %d' % rows)
