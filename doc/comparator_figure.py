"""Stacks the rendered sampler, preamp and latch into one figure of the comparator, each cropped to its drawing."""

import re
import subprocess
import sys
from pathlib import Path

POINT = re.compile(r"[ML]\s*(-?[\d.]+)[ ,](-?[\d.]+)|translate\((-?[\d.]+),\s*(-?[\d.]+)\)|c[xy]=\"(-?[\d.]+)\"")


def drawing_box(svg):
    xs, ys = [], []
    for match in re.finditer(r"<(path|text|circle)[^>]*>", svg):
        element = match.group(0)
        for point in re.finditer(r"[ML]\s*(-?[\d.]+)[ ,](-?[\d.]+)|translate\((-?[\d.]+),\s*(-?[\d.]+)\)", element):
            x, y = (point.group(1), point.group(2)) if point.group(1) else (point.group(3), point.group(4))
            xs.append(float(x))
            ys.append(float(y))
    if not xs:
        raise ValueError("no drawing found in the rendered sheet")
    margin = 20
    return min(xs) - margin, min(ys) - margin, max(xs) - min(xs) + 2 * margin + 60, max(ys) - min(ys) + 2 * margin


def main(render, output, width):
    parts = []
    top = 0.0
    wide = 0.0
    for cell in ("sampler", "preamp", "latch"):
        svg = (Path(render) / f"{cell}.svg").read_text()
        x, y, w, h = drawing_box(svg)
        body = svg[svg.index(">", svg.index("<svg")) + 1:svg.rindex("</svg>")]
        parts.append(f'<svg x="0" y="{top:.1f}" width="{w:.1f}" height="{h:.1f}" viewBox="{x:.1f} {y:.1f} {w:.1f} {h:.1f}">{body}</svg>')
        top += h
        wide = max(wide, w)
    combined = Path(render) / "comparator.svg"
    combined.write_text(f'<svg xmlns="http://www.w3.org/2000/svg" width="{wide:.1f}" height="{top:.1f}" version="1.1">'
                        f'<rect width="100%" height="100%" fill="#000000"/>{"".join(parts)}</svg>\n')
    subprocess.run(["rsvg-convert", "-w", str(width), str(combined), "-o", output], check=True)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], int(sys.argv[3]))
