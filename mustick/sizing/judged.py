"""Corners, limits and draws at which the sizing sweeps judge a cell under mismatch.

A sizing is judged at every Liberty corner of the library, present and planned, from -40 to
100 C, and a static CMOS or threshold cell also at fs. The sweep's 200-sample draw keeps a
margin below the specification's limit, and its finalists are confirmed on 1,000 samples
whose seeds lie outside signoff's 1 to 200, with no sample over the limit.
"""

from __future__ import annotations

from dataclasses import dataclass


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
