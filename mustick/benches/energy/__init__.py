"""Energy bench: a ring's energy per cycle as silicon measures it, against the ring's own.

Each deck holds one ring of the routed macro with its enable gate, its readout path to out and,
for a pseudo-NMOS ring, its static-current bank with the gate that drives it, all from the
extracted cells with every driven net at its routed capacitance. Every other input of those
gates comes from a source at the level that the code on sel gives, as in the readout bench's
reduced decks. One supply feeds the whole deck, and the ring's stages draw their share through
a 0 V source of their own, so one run gives both the current that silicon sees and the ring's.

The deck stands in for the whole macro because the silicon method only takes differences of that
one supply's current, each between two states at one code on sel: running less stopped, read_en
high less low, and the bank's output low less high. A gate outside the deck holds its output in
both states of each pair. Only the inverters on en, read_en and chain_in and the decoder gates
that they feed see an input move, and they trade one static level for another, which moves their
leakage and nothing else. The deck is refused when a net that feeds it has no fixed level.
"""

from __future__ import annotations

from mustick.spice import SpiceError

CORNER = "tt_025C_0v40"
SETTLE_PERIODS = 2                # predicted periods after en or read_en rises, not counted
COUNT_PERIODS = 6                 # predicted periods counted with read_en low, then high
STEPS_PER_PERIOD = 200            # largest time step, as a share of the ring's predicted period
START = 0.01                      # en rises over this share of a period, after the operating point
OP_ITERATIONS = 500
AGREEMENT = 0.05                  # silicon method against the direct figure, as a share of the direct


class EnergyBenchError(SpiceError):
    pass
