"""The kit's GDS layer numbers, read from its KLayout technology.

The kit's KLayout technology file (libs.tech/klayout/tech/sg13g2.lyt) names its
layer-properties file; that file maps each layer name ("Activ.drawing",
"Metal1.text", ...) to its GDS layer/datatype. Nothing here is typed in: a
missing file or a missing name raises FlowError."""
from __future__ import annotations

import functools
import re
import xml.etree.ElementTree as ET
from pathlib import Path

from .spec import FlowError, kit_root

TECH_DIR = "libs.tech/klayout/tech"
TECH_FILE = "sg13g2.lyt"


def tech_dir(kit: Path | None = None) -> Path:
    d = (kit or kit_root()) / TECH_DIR
    if not d.is_dir():
        raise FlowError(f"kit KLayout technology folder missing: {d}")
    return d


@functools.lru_cache(maxsize=None)
def _layer_table(tech: str) -> dict[str, tuple[int, int]]:
    d = Path(tech)
    lyt = d / TECH_FILE
    if not lyt.is_file():
        raise FlowError(f"kit KLayout technology file missing: {lyt}")
    try:
        root = ET.parse(lyt).getroot()
    except ET.ParseError as exc:
        raise FlowError(f"kit KLayout technology file unreadable: {lyt}: {exc}") from exc
    lyp_name = (root.findtext("layer-properties_file") or "").strip()
    if not lyp_name:
        raise FlowError(f"{lyt} names no layer-properties file")
    lyp = d / lyp_name
    if not lyp.is_file():
        raise FlowError(f"kit layer-properties file missing: {lyp}")
    try:
        props = ET.parse(lyp).getroot()
    except ET.ParseError as exc:
        raise FlowError(f"kit layer-properties file unreadable: {lyp}: {exc}") from exc
    table: dict[str, tuple[int, int]] = {}
    for p in props.iter("properties"):
        name = (p.findtext("name") or "").strip()
        src = (p.findtext("source") or "").strip()
        m = re.fullmatch(r"(\d+)/(\d+)(@\d+)?", src)
        if name and m:
            table[name] = (int(m.group(1)), int(m.group(2)))
    if not table:
        raise FlowError(f"no layers read from {lyp}")
    return table


def layer(name: str, kit: Path | None = None) -> tuple[int, int]:
    """GDS (layer, datatype) of a kit layer, e.g. layer("Activ.drawing") -> (1, 0)."""
    table = _layer_table(str(tech_dir(kit)))
    if name not in table:
        raise FlowError(f"layer '{name}' not in the kit's KLayout layer properties")
    return table[name]


def layers(names: list[str], kit: Path | None = None) -> dict[str, tuple[int, int]]:
    return {n: layer(n, kit) for n in names}
