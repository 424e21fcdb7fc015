# ============================================================================
# gds_cell.py -- read one cell of a GDS for the layout rules
# ============================================================================

import os

import pya


class Undecided(Exception):
    pass


def load(path, name):
    if not path:
        raise Undecided("no layout named (-rd gds=PATH)")
    if not os.path.isfile(path):
        raise Undecided("no layout at %s" % path)

    # KLayout guesses the format of what it reads, so a file that is not a
    # GDS stream is refused by its first record before it is read.
    with open(path, "rb") as stream:
        head = stream.read(4)
    if head != b"\x00\x06\x00\x02":
        raise Undecided("%s is not a GDS stream" % path)

    layout = pya.Layout()
    try:
        layout.read(path)
    except Exception as problem:
        raise Undecided("cannot read %s: %s" % (path, str(problem).splitlines()[0]))

    if name:
        cell = layout.cell(name)
        if cell is None:
            raise Undecided("%s has no cell %s" % (path, name))
    else:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            raise Undecided("%s has %d top cells, name one with -rd top=CELL" % (path, len(tops)))
        cell = tops[0]
    return layout, cell
