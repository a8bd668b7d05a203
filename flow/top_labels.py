import argparse
import sys

import klayout.db as db


def fail(message):
    sys.stderr.write('top_labels: %s\n' % message)
    sys.exit(1)


parser = argparse.ArgumentParser()
parser.add_argument('source')
parser.add_argument('target')
parser.add_argument('top', nargs='?', help='the top cell, when the GDS has more than one')
args = parser.parse_args()

layout = db.Layout()
try:
    layout.read(args.source)
except RuntimeError as error:
    fail('cannot read %s: %s' % (args.source, error))

if args.top:
    top = layout.cell(args.top)
    if top is None:
        fail('%s has no cell %s' % (args.source, args.top))
else:
    tops = list(layout.each_top_cell())
    if len(tops) != 1:
        fail('%s has %d top cells, so one must be named' % (args.source, len(tops)))
    top = layout.cell(tops[0])

# The deck's flat mode joins every label on a net into its name (IN,in_a),
# and such a name fails the strict port check.
removed = 0
for index in top.called_cells():
    cell = layout.cell(index)
    for layer in layout.layer_indexes():
        shapes = cell.shapes(layer)
        texts = list(shapes.each(db.Shapes.STexts))
        for text in texts:
            shapes.erase(text)
        removed += len(texts)

kept = sum(len(list(top.shapes(layer).each(db.Shapes.STexts))) for layer in layout.layer_indexes())

try:
    layout.write(args.target)
except RuntimeError as error:
    fail('cannot write %s: %s' % (args.target, error))
print('removed %d labels below %s, kept %d of its own' % (removed, top.name, kept))
