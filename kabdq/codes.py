"""Trained codes with their provenance tags, and their read-back from the block inputs."""

import math
from dataclasses import dataclass

from kabdq.sources import code_bits

# Bands of the provenance tag. A tag matches only inside the band it was trained in; the
# scheduler's hysteresis guard comes with the logic and is not applied here.
TEMPERATURE_EDGES_C = (-40.0, -10.0, 20.0, 50.0, 80.0, 105.0)
SUPPLY_EDGES_V = (1.14, 1.17, 1.23, 1.26)
BINS = {"full": 1.28e9, "half": 0.64e9}


def _band(value, edges, what):
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{what} reading {value!r} is not a number")
    if value < edges[0] or value > edges[-1]:
        raise ValueError(f"{what} reading {value} lies outside {edges[0]} to {edges[-1]}")
    for index in range(len(edges) - 1):
        if value < edges[index + 1]:
            return index
    return len(edges) - 2


def temperature_band(celsius):
    return _band(celsius, TEMPERATURE_EDGES_C, "temperature")


def supply_band(volts):
    return _band(volts, SUPPLY_EDGES_V, "supply")


@dataclass(frozen=True)
class Conditions:
    bin: str
    temperature_band: int
    supply_band: int

    @classmethod
    def present(cls, bin_name, celsius, volts):
        if bin_name not in BINS:
            raise ValueError(f"unknown bin {bin_name!r}")
        return cls(bin_name, temperature_band(celsius), supply_band(volts))


@dataclass(frozen=True)
class Tag:
    conditions: Conditions
    run: str

    def matches(self, present):
        return self.conditions == present


@dataclass(frozen=True)
class Code:
    name: str
    value: int
    width: int
    tag: Tag

    def __post_init__(self):
        if not isinstance(self.value, int) or isinstance(self.value, bool):
            raise ValueError(f"{self.name}: code {self.value!r} is not an integer")
        if not 0 <= self.value < (1 << self.width):
            raise ValueError(f"{self.name}: code {self.value} does not fit {self.width} bits")

    def bits(self):
        """Bits of the code, least significant first."""
        return code_bits(self.value, self.width)


class CodeSet:
    def __init__(self, codes):
        self.codes = {}
        for code in codes:
            if code.name in self.codes:
                raise ValueError(f"code {code.name} given twice")
            self.codes[code.name] = code

    def __getitem__(self, name):
        return self.codes[name]

    def __iter__(self):
        return iter(self.codes.values())

    def stale(self, present):
        """Names of the codes whose tag does not match the present conditions."""
        return [code.name for code in self if not code.tag.matches(present)]


def read_level(volts, supply, margin=0.2):
    """One code bit read from a node voltage; a level near mid-supply is no bit."""
    if not math.isfinite(volts) or not math.isfinite(supply) or supply <= 0:
        raise ValueError(f"cannot read a bit from {volts!r} V on a {supply!r} V supply")
    if volts > supply * (0.5 + margin):
        return 1
    if volts < supply * (0.5 - margin):
        return 0
    raise ValueError(f"level {volts:.3f} V is neither 0 nor 1 on a {supply:.3f} V supply")


def read_back(bit_volts, supply):
    """The code value read from its bit nodes, least significant first."""
    if not bit_volts:
        raise ValueError("no bit voltages to read back")
    value = 0
    for index, volts in enumerate(bit_volts):
        value |= read_level(volts, supply) << index
    return value
