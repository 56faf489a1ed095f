"""Stacked square spiral on the ASAP7 top metals: layers, filaments, R and C."""
from dataclasses import dataclass

import numpy as np

from . import neumann

EPS0 = 8.854e-3  # fF/um


@dataclass(frozen=True)
class Layer:
    name: str
    bottom: float  # um above the substrate
    thickness: float  # um
    sheet: float  # ohm/sq
    fill: float  # metal fraction of the drawn trace width


# M6 and M7 sheet resistance from the platform's setRC.tcl at 32 nm width.
# setRC.tcl has no M8 or M9, so we take rcx_patterns.rules, whose M6 and M7
# values are exactly half of setRC's, and double its M8 (40 nm) and M9 values.
# M6 and M7 allow no trace wider than 0.544 um (LEF width table), so a 2 um
# trace there is three 0.544 um strips at 0.072 um spacing.
# Heights assume every metal and via as thick as the layer's pitch above a
# 0.1 um contact stack, since the PDK states no thickness.
LAYERS = {
    "M6": Layer("M6", 0.536, 0.064, 1.18619e-2 * 1e3 * 0.032, 3 * 0.544 / 2.0),
    "M7": Layer("M7", 0.664, 0.064, 1.25311e-2 * 1e3 * 0.032, 3 * 0.544 / 2.0),
    "M8": Layer("M8", 0.808, 0.080, 2 * 4.22328e-3 * 1e3 * 0.040, 1.0),
    "M9": Layer("M9", 0.968, 0.080, 2 * 4.44732e-3 * 1e3 * 0.040, 1.0),
}

# low-k dielectric; it matches the RCX table for a lone M6 wire at this height
EPS_R = 3.0


def line_capacitance(width, thickness, height, eps_r=EPS_R):
    """Sakurai-Tamaru line over a plane, fF/um."""
    return EPS0 * eps_r * (1.15 * width / height + 2.80 * (thickness / height) ** 0.222)


