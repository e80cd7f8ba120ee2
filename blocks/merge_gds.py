#!/usr/bin/env python3
import argparse
import os
import sys

import klayout.db as db


def fail(message):
    print(f"merge_gds: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--def", dest="def_path", required=True)
    parser.add_argument("--top", required=True)
    parser.add_argument("--tech", required=True, help="KLayout .lyt with the LEF/DEF layer map")
    parser.add_argument("--lef", nargs="+", required=True)
    parser.add_argument("--gds", nargs="+", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    for path in [args.def_path, args.tech, *args.lef, *args.gds]:
        if not os.path.isfile(path):
            fail(f"{path} not found")

    technology = db.Technology()
    technology.load(args.tech)
    options = technology.load_layout_options
    options.lefdef_config.lef_files = [os.path.abspath(path) for path in args.lef]
    config = options.lefdef_config
    config.read_lef_with_def = False

    # KLayout 0.30 ignores the suffixes that the platform's .lyt spells in the older form
    for name in ("routing_suffix", "special_routing_suffix", "via_geometry_suffix"):
        setattr(config, name, ".drawing")
    config.pins_suffix = ".pin"
    config.lef_pins_suffix = ".pin"
    config.labels_suffix = ".label"
    config.lef_labels_suffix = ".label"
    config.produce_cell_outlines = False
    config.produce_placement_blockages = False
    config.produce_regions = False
    config.produce_obstructions = False
    config.produce_blockages = False

    layout = db.Layout()
    layout.read(args.def_path, options)
    top = layout.cell(args.top)
    if top is None:
        fail(f"{args.def_path} has no design {args.top}")

    # The DEF's pins land on the pin purpose alone, which would leave their
    # labels on no drawn metal, so every pin shape of the top cell is drawn too.
    purposes = {}
    for line in config.layer_map.to_string().splitlines():
        name, _, target = line.partition(" : ")
        layer, _, purpose = name.strip().partition(".")
        purposes.setdefault(layer, {})[purpose] = db.LayerInfo.from_string(target.strip())
    for layer, mapped in purposes.items():
        if "pin" not in mapped:
            continue
        pin = layout.find_layer(mapped["pin"])
        if pin is None or top.shapes(pin).is_empty():
            continue
        if "drawing" not in mapped:
            fail(f"pins on {layer} have no drawing layer to go on")
        top.shapes(layout.layer(mapped["drawing"])).insert(top.shapes(pin), db.Shapes.SAll & ~db.Shapes.STexts)

    # drop the LEF abstracts so that the GDS cells of the same names fill them
    for cell in layout.each_cell():
        if cell.cell_index() != top.cell_index() and not cell.name.startswith("VIA_"):
            cell.clear()
    for path in args.gds:
        layout.read(path)

    merged = db.Layout()
    merged.dbu = layout.dbu
    merged.create_cell(args.top).copy_tree(top)

    unmapped = [str(merged.get_info(index)) for index in merged.layer_indexes()
                if merged.get_info(index).layer < 0]
    if unmapped:
        fail("layers with no GDS number: " + ", ".join(sorted(unmapped)))

    empty = [cell.name for cell in merged.each_cell() if cell.is_empty()]
    if empty:
        fail("no GDS for " + ", ".join(sorted(empty)))

    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    merged.write(args.out)
    print(f"merge_gds: {args.out} with {merged.cells()} cells")


if __name__ == "__main__":
    main()
