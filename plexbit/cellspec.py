"""A cell's logic for the characteriser: outputs and functions, arcs, enables and the loads of its
tables. Each plan file gives it as LIBERTY, and load() adds the name and the input pins."""

import dataclasses
import itertools
from dataclasses import dataclass, field
from pathlib import Path

from plexbit.draw import load_plan


class SpecError(ValueError):
    pass


@dataclass(frozen=True)
class Arc:
    related: str
    output: str
    sense: str                  # positive_unate, negative_unate
    side: tuple = ()            # (pin, level) of the other inputs while the arc is taken


@dataclass(frozen=True)
class Enable:
    """An output switched by the related pin's rise: a three-state output turned on from the other
    rail, or a latch opened with the opposite value stored in node."""
    related: str
    output: str
    sense: str
    rise: tuple                 # (pin, level) of the data inputs that drive the output high
    fall: tuple
    timing_type: str = "three_state_enable"
    node: str = ""              # the latch's storage node, preset to the output's other level


@dataclass(frozen=True)
class CellSpec:
    name: str = ""
    inputs: tuple = ()
    outputs: dict = field(default_factory=dict)     # pin: Liberty function
    arcs: tuple = ()
    loads_ff: tuple = ()                            # output loads of the tables
    partners: dict = field(default_factory=dict)    # legal pairs: pin: its complement
    three_state: dict = field(default_factory=dict)  # output: Liberty three_state
    enables: tuple = ()
    off: dict = field(default_factory=dict)         # three-state output: inputs that turn it off
    latch: dict = field(default_factory=dict)       # enable, data, node (stored = !output), output

    @property
    def loads_pf(self):
        return tuple(load / 1000 for load in self.loads_ff)

    def legal(self, state):
        return all(state[pin] != state[other] for pin, other in self.partners.items())

    def states(self):
        """Every legal input state, as {pin: 0 or 1}."""
        found = []
        for levels in itertools.product((0, 1), repeat=len(self.inputs)):
            state = dict(zip(self.inputs, levels))
            if self.legal(state):
                found.append(state)
        return found

    def leakage_states(self):
        """The legal input states, and for a latch each value it can hold in them, as the
        output's level."""
        if not self.latch:
            return self.states()
        found = []
        for state in self.states():
            if state[self.latch["enable"]]:
                found.append(dict(state, **{self.latch["output"]: 1 - state[self.latch["data"]]}))
            else:
                found += [dict(state, **{self.latch["output"]: value}) for value in (0, 1)]
        return found


def load(name, cells_dir="cells"):
    """The CellSpec of cells_dir/NAME.py, its inputs in the order of the plan's DIRECTIONS."""
    path = Path(cells_dir) / f"{name}.py"
    if not path.is_file():
        raise SpecError(f"{path} does not exist")
    plan = load_plan(path)
    given = getattr(plan, "LIBERTY", None)
    if not isinstance(given, CellSpec):
        raise SpecError(f"{path} gives no LIBERTY")
    directions = getattr(plan, "DIRECTIONS", {})
    inputs = tuple(pin for pin, direction in directions.items() if direction == "INPUT")
    outputs = [pin for pin, direction in directions.items() if direction == "OUTPUT"]
    if sorted(given.outputs) != sorted(outputs):
        raise SpecError(f"{path}: LIBERTY has outputs {sorted(given.outputs)}, DIRECTIONS {sorted(outputs)}")
    spec = dataclasses.replace(given, name=name, inputs=inputs)
    check(spec, path)
    return spec


def check(spec, path):
    """Every pin that the description names is one of the cell's."""
    pins = set(spec.inputs) | set(spec.outputs)
    named = set(spec.partners) | set(spec.partners.values()) | set(spec.three_state) | set(spec.off)
    for arc in spec.arcs + spec.enables:
        named |= {arc.related, arc.output} | {pin for pin, _ in getattr(arc, "side", ())}
    for enable in spec.enables:
        named |= {pin for pin, _ in enable.rise + enable.fall}
    for side in spec.off.values():
        named |= {pin for pin, _ in side}
    if spec.latch:
        named |= {spec.latch[key] for key in ("enable", "data", "output")}
    if unknown := named - pins:
        raise SpecError(f"{path}: LIBERTY names {', '.join(sorted(unknown))}, which the cell does not have")
    if not spec.arcs or not spec.loads_ff:
        raise SpecError(f"{path}: LIBERTY has no arc or no load")