@dataclass(frozen=True)
class Coil:
    diameter: float = 30.0
    turns: int = 4
    width: float = 2.0
    spacing: float = 1.0  # M8/M9 rule for traces over 1 um wide
    pairs: tuple = (("M9", "M8"), ("M7", "M6"))
    filaments: int = 3
    eps_r: float = EPS_R

    def __post_init__(self):
        if not self.diameter > 0:
            raise ValueError(f"coil diameter must be positive, got {self.diameter}")
        if int(self.turns) != self.turns or self.turns < 1:
            raise ValueError(f"turn count must be a positive integer, got {self.turns}")
        if not self.width > 0 or not self.spacing >= 0:
            raise ValueError("trace width must be positive and spacing not negative")
        if self.turns % len(self.pairs):
            raise ValueError("turns must divide evenly among the layer pairs")
        if int(self.filaments) != self.filaments or self.filaments < 1:
            raise ValueError("filament count must be a positive integer")
        for pair in self.pairs:
            for name in pair:
                if name not in LAYERS:
                    raise ValueError(f"unknown layer {name}")
        innermost = self.half_side(self.turns_per_pair - 1)
        if innermost - self.width / 2 <= 0:
            raise ValueError("turns do not fit inside the diameter")

    @property
    def turns_per_pair(self):
        return self.turns // len(self.pairs)

    def half_side(self, position):
        return self.diameter / 2 - self.width / 2 - position * (self.width + self.spacing)

    def pair_span(self, index):
        layers = [LAYERS[name] for name in self.pairs[index]]
        bottom = min(layer.bottom for layer in layers)
        top = max(layer.bottom + layer.thickness for layer in layers)
        return bottom, top

    def pair_sheet(self, index):
        conductance = sum(LAYERS[name].fill / LAYERS[name].sheet for name in self.pairs[index])
        return 1.0 / conductance

    def winding(self):
        """Turns in winding order as (pair, position from the outside).

        Even pairs spiral inwards and odd pairs outwards, so both terminals sit
        on the outer edge and no underpass is needed.
        """
        order = []
        for pair in range(len(self.pairs)):
            positions = range(self.turns_per_pair)
            if pair % 2:
                positions = reversed(positions)
            order += [(pair, position) for position in positions]
        return order

    # filament loops

    def loops(self, centre=(0.0, 0.0, 0.0)):
        """One closed square loop per filament; returns (turn index, Filaments)."""
        result = []
        step = self.width / self.filaments
        for turn, (pair, position) in enumerate(self.winding()):
            bottom, top = self.pair_span(pair)
            z = centre[2] + 0.5 * (bottom + top)
            gmd = 0.2235 * (step + top - bottom)
            for index in range(self.filaments):
                half = self.half_side(position) + (index - (self.filaments - 1) / 2) * step
                corners = np.array([[half, half], [-half, half], [-half, -half], [half, -half]])
                vertices = np.column_stack([centre[0] + corners[:, 0],
                                            centre[1] + corners[:, 1],
                                            np.full(4, z)])
                result.append((turn, neumann.Filaments.polygon(vertices, gmd)))
        return result

    def reference_height(self):
        """Mean filament height, the plane from which stack distances count."""
        return float(np.mean([0.5 * sum(self.pair_span(p)) for p, _ in self.winding()]))

    # resistance and capacitance

    def resistance(self):
        total = 0.0
        for pair, position in self.winding():
            length = 8 * self.half_side(position)
            total += self.pair_sheet(pair) * length / self.width
        return total

    def capacitance(self):
        """End capacitances to the substrate and the inter-turn capacitance, fF.

        Every element is weighted by its share of the coil voltage, taken as
        linear along the winding, so that its stored energy is kept.
        """
        order = self.winding()
        fraction = {turn: (index + 0.5) / self.turns for index, turn in enumerate(order)}
        start = {turn: index / self.turns for index, turn in enumerate(order)}
        end_a = end_b = parallel = 0.0

        # lowest pair to substrate; the pairs above are shielded by it
        lowest = min(range(len(self.pairs)), key=lambda p: self.pair_span(p)[0])
        bottom_layer = min((LAYERS[n] for n in self.pairs[lowest]), key=lambda layer: layer.bottom)
        per_um = line_capacitance(self.width, bottom_layer.thickness, bottom_layer.bottom, self.eps_r)
        for pair, position in order:
            if pair == lowest:
                c = per_um * 8 * self.half_side(position)
                end_a += c * (1 - fraction[(pair, position)])
                end_b += c * fraction[(pair, position)]

        # stacked turns of neighbouring pairs
        for upper in range(len(self.pairs) - 1):
            lower = upper + 1
            upper_layer = min((LAYERS[n] for n in self.pairs[upper]), key=lambda layer: layer.bottom)
            lower_layer = max((LAYERS[n] for n in self.pairs[lower]), key=lambda layer: layer.bottom)
            gap = upper_layer.bottom - (lower_layer.bottom + lower_layer.thickness)
            overlap = self.width * min(upper_layer.fill, lower_layer.fill)
            per_um = line_capacitance(overlap, lower_layer.thickness, gap, self.eps_r)
            for position in range(self.turns_per_pair):
                swing = start[(upper, position)] - start[(lower, position)]
                parallel += per_um * 8 * self.half_side(position) * swing ** 2

        # side walls of neighbouring turns in one pair
        for pair in range(len(self.pairs)):
            bottom, top = self.pair_span(pair)
            per_um = EPS0 * self.eps_r * (top - bottom) / max(self.spacing, 1e-3)
            for position in range(self.turns_per_pair - 1):
                length = 4 * (self.half_side(position) + self.half_side(position + 1))
                swing = start[(pair, position)] - start[(pair, position + 1)]
                parallel += per_um * length * swing ** 2

        return end_a, end_b, parallel
