"""Hand checks on the extracted record."""

RESISTANCE_LIMIT_PCT = 2.0
GROUND_FACTOR = 2.0

# the field solve's second opinion on Magic's coupling and ground terms
FIELD_FACTOR = 1.5


def resistance_error_pct(geometry, sheet_ohm):
    """Worst line's error against sheet resistance over width, signed, in percent."""
    expected = sheet_ohm / geometry.width_um
    errors = [100.0 * (r - expected) / expected for r in geometry.r_ohm_per_um]
    return max(errors, key=abs)


def resistance_agrees(geometry, sheet_ohm, limit_pct=RESISTANCE_LIMIT_PCT):
    return abs(resistance_error_pct(geometry, sheet_ohm)) <= limit_pct


def within_factor(value, estimate, factor=GROUND_FACTOR):
    if estimate <= 0 or factor < 1:
        raise ValueError(f"estimate {estimate} and factor {factor} cannot bound a value")
    return estimate / factor <= value <= estimate * factor
