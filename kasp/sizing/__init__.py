class SizingError(RuntimeError):
    pass
