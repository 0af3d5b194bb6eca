import argparse
import os
import re
import sys

import klayout.db as db

# Cut, name, size in um as Magic writes it, lower and upper landings
CUTS = (
    ((66, 44), "licon1", 0.17, ((65, 20), (65, 44), (66, 20)), ((67, 20),)),
    ((67, 44), "mcon", 0.17, ((67, 20),), ((68, 20),)),
    ((68, 44), "via", 0.15, ((68, 20),), ((69, 20),)),
    ((69, 44), "via2", 0.20, ((69, 20),), ((70, 20),)),
    ((70, 44), "via3", 0.20, ((70, 20),), ((71, 20),)),
    ((71, 44), "via4", 0.80, ((71, 20),), ((72, 20),)),
)
NAMES = {66: "poly", 67: "li1", 68: "met1", 69: "met2", 70: "met3", 71: "met4", 72: "met5"}
LEF_LAYERS = {name: layer for layer, name in NAMES.items() if layer != 66}
DIFF, TAP, POLY, NWELL = (65, 20), (65, 44), (66, 20), (64, 20)
NAMED_BLOCKS = {"LIBRARY": ("MACRO", "SITE", "LAYER", "VIA", "VIARULE", "NONDEFAULTRULE"), "MACRO": ("PIN",)}
STARTS = {"END", "RECT", "POLYGON", "PORT", "PIN", "OBS", "MACRO"}  # never inside a macro statement


class Unusable(Exception):
    pass


class Audit:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.dbu = layout.dbu
        self.failures = 0

    def region(self, *pairs):
        merged = db.Region()
        for pair in pairs:
            index = self.layout.find_layer(*pair)
            if index is not None:
                merged += db.Region(self.cell.begin_shapes_rec(index))
        return merged

    def texts(self, layer, datatype):
        index = self.layout.find_layer(layer, datatype)
        return [] if index is None else list(db.Texts(self.cell.begin_shapes_rec(index)).each())

    def place(self, x, y):
        return f"({x * self.dbu:.3f}, {y * self.dbu:.3f})"

    def corner(self, shape):
        return self.place(shape.bbox().left, shape.bbox().bottom)

    def fail(self, rule, layer, where, message):
        layer = layer if isinstance(layer, str) else f"{layer[0]}/{layer[1]}"
        at = f" at {where}" if where else ""
        print(f"gds_audit: {self.cell.name}: {rule}: {layer}{at}: {message}")
        self.failures += 1

    def passed(self, rule, before, details):
        if self.failures == before:
            print(f"gds_audit: {self.cell.name}: {rule}: pass ({details})")


# INPUTS
def read_text(path, kind):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise Unusable(f"cannot read {kind} {path}: {error.strerror}")


def read_gds(path, name):
    if not os.path.isfile(path):
        raise Unusable(f"no GDS file {path}")
    with open(path, "rb") as handle:
        head = handle.read(4)
    if head != b"\x00\x06\x00\x02":
        raise Unusable(f"cannot read {path} as GDS: {'no GDS header record' if head else 'empty file'}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Unusable(f"cannot read {path} as GDS: {str(error).splitlines()[0]}")
    cell = layout.cell(name)
    if cell is None:
        raise Unusable(f"no cell {name} in {path}")
    return layout, cell


def read_lyp(path):
    text = read_text(path, "layer list")
    pairs = re.findall(r"<source>\s*(\d+)/(\d+)@\d+\s*</source>", text)
    if not pairs:
        raise Unusable(f"no layer/datatype sources in layer list {path}")
    return {(int(layer), int(datatype)) for layer, datatype in pairs}


def read_ports(path, name):
    lines = read_text(path, "CDL").splitlines()
    for number, line in enumerate(lines):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1].lower() == name.lower():
            fields = fields[2:]
            for following in lines[number + 1:]:
                if not following.startswith("+"):
                    break
                fields += following[1:].split()
            return [field for field in fields if "=" not in field and field.lower() != "params:"]
    raise Unusable(f"no .subckt {name} in CDL {path}")


