"""Gain steps of the shunt ladder."""

LAST_CODE = 12


def gain_steps(gains_db):
    """Figures of a gain table {code: dB} for every code from 0 to 15.

    Steps are taken between adjacent codes from 0 to 12 as the drop in gain. The hold
    deviation is the largest difference of codes 13 to 15 from code 12.
    """
    missing = [code for code in range(16) if code not in gains_db]
    if missing:
        raise ValueError(f"no gain for codes {missing}")
    steps = [gains_db[code] - gains_db[code + 1] for code in range(LAST_CODE)]
    hold = max(abs(gains_db[code] - gains_db[LAST_CODE]) for code in range(LAST_CODE + 1, 16))
    return {
        "gain_max_db": gains_db[0],
        "step_min_db": min(steps),
        "step_max_db": max(steps),
        "hold_dev_db": hold,
    }


def worst_over_trims(figures_by_trim):
    """The worst of each gain figure over the trim codes {trim: figures}.

    The least gain and smallest step, and the largest step and hold deviation, are taken, so
    the figures bound any code the trim search could hold.
    """
    if not figures_by_trim:
        raise ValueError("no trim codes to take the worst of")
    tables = list(figures_by_trim.values())
    return {
        "gain_max_db": min(table["gain_max_db"] for table in tables),
        "step_min_db": min(table["step_min_db"] for table in tables),
        "step_max_db": max(table["step_max_db"] for table in tables),
        "hold_dev_db": max(table["hold_dev_db"] for table in tables),
    }


def trim_gains(gain_by_trim):
    """Gain at code 0 for each trim code {trim: dB}, and its span over the codes."""
    if not gain_by_trim:
        raise ValueError("no trim codes to take the span of")
    figures = {f"gain_trim{trim}_db": gain for trim, gain in sorted(gain_by_trim.items())}
    figures["gain_trim_span_db"] = max(gain_by_trim.values()) - min(gain_by_trim.values())
    return figures
