"""Schematic picture, from xschem's SVG export."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

RCFILE = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.tech/xschem/xschemrc"
FONT = "DejaVu Sans"

# text extents in schematic units, per unit of text size
CHARACTER_WIDTH = 35
LINE_HEIGHT = 60
SYMBOL_MARGIN = 120


def drawing_area(text):
    """Corners of the drawing in schematic units, with room for symbol and comment text."""
    xs, ys = [], []
    for match in re.finditer(r"^N (\S+) (\S+) (\S+) (\S+) ", text, re.M):
        xs += [float(match[1]), float(match[3])]
        ys += [float(match[2]), float(match[4])]
    for match in re.finditer(r"^C \{[^}]*\} (\S+) (\S+) ", text, re.M):
        x, y = float(match[1]), float(match[2])
        xs += [x - SYMBOL_MARGIN, x + SYMBOL_MARGIN]
        ys += [y - SYMBOL_MARGIN, y + SYMBOL_MARGIN]
    for match in re.finditer(r"^T \{([^}]*)\} (\S+) (\S+) \S+ (\S+) (\S+) ", text, re.M):
        lines = match[1].split("\n")
        x, y, flip, size = float(match[2]), float(match[3]), match[4] == "1", float(match[5])
        width = max(len(line) for line in lines) * CHARACTER_WIDTH * size
        xs.append(x - width if flip else x + width)
        xs.append(x)
        ys += [y, y + len(lines) * LINE_HEIGHT * size]
    if not xs:
        raise RuntimeError("nothing drawn")
    return min(xs), min(ys), max(xs), max(ys)


def export_svg(schematic, svg, width):
    """Write the whole drawing as SVG, on a white background.

    The area is given explicitly, because without a window xschem's full view
    keeps a fixed shape and cuts off the top and bottom of a wide drawing.
    """
    x1, y1, x2, y2 = drawing_area(schematic.read_text())
    height = round(width * (y2 - y1) / (x2 - x1))
    command = [
        "xschem", "-q", "-x", "--rcfile", str(RCFILE),
        "--tcl", "set dark_colorscheme 0",
        "--command", f"xschem print svg {svg} {width} {height} {x1} {y1} {x2} {y2}",
        str(schematic),
    ]
    subprocess.run(command, check=True, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL, timeout=120)
    if not svg.exists() or svg.stat().st_size == 0:
        raise RuntimeError(f"xschem wrote no SVG for {schematic}")


def inline_styles(text):
    """Move the layer classes into each element and name a font.

    ImageMagick's own SVG renderer stops on xschem's style classes
    and has no default font, so the picture is given both inline.
    """
    styles = dict(re.findall(r"\.(l\d+)\{([^}]*)\}", text))
    if not styles:
        raise RuntimeError("SVG has no layer styles")

    def attributes(match):
        pairs = (item.split(":", 1) for item in styles[match[1]].split(";") if ":" in item)
        return " ".join(f'{key.strip()}="{value.strip()}"' for key, value in pairs)

    text = re.sub(r"<style.*?</style>", "", text, flags=re.S)
    text = re.sub(r'class="(l\d+)"', attributes, text)
    return text.replace("<text ", f'<text font-family="{FONT}" ')


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("schematic", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=3200)
    args = parser.parse_args(argv)

    with tempfile.TemporaryDirectory() as folder:
        raw, fixed = Path(folder) / "raw.svg", Path(folder) / "fixed.svg"
        print(f"plot: {args.schematic} to SVG")
        export_svg(args.schematic.resolve(), raw, args.width)
        fixed.write_text(inline_styles(raw.read_text()))

        # Render with ImageMagick 7 and keep 64 colours, so the file stays small.
        print(f"plot: SVG to {args.png}")
        subprocess.run(
            ["magick", str(fixed), "-background", "white", "-flatten", "-trim", "+repage", "-bordercolor", "white", "-border", "40", "-colors", "64", f"PNG8:{args.png}"],
            check=True, timeout=120,
        )
    print(f"plot: {args.png} ({args.png.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
