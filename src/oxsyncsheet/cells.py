# Cell table access
import hashlib
import json
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

TABLE = Path(__file__).with_name("cells.toml")


class CellError(RuntimeError):
    pass


@dataclass(frozen=True)
class Cell:
    name: str
    kind: str
    clock: str
    event: str
    data: str
    outputs: list
    held: dict
    master: list
    slave: list
    hold_closed: int
    storage: str
    row: dict = field(repr=False, compare=False, default_factory=dict)

    @property
    def short(self):
        return self.name.split("__", 1)[-1]

    def row_hash(self):
        return hashlib.sha256(json.dumps(self.row, sort_keys=True).encode()).hexdigest()


def load(path=TABLE):
    with open(path, "rb") as handle:
        rows = tomllib.load(handle)["cell"]
    return {row["name"]: Cell(**row, row=row) for row in rows}


def cell(name, path=TABLE):
    table = load(path)
    if name not in table:
        # accept the short form such as dfxtp_1
        matches = [full for full in table if full.endswith(f"__{name}")]
        if len(matches) != 1:
            raise CellError(f"no cell '{name}' in the cell table: it lists {', '.join(sorted(table))}")
        name = matches[0]
    return table[name]
