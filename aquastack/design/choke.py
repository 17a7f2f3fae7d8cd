"""The whole choke as the kit's inductor2 PCell draws it, turns, leads, crossovers and TopVia2 arrays."""

import math
from dataclasses import dataclass, replace
from functools import lru_cache
from pathlib import Path

import numpy

from . import classe
from . import crowding as crowding_solve
from . import pcell
from . import stack as layer_stack
from . import winding as windings

# Filaments across each turn for the crowding solve, a strip at most about a skin depth wide up to 30 um
FILAMENTS = 16

# The PCell draws on a 5 nm grid, so a drawn diameter this close to the one asked is the one asked
DRAWN_TOLERANCE = 5e-9


class ChokeError(classe.SizingError):
    """A choke that the PCell can't draw as asked, naming its sizes."""


@dataclass(frozen=True)
class Leads:
    """What the PCell draws beside the turns for one width, spacing and turns: the same at every diameter."""
    width: float
    spacing: float
    turns: int
    minimum_diameter: float
    inductance: float        # loop of the two leads
    leads_dc: float
    leads_ac: float
    crossovers_dc: float
    crossovers_ac: float
    replaced_dc: float       # the turns' TopMetal2 over the crossovers' length, which the closed form counts
    replaced_ac: float
    vias: float
    via_arrays: tuple        # cut count of each TopVia2 array
    frequency: float
    lead_layer: str = "TopMetal1"
    lead_squares: float = 0.0
    crossover_squares: float = 0.0
    temperature: float = layer_stack.NOMINAL_TEMPERATURE

    @property
    def resistance_dc(self):
        return self.leads_dc + self.crossovers_dc - self.replaced_dc + self.vias

    @property
    def resistance(self):
        return self.leads_ac + self.crossovers_ac - self.replaced_ac + self.vias


@dataclass(frozen=True)
class Choke:
    winding: windings.Winding
    leads: Leads
    crowding: float
    turns_inductance: float
    turns_dc: float
    turns_even: float        # the turns at the frequency with even current, the closed form

    @property
    def turns_resistance(self):
        return self.crowding * self.turns_even

    @property
    def inductance(self):
        return self.turns_inductance + self.leads.inductance

    @property
    def resistance(self):
        return self.turns_resistance + self.leads.resistance

    @property
    def resistance_dc(self):
        return self.turns_dc + self.leads.resistance_dc

    @property
    def q(self):
        return 2 * math.pi * self.leads.frequency * self.inductance / self.resistance

    @property
    def q_turns(self):
        """Q of the turns alone with even current, as the closed form had it before the leads and crowding."""
        return 2 * math.pi * self.leads.frequency * self.turns_inductance / self.turns_even


def crowding_polynomial(winding, frequency, temperatures, stack=None):
    """The crowding factor as c0 + c1 (T - T0) + c2 (T - T0)^2 through three temperatures, T0 the nominal one,
    which the inductor2 model takes as crowd, crowd1 and crowd2."""
    stack = stack or layer_stack.load()
    temperatures = sorted(set(float(temperature) for temperature in temperatures))
    if len(temperatures) != 3:
        raise ChokeError(f"temperatures: expected three different ones, got {temperatures!r}")
    rises = [temperature - layer_stack.NOMINAL_TEMPERATURE for temperature in temperatures]
    factors = [crowding(winding, frequency, stack.at(temperature)) for temperature in temperatures]
    return tuple(float(value) for value in numpy.linalg.solve(numpy.vander(rises, 3, increasing=True), factors))


def instance_values(winding, drawn_leads, temperatures, stack=None):
    """What the sizing writes for the choke's inductor2 instance beside its sizes: the crowding and its
    temperature terms, the leads' squares and layer, the crossovers' squares and the arrays' resistance."""
    stack = stack or layer_stack.load()
    if stack.temperature != layer_stack.NOMINAL_TEMPERATURE:
        raise ChokeError(f"stack: the instance values hold at {layer_stack.NOMINAL_TEMPERATURE:g} C, "
                         f"not at {stack.temperature:g} C")
    nominal = leads_at(drawn_leads, stack)
    crowd, per_k, per_k2 = crowding_polynomial(winding, drawn_leads.frequency, temperatures, stack)
    return {"crowding": crowd, "crowding_per_k": per_k, "crowding_per_k2": per_k2,
            "lead_layer": windings.LAYERS[nominal.lead_layer], "lead_squares": nominal.lead_squares,
            "crossover_squares": nominal.crossover_squares, "r_vias_ohm": nominal.vias,
            "l_lead_nh": nominal.inductance * 1e9}


def refuse_undrawable(winding, minimum):
    """A choke whose diameter the PCell would raise to its minimum fails, naming the width, spacing and turns."""
    if winding.inner_diameter < minimum - DRAWN_TOLERANCE:
        raise ChokeError(f"choke: a diameter of {winding.inner_diameter * 1e6:.2f} um is under the PCell's minimum "
                         f"of {minimum * 1e6:.2f} um for a width of {winding.width * 1e6:g} um, a spacing of "
                         f"{winding.spacing * 1e6:g} um and {winding.turns} turns")


