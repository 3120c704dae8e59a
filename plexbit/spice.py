"""Reading the hand-written cell schematics."""

import re
from dataclasses import dataclass, field
from pathlib import Path

MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}

SCALE = {"": 1.0, "u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}


class SchematicError(ValueError):
    pass


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w: float
    l: float
    ng: int = 1

    @property
    def kind(self):
        return MODELS[self.model]

    @property
    def finger(self):
        return self.w / self.ng


@dataclass
class Subckt:
    name: str
    ports: list
    devices: dict = field(default_factory=dict)


def to_um(text, where):
    match = re.fullmatch(r"([-+0-9.eE]+)([unpm]?)", text.strip())
    if not match:
        raise SchematicError(f"{where}: cannot read size '{text}'")
    return float(match.group(1)) * SCALE[match.group(2)]


def read(path, name=None):
    path = Path(path)
    lines, current = [], ""
    for raw in path.read_text().splitlines():
        line = raw.split(";")[0].rstrip()
        if line.startswith("+"):
            current += " " + line[1:]
            continue
        if current:
            lines.append(current)
        current = line
    if current:
        lines.append(current)

    subckt = None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt":
            if subckt is not None:
                raise SchematicError(f"{path}: nested .subckt {words[1]}")
            subckt = Subckt(words[1], words[2:])
        elif key == ".ends":
            if subckt and (name is None or subckt.name == name):
                return subckt
            subckt = None
        elif subckt is not None and key[0] in "xm":
            subckt.devices[words[0]] = _device(words, f"{path}: {words[0]}")
    raise SchematicError(f"{path}: no complete .subckt {name or ''}".rstrip())


def _device(words, where):
    nets = [w for w in words[1:] if "=" not in w]
    params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
    if len(nets) != 5:
        raise SchematicError(f"{where}: expected 4 terminals and a model")
    model = nets[4]
    if model not in MODELS:
        raise SchematicError(f"{where}: model {model} is not one the generator draws")
    for key in ("w", "l"):
        if key not in params:
            raise SchematicError(f"{where}: no {key}")
    ng = int(params.get("ng", "1"))
    if int(params.get("m", "1")) != 1:
        raise SchematicError(f"{where}: m other than 1 is not drawn; use ng")
    return Device(words[0], nets[0], nets[1], nets[2], nets[3], model,
                  to_um(params["w"], where), to_um(params["l"], where), ng)
