import sys

import klayout.db as db


def layer_of(field):
    layer, datatype = field.split("/")
    return db.LayerInfo(int(layer), int(datatype))


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: gds_recipe.py RECIPE GDS CELL")
    recipe, path, name = sys.argv[1:]
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)

    with open(recipe) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split("#")[0].split()
            if not fields:
                continue
            try:
                if fields[0] == "TEXT" and len(fields) == 5:
                    text = db.DText(fields[4], float(fields[2]), float(fields[3]))
                    cell.shapes(layout.layer(layer_of(fields[1]))).insert(text)
                elif len(fields) == 5:
                    box = db.DBox(*(float(value) for value in fields[1:]))
                    cell.shapes(layout.layer(layer_of(fields[0]))).insert(box)
                else:
                    raise ValueError("wrong field count")
            except ValueError as error:
                sys.exit(f"{recipe}:{number}: {error}: {line.strip()}")

    layout.write(path)


if __name__ == "__main__":
    main()
