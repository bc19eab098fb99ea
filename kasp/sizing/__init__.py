class SizingError(RuntimeError):
    pass


class Infeasible(SizingError):
    """A request that the method cannot meet, or an answer that the generators cannot draw."""
