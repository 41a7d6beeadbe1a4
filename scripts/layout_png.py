#!/usr/bin/env python3
"""Layout picture for the datasheet"""

import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path


def write_gds(mag, gds, home):
    """Stream the Magic cell out as GDS."""
    rc = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"
    script = Path(tempfile.mkdtemp()) / "gds.tcl"
    script.write_text(f"addpath {mag.parent}\nload {mag.stem}\ngds write {gds}\nquit -noprompt\n")
    env = dict(os.environ, HOME=str(home))
    Path(home).mkdir(parents=True, exist_ok=True)
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)],
                   check=True, env=env, stdout=subprocess.DEVNULL, cwd=mag.parent)
    if not gds.exists():
        sys.exit(f"layout_png: Magic wrote no {gds}")


def render(gds, png, width):
    import klayout.lay as lay

    # draw every layer with the kit's colours
    view = lay.LayoutView()
    view.load_layout(str(gds))
    props = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    view.load_layer_props(str(props))
    view.max_hier()
    box = view.active_cellview().layout().top_cell().dbbox().enlarged(2, 2)
    height = int(width * box.height() / box.width())
    view.zoom_box(box)
    view.save_image(str(png), width, height)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mag", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=1200)
    args = parser.parse_args()

    print(f"layout_png: streaming {args.mag}")
    gds = args.mag.with_suffix(".gds").resolve()
    write_gds(args.mag.resolve(), gds, Path("build/home").resolve())

    print(f"layout_png: drawing {args.png}")
    render(gds, args.png, args.width)
    return 0


if __name__ == "__main__":
    sys.exit(main())
