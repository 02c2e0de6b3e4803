"""Corners, limits and draws at which the sizing sweeps judge a cell under mismatch.

A sizing is judged at every Liberty corner of the library, present and planned, from -40 to
100 C, and a static CMOS or threshold cell also at fs. The sweep's 200-sample draw keeps a
margin below the specification's limit, and its finalists are confirmed on 1,000 samples
whose seeds lie outside signoff's 1 to 200, with no sample over the limit.
"""

from __future__ import annotations

from dataclasses import dataclass

from mustick import spice


@dataclass(frozen=True)
class Corner:
    process: str
    vdd: float

    @property
    def name(self) -> str:
        return f"{self.process}_{round(self.vdd * 100):03d}"

    @property
    def label(self) -> str:
        return f"{self.process} {self.vdd:.2f} V"


# Liberty corners: tt and ss now, ff, sf and tt at 0.50 V planned
LIBERTY = (Corner("tt", 0.40), Corner("ss", 0.40), Corner("ff", 0.40), Corner("sf", 0.40), Corner("tt", 0.50))
# a pseudo-NMOS gate has no low level at fs; the CMOS and threshold cells must keep theirs
SKEW = (Corner("fs", 0.40),)
PSEUDO_NMOS = LIBERTY
STATIC_CMOS = LIBERTY + SKEW

TEMPS = (-40, 25, 100)

LIMIT = 10.0                # % of VDD, the specification's
MARGIN = 8.0                # % of VDD, the worst of the sweep's draw

SAMPLES = 200
SEED = 1
# one deck of 1,000 instances; its first instance is the single draw of this seed and the
# others continue its random sequence, none of them a sample of signoff's seeds 1 to 200
CONFIRM_SAMPLES = 1000
CONFIRM_SEED = 20261220

# Sparse 1.3 spent about 20 s reordering the matrix of a 1,000-instance deck at each operating
# point, and KLU a fraction of a second, with the same levels to the last printed digit.
MISMATCH_OPTIONS = f"klu {spice.OPTIONS}"

# Slower delays within 1% of the fastest count as a tie, which the narrower cell wins;
# the delay benches' step puts closer figures in the noise.
DELAY_TIE = 0.01


def rule_order(qualified: list) -> list:
    """Qualified results in the order of the selection rule: the shortest slower delay at ss
    -40 C, with delays within DELAY_TIE of it tied, then fewer sites, then smaller gate area."""
    remaining, order = list(qualified), []
    while remaining:
        fastest = min(r.slower_delay() for r in remaining)
        tied = [r for r in remaining if r.slower_delay() <= fastest * (1 + DELAY_TIE)]
        pick = min(tied, key=lambda r: (r.candidate.sites, r.candidate.gate_area, r.slower_delay()))
        order.append(pick)
        remaining = [r for r in remaining if r is not pick]
    return order
