import sys

import klayout.db as db


def read_flat(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    regions = {}
    texts = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        key = (info.layer, info.datatype)
        region = db.Region(top.begin_shapes_rec(index))
        region.merge()
        regions[key] = region
        labels = set()
        shapes = top.begin_shapes_rec(index)
        while not shapes.at_end():
            if shapes.shape().is_text():
                text = shapes.shape().text.transformed(shapes.trans())
                labels.add((text.string, text.x, text.y))
            shapes.next()
        texts[key] = labels
    return layout.dbu, top.dbbox(), regions, texts


# Flattened XOR of every layer and the texts on it. Exits 1 on any difference.
dbu_a, box_a, regions_a, texts_a = read_flat(sys.argv[1])
dbu_b, box_b, regions_b, texts_b = read_flat(sys.argv[2])
print("bbox %s %s" % (box_a, box_b))
different = 0
for key in sorted(set(regions_a) | set(regions_b)):
    a = regions_a.get(key, db.Region())
    b = regions_b.get(key, db.Region())
    xor = a ^ b
    same = xor.is_empty() and texts_a.get(key, set()) == texts_b.get(key, set())
    if not same:
        different += 1
    print("layer %d/%d polygons %d %d xor_um2 %.4f %s" % (
        key[0], key[1], a.count(), b.count(), xor.area() * dbu_a * dbu_a,
        "same" if same else "DIFFERENT"))
print("layers_different = %d" % different)
sys.exit(1 if different or box_a != box_b or dbu_a != dbu_b else 0)