def leads(width, spacing, turns, frequency, folder, stack=None):
    """The PCell's leads, crossovers and arrays, from its GDS at its smallest diameter for these sizes."""
    stack = stack or layer_stack.load()
    minimum = pcell.minimum_diameter(width, spacing, turns, Path(folder))
    drawn = pcell.instance(width, spacing, minimum, turns, Path(folder))
    parts = pcell.figures(drawn, frequency, stack)
    # the crossovers take the place of the turns' TopMetal2 over their own length
    lower, upper = stack.conductor("TopMetal1"), stack.conductor("TopMetal2")
    squares = parts["crossover_resistance_dc"] / lower.sheet_resistance
    return Leads(width=width, spacing=spacing, turns=turns, minimum_diameter=minimum,
                 inductance=parts["lead_inductance"], leads_dc=parts["leads_resistance_dc"],
                 leads_ac=parts["leads_resistance_ac"], crossovers_dc=parts["crossover_resistance_dc"],
                 crossovers_ac=parts["crossover_resistance_ac"], replaced_dc=upper.sheet_resistance * squares,
                 replaced_ac=upper.sheet_resistance * windings.skin_factor(upper, frequency) * squares,
                 vias=parts["array_resistance"], via_arrays=tuple(array.cuts for array in drawn.arrays),
                 frequency=frequency, lead_layer=drawn.lead_layer,
                 lead_squares=sum(lead.length / lead.width for lead in drawn.leads), crossover_squares=squares,
                 temperature=stack.temperature)


def leads_at(drawn_leads, stack):
    """The same leads with their resistances at the stack's temperature, from their squares and cuts."""
    if not isinstance(drawn_leads, Leads):
        raise ChokeError(f"leads: expected what leads() returns, got {drawn_leads!r}")
    if drawn_leads.temperature == stack.temperature:
        return drawn_leads
    frequency = drawn_leads.frequency
    own = stack.conductor(drawn_leads.lead_layer)
    lower, upper = stack.conductor("TopMetal1"), stack.conductor("TopMetal2")
    squares = drawn_leads.crossover_squares
    leads_dc = own.sheet_resistance * drawn_leads.lead_squares
    crossovers_dc = lower.sheet_resistance * squares
    replaced_dc = upper.sheet_resistance * squares
    via = stack.via(pcell.VIA)
    return replace(drawn_leads, leads_dc=leads_dc, leads_ac=leads_dc * windings.skin_factor(own, frequency),
                   crossovers_dc=crossovers_dc,
                   crossovers_ac=crossovers_dc * windings.skin_factor(lower, frequency), replaced_dc=replaced_dc,
                   replaced_ac=replaced_dc * windings.skin_factor(upper, frequency),
                   vias=sum((via.resistance / cuts for cuts in drawn_leads.via_arrays), 0.0),
                   temperature=stack.temperature)


@lru_cache(maxsize=256)
def _crowding(winding, frequency, temperature):
    stack = layer_stack.load().at(temperature)
    return crowding_solve.crowding_factor(winding, frequency, stack, filaments=FILAMENTS)


def crowding(winding, frequency, stack=None):
    """The turns' crowding factor at the stack's temperature, the kit's stack otherwise as it is."""
    stack = stack or layer_stack.load()
    if stack.conductors != layer_stack.load().at(stack.temperature).conductors:
        return crowding_solve.crowding_factor(winding, frequency, stack, filaments=FILAMENTS)
    return _crowding(winding, frequency, stack.temperature)


def model(winding, drawn_leads, stack=None):
    """The whole choke at the leads' frequency and the stack's temperature: the closed form's turns with their
    crowding, and the leads."""
    if not isinstance(winding, windings.Winding) or winding.layer != "TopMetal2":
        raise ChokeError(f"winding: expected a TopMetal2 Winding, got {winding!r}")
    if (abs(winding.width - drawn_leads.width) > windings.SLACK or abs(winding.spacing - drawn_leads.spacing) > windings.SLACK
            or winding.turns != drawn_leads.turns):
        raise ChokeError(f"leads: drawn for {drawn_leads.width * 1e6:g} um, {drawn_leads.spacing * 1e6:g} um and "
                         f"{drawn_leads.turns} turns, not for the choke's {winding.width * 1e6:g} um, "
                         f"{winding.spacing * 1e6:g} um and {winding.turns} turns")
    refuse_undrawable(winding, drawn_leads.minimum_diameter)
    stack = stack or layer_stack.load()
    frequency = drawn_leads.frequency
    return Choke(winding=winding, leads=leads_at(drawn_leads, stack), crowding=crowding(winding, frequency, stack),
                 turns_inductance=windings.inductance(winding), turns_dc=windings.resistance(winding, 0.0, stack),
                 turns_even=windings.resistance(winding, frequency, stack))


def confirm(winding, folder):
    """The PCell's GDS at the choke's sizes, failing unless its drawn inner diameter is the one asked."""
    drawn = pcell.instance(winding.width, winding.spacing, winding.inner_diameter, winding.turns, Path(folder))
    if abs(drawn.inner_diameter - winding.inner_diameter) > DRAWN_TOLERANCE:
        raise ChokeError(f"choke: the PCell drew an inner diameter of {drawn.inner_diameter * 1e6:.3f} um for the "
                         f"{winding.inner_diameter * 1e6:.3f} um asked ({winding.width * 1e6:g} um, "
                         f"{winding.spacing * 1e6:g} um, {winding.turns} turns)")
    return drawn