# LEF
# Pins of MACRO name as {pin: {layer: [(x1, y1, x2, y2)]}}. Every statement
# ends with ";" and every block with END, so a stray token shows up as a
# statement that never ends or a RECT that is not four numbers.
def read_lef(path, name):
    lines = read_text(path, "LEF").splitlines()
    tokens = [(token, number) for number, line in enumerate(lines, 1)
              for token in re.findall(r'"[^"]*"|;|[^\s;"]+|"', line.split("#")[0])]
    if not tokens:
        raise Unusable(f"empty LEF {path}")

    def broken(number, message):
        raise Unusable(f"cannot parse LEF {path} line {number}: {message}")

    stack, pins, layer, position = [], None, None, 0
    while position < len(tokens):
        token, number = tokens[position]
        word = token.upper()
        following = tokens[position + 1][0] if position + 1 < len(tokens) else None
        context = stack[-1][0] if stack else "LIBRARY"

        # Block ends and starts
        if word == "END":
            if not stack:
                if following and following.upper() == "LIBRARY":
                    break
                broken(number, "END outside any block")
            kind, label, opened = stack.pop()
            if label is not None and following != label:
                broken(number, f"{kind} {label} from line {opened} is not closed by END {label}")
            position += 1 if label is None else 2
            continue
        if word in NAMED_BLOCKS.get(context, ()):
            if following is None:
                broken(number, f"{word} without a name")
            stack.append((word, following, number))
            if word == "MACRO" and following == name:
                pins = {}
            elif word == "PIN" and stack[0][1] == name:
                pins[following] = {}
            while position < len(tokens) and tokens[position][1] == number:
                position += 1
            continue
        if (context, word) in (("MACRO", "OBS"), ("PIN", "PORT"), ("LIBRARY", "UNITS"), ("LIBRARY", "PROPERTYDEFINITIONS")):
            stack.append((word, word if context == "LIBRARY" else None, number))
            layer = None
            position += 1
            continue

        # Statements
        end = position
        while end < len(tokens) and tokens[end][0] != ";":
            end += 1
        fields = [field for field, _ in tokens[position + 1:end]]
        if end == len(tokens) or (stack and stack[0][0] == "MACRO" and STARTS & {field.upper() for field in fields}):
            broken(number, f"{token} statement has no closing ;")
        if context in ("PORT", "OBS") and word == "LAYER":
            layer = fields[0] if fields else broken(number, "LAYER without a name")
        elif context in ("PORT", "OBS") and word == "RECT":
            if fields and fields[0].upper() == "MASK":
                fields = fields[2:]
            try:
                values = tuple(float(field) for field in fields)
            except ValueError:
                values = ()
            if len(values) != 4 or layer is None:
                broken(number, "RECT needs a LAYER and four numbers")
            if context == "PORT" and stack[0][1] == name:
                pins[stack[-2][1]].setdefault(layer, []).append(values)
        position = end + 1

    if stack:
        kind, label, opened = stack[-1]
        broken(opened, f"{kind} {label} is never closed" if label else f"{kind} is never closed")
    if pins is None:
        raise Unusable(f"no MACRO {name} in LEF {path}")
    return pins


# LAYERS
def layers_rule(audit, named, lyp):
    before, count, seen = audit.failures, 0, 0
    for index in audit.layout.layer_indexes():
        info = audit.layout.get_info(index)
        boxes = []
        iterator = audit.cell.begin_shapes_rec(index)
        while not iterator.at_end():
            boxes.append(iterator.shape().bbox().transformed(iterator.trans()))
            iterator.next()
        if not boxes:
            continue
        count += len(boxes)
        seen += 1
        if (info.layer, info.datatype) not in named:
            first = min(boxes, key=lambda box: (box.left, box.bottom))
            audit.fail("layers", (info.layer, info.datatype), audit.corner(first),
                       f"{len(boxes)} shape(s) on a layer/datatype that {lyp} does not name")
    audit.passed("layers", before, f"{count} shapes on {seen} layer/datatype pairs, all named in {lyp}")


