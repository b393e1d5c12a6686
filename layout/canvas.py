# ============================================================================
# canvas.py                    shapes and pictures for the layout scripts
# ============================================================================

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff":  (65, 20), "tap":   (65, 44), "poly":   (66, 20),
    "licon": (66, 44), "li":    (67, 20), "mcon":  (67, 44), "met1":   (68, 20),
    "via":   (68, 44), "met2":  (69, 20), "via2":  (69, 44), "met3":   (70, 20),
    "via3":  (70, 44), "met4":  (71, 20), "capm":  (89, 44), "polyres": (66, 13),
    "rpm":   (86, 20), "nsdm":  (93, 44), "psdm":  (94, 20), "npc":    (95, 20),
    "hvi":   (75, 20), "hvtp":  (78, 44), "label": (68, 5),  "label4": (71, 5),
    "device": (236, 0),
}

layout = db.Layout()
layout.dbu = 0.001
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
cell = None
place = db.DCplxTrans()


def new_cell(name):
    global cell
    cell = layout.create_cell(name)
    return cell


def box(name, x1, y1, x2, y2):
    shape = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    cell.shapes(layer[name]).insert(place * shape)


def square(name, x, y, size):
    box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(text, x, y, on="label"):
    cell.shapes(layer[on]).insert(db.DText(text, db.DTrans(place * db.DPoint(x, y))))


def picture(gds, png, hidden, width=640):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(gds, True)
    hidden = [LAYERS[name] for name in hidden]
    node = view.begin_layers()
    while not node.at_end():
        if (node.current().source_layer, node.current().source_datatype) in hidden:
            node.current().visible = False
        node.next()
    view.max_hier()
    view.zoom_fit()
    bbox = view.active_cellview().cell.dbbox()
    view.save_image(png, width, int(width * bbox.height() / bbox.width()) + 20)
