# Sampler chain layout picture

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

CHAIN = ("calmux", "master_th", "buffer", "slave_th")
GAP_UM = 4.0


def progress(message):
    print(f"plot: {message}", file=sys.stderr, flush=True)


def chain_layout(folder):
    """One layout holding the four drawn blocks side by side, in chain order."""
    layout = db.Layout()
    top = layout.create_cell("sampler_chain")
    x = 0.0
    for name in CHAIN:
        path = folder / f"{name}.gds"
        if not path.exists():
            raise SystemExit(f"plot: {path} is missing (run make layout)")

        # copy the block in and place it to the right of the previous one
        block = db.Layout()
        block.read(str(path))
        source = block.cell(name)
        if source is None:
            raise SystemExit(f"plot: {path} has no cell {name}")
        target = layout.create_cell(name)
        target.copy_tree(source)
        box = target.dbbox()
        top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        progress(f"{name}: {box.width():.2f} x {box.height():.2f} um")
        x += box.width() + GAP_UM
    return layout


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the sampler chain's blocks as a PNG.")
    parser.add_argument("folder", type=Path, help="folder with the blocks' GDS files")
    parser.add_argument("output", type=Path, help="PNG to write")
    parser.add_argument("--width", type=int, default=1200)
    parser.add_argument("--height", type=int, default=400)
    arguments = parser.parse_args(argv)

    layout = chain_layout(arguments.folder)
    scratch = arguments.output.with_name(arguments.output.stem + "_scratch.gds")
    layout.write(str(scratch))

    # render with the kit's layer colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(scratch), True)
    properties = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(arguments.output), arguments.width, arguments.height)
    scratch.unlink()
    progress(f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