# CUTS
def cuts_rule(audit):
    before, counts = audit.failures, []
    for pair, name, size, below, above in CUTS:
        cuts = audit.region(pair)
        counts.append(f"{cuts.count()} {name}")
        side = round(size / audit.dbu)
        landings = [(audit.region(*pairs), " or ".join(f"{layer}/{datatype}" for layer, datatype in pairs))
                    for pairs in (below, above)]
        for cut in cuts.each():
            box = cut.bbox()
            if not cut.is_box() or box.width() != side or box.height() != side:
                audit.fail("cuts", pair, audit.corner(cut),
                           f"{name} is {box.width() * audit.dbu:.3f} x {box.height() * audit.dbu:.3f} um, "
                           f"Magic writes a {size:.3f} um square")
            for landing, landing_names in landings:
                if not (db.Region(cut) - landing).is_empty():
                    audit.fail("cuts", pair, audit.corner(cut), f"{name} is not inside its landing on {landing_names}")
    audit.passed("cuts", before, ", ".join(counts))


# PINS
# Every pin shape with its layer and the names of the labels on it.
def pin_shapes(audit):
    found = []
    for layer in NAMES:
        labels = audit.texts(layer, 5)
        for shape in audit.region((layer, 16)).each():
            names = sorted({text.string for text in labels if shape.inside(text.position())})
            found.append((layer, shape, names))
    return found


def pins_rule(audit, ports, pins):
    before, internal, labelled = audit.failures, 0, set()
    for layer in NAMES:
        for text in audit.texts(layer, 5):
            labelled.add(text.string)
            on_pin = any(found == layer and shape.inside(text.position()) for found, shape, _ in pins)
            if text.string in ports and not on_pin:
                audit.fail("pins", (layer, 5), audit.place(text.x, text.y),
                           f"{text.string} label is on no {layer}/16 pin shape (the label was not made a port)")
            elif not on_pin:
                internal += 1
    for port in ports:
        if port not in labelled:
            audit.fail("pins", "*/5", None, f"no label for CDL port {port}")
    for layer, shape, names in pins:
        if not names:
            audit.fail("pins", (layer, 16), audit.corner(shape), f"pin shape has no label on {layer}/5")
        elif len(names) > 1:
            audit.fail("pins", (layer, 16), audit.corner(shape), f"pin shape carries labels {' and '.join(names)}")
        elif names[0] not in ports:
            audit.fail("pins", (layer, 16), audit.corner(shape), f"pin {names[0]} is not a port of the CDL subckt")
        outside = db.Region(shape) - audit.region((layer, 20))
        if not outside.is_empty():
            audit.fail("pins", (layer, 16), audit.corner(outside),
                       f"pin {'/'.join(names) or 'shape'} reaches outside its {NAMES[layer]} drawing ({layer}/20)")
    audit.passed("pins", before, f"{len(ports)} CDL ports on labelled pin shapes, {internal} internal labels")


# LEF PINS
# Magic writes RECTs in the cell's own frame whatever the ORIGIN, which only
# moves the placement point, so RECTs are compared as they stand.
def lef_rule(audit, lef, pins):
    before, notes, shapes = audit.failures, [], {}
    for layer, shape, names in pins:
        if len(names) == 1 and layer == 66:
            notes.append(f"poly pin {names[0]} not compared")
        elif len(names) == 1:
            shapes.setdefault(names[0], {}).setdefault(layer, db.Region()).insert(shape)
    for pin, layers in sorted(shapes.items()):
        if pin not in lef:
            layer, region = min(layers.items())
            audit.fail("lef", (layer, 16), audit.corner(region), f"pin {pin} has no PIN in the LEF")

    for pin, layers in sorted(lef.items()):
        if pin not in shapes:
            name, rects = min(layers.items()) if layers else ("LEF", [None])
            where = f"({rects[0][0]:.3f}, {rects[0][1]:.3f})" if rects[0] else None
            audit.fail("lef", (LEF_LAYERS[name], 16) if name in LEF_LAYERS else name, where,
                       f"LEF PIN {pin} has no GDS pin shape")
            continue
        for name, rects in sorted(layers.items()):
            if name not in LEF_LAYERS:
                audit.fail("lef", name, f"({rects[0][0]:.3f}, {rects[0][1]:.3f})",
                           f"LEF PIN {pin} is on {name}, which has no pin datatype")
                continue
            layer = LEF_LAYERS[name]
            wanted = db.Region()
            for rect in rects:
                wanted.insert(db.Box(*(round(value / audit.dbu) for value in rect)))
            drawn = shapes[pin].get(layer, db.Region())
            for extra, message in ((wanted - drawn, "LEF RECTs cover area with no pin shape"),
                                   (drawn - wanted, "pin shape area is missing from the LEF RECTs")):
                if not extra.is_empty():
                    audit.fail("lef", (layer, 16), audit.corner(extra), f"PIN {pin} {name}: {message}")
        for layer in sorted(set(shapes[pin]) - {LEF_LAYERS.get(name) for name in layers}):
            audit.fail("lef", (layer, 16), audit.corner(shapes[pin][layer]),
                       f"PIN {pin} has no {NAMES[layer]} RECTs in the LEF")
    audit.passed("lef", before, "; ".join([f"{len(lef)} LEF pins equal their pin shapes"] + notes))


