"""The rows of a locked limits file and a figure's margin against one, for results.py and wireload.py."""
import tomllib


def rows_of(limits_path):
    with open(limits_path, "rb") as f:
        spec = tomllib.load(f).get("spec", [])
    if not spec:
        raise ValueError(f"{limits_path} has no [[spec]] rows")
    return {r["name"]: r for r in spec}


def margin_pct(row, value):
    """Share of the limit left: positive when met, negative when missed."""
    if "max" in row:
        lim = row["max"]
        return (lim - value) / abs(lim) * 100 if lim else None
    lim = row["min"]
    return (value - lim) / abs(lim) * 100 if lim else None
