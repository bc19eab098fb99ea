from kasp import tech


class ParameterError(ValueError):
    pass


def nm(value_um, name):
    """Parameter in um to nm on the grid, refused when it is not on the grid."""
    try:
        value = float(value_um)
    except (TypeError, ValueError):
        raise ParameterError(f"{name} must be a number in um, got {value_um!r}") from None
    if value != value or value <= 0:
        raise ParameterError(f"{name} must be positive, got {value_um!r} um")
    result = round(value * 1000)
    if abs(result - value * 1000) > 1e-6 or result % tech.GRID:
        raise ParameterError(f"{name} = {value_um} um is not on the {tech.GRID} nm grid")
    return result


def count(value, name, least=1):
    """A whole count of at least some value."""
    if not isinstance(value, int) or isinstance(value, bool) or value < least:
        raise ParameterError(f"{name} = {value!r} must be a whole count of at least {least}")
    return value
