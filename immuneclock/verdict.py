"""One verdict per gate, subject (cell or array) and corner."""
from __future__ import annotations

import json
from dataclasses import asdict, dataclass, field


@dataclass
class Verdict:
    gate: str                 # drc, lvs, ports, extsim, bias_dc, views, lef, liberty, arc, kitxor ...
    subject: str              # a cell name or imc_array
    ok: bool
    corner: str = "-"
    detail: str = ""          # one line: why it passed or failed
    figures: dict = field(default_factory=dict)

    def line(self) -> str:
        return f"{'PASS' if self.ok else 'FAIL'}  {self.gate:<10} {self.subject:<16} {self.corner:<16} {self.detail}"

    def to_json(self) -> dict:
        return asdict(self)


def dump(verdicts: list[Verdict], path) -> None:
    with open(path, "w") as f:
        json.dump([v.to_json() for v in verdicts], f, indent=1)
