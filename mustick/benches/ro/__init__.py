"""ro bench: each pseudo-NMOS cell's ring oscillator against the period that its Liberty tables predict."""


class RoError(ValueError):
    pass