# RINGS
# Shapes that meet only at a corner stay apart, because such a ring is open
# to the kit's rules.
def solid(region):
    region.min_coherence = True
    return region.merged()


def rings_rule(audit, enclose, loops):
    before = audit.failures
    tap = solid(audit.region(TAP))
    nwell = audit.region(NWELL)
    holes = sum(polygon.holes() for polygon in tap.each())
    details = [f"{holes} hole(s) in the tap region"]
    if enclose:
        transistors = audit.region(DIFF).merged().overlapping(audit.region(POLY))
        if transistors.is_empty():
            audit.fail("rings", DIFF, None, "no transistor diffusion (65/20 crossed by 66/20) to check")
        for kind, diffusions, ring, tap_kind in (("NMOS", transistors.outside(nwell), solid(tap - nwell), "ptap"),
                                                 ("PMOS", transistors.inside(nwell), solid(tap & nwell), "ntap")):
            for diffusion in diffusions.not_inside(ring.hulls() - ring).each():
                audit.fail("rings", DIFF, audit.corner(diffusion),
                           f"{kind} diffusion is not inside a closed {tap_kind} (65/44) ring")
            details.append(f"{diffusions.count()} {kind} enclosed by {tap_kind}")
        for diffusion in transistors.not_inside(nwell).not_outside(nwell).each():
            audit.fail("rings", DIFF, audit.corner(diffusion), "diffusion straddles the nwell (64/20) edge")
    if loops is not None and holes != loops:
        audit.fail("rings", TAP, None if tap.is_empty() else audit.corner(tap),
                   f"merged tap region has {holes} hole(s), expected {loops}")
    audit.passed("rings", before, ", ".join(details))


def main():
    parser = argparse.ArgumentParser(prog="gds_audit.py")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--cdl", required=True)
    parser.add_argument("--lef", required=True)
    parser.add_argument("--enclose", action="store_true")
    parser.add_argument("--loops", type=int)
    arguments = parser.parse_args()

    lyp = os.path.join(os.environ.get("PDK_ROOT") or "/opt/pdk", "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    try:
        layout, cell = read_gds(arguments.gds, arguments.cell)
        named = read_lyp(lyp)
        ports = read_ports(arguments.cdl, arguments.cell)
        lef = read_lef(arguments.lef, arguments.cell)
    except Unusable as error:
        print(f"gds_audit: {arguments.cell}: {error}")
        sys.exit(2)

    audit = Audit(layout, cell)
    pins = pin_shapes(audit)
    layers_rule(audit, named, os.path.basename(lyp))
    cuts_rule(audit)
    pins_rule(audit, ports, pins)
    lef_rule(audit, lef, pins)
    if arguments.enclose or arguments.loops is not None:
        rings_rule(audit, arguments.enclose, arguments.loops)
    sys.exit(1 if audit.failures else 0)


if __name__ == "__main__":
    main()
