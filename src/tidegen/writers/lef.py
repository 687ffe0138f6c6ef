from __future__ import annotations

import klayout.db as kdb

from tidegen.geometry.canvas import Canvas, Rect

METALS = ("li1", "met1", "met2", "met3", "met4")


def _um(value: int) -> str:
    return f"{value / 1000:.3f}"


def _boxes(region: kdb.Region) -> list[kdb.Box]:
    pieces = region.decompose_trapezoids_to_region(kdb.Polygon.TD_htrapezoids)
    boxes = []
    for polygon in pieces.each():
        if not polygon.is_box():
            raise ValueError("a non-rectangular metal piece cannot be written as a LEF RECT")
        boxes.append(polygon.bbox())
    return sorted(boxes, key=lambda b: (b.bottom, b.left, b.top, b.right))


def _dbu_box(box: Rect) -> kdb.Box:
    return kdb.Box(round(box.x0 * 1000), round(box.y0 * 1000), round(box.x1 * 1000), round(box.y1 * 1000))


def abstract(name: str, ports: tuple[str, ...], directions: dict[str, str], uses: dict[str, str], canvas: Canvas) -> str:
    bounds = canvas.boxes["boundary"][0]
    width = round((bounds.x1 - bounds.x0) * 1000)
    height = round((bounds.y1 - bounds.y0) * 1000)
    if bounds.x0 != 0 or bounds.y0 != 0:
        raise ValueError(f"{name} must have its lower left corner at the origin")
    lines = [
        f"# {name}, written by tidegen from its geometry",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        f"MACRO {name}",
        "  CLASS BLOCK ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {name} 0 0 ;",
        f"  SIZE {_um(width)} BY {_um(height)} ;",
    ]
    pin_boxes: dict[str, kdb.Region] = {}
    for port in ports:
        pins = [(layer, box) for layer, text, box in canvas.pins if text == port]
        if not pins:
            raise ValueError(f"port {port} has no pin shape")
        lines += [f"  PIN {port}", f"    DIRECTION {directions[port]} ;", f"    USE {uses[port]} ;", "    PORT"]
        for layer, box in pins:
            lines.append(f"      LAYER {layer} ;")
            placed = _dbu_box(box)
            lines.append(f"        RECT {_um(placed.left)} {_um(placed.bottom)} {_um(placed.right)} {_um(placed.top)} ;")
            pin_boxes.setdefault(layer, kdb.Region()).insert(_dbu_box(box))
        lines += ["    END", f"  END {port}"]
    lines.append("  OBS")
    for layer in METALS:
        region = canvas.region(layer)
        if region.is_empty():
            continue
        region = region - pin_boxes.get(layer, kdb.Region())
        if region.is_empty():
            continue
        lines.append(f"    LAYER {layer} ;")
        for box in _boxes(region):
            lines.append(f"      RECT {_um(box.left)} {_um(box.bottom)} {_um(box.right)} {_um(box.top)} ;")
    lines += ["  END", f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines)
