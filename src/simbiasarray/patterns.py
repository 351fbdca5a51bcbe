from .spec import SpecError

ROWS = {  # unit counts that share one matched row
    "ref_pair": ("m1", "m2"),
    "ref_mirror": ("mp1", "mp2", "mp3"),
}


class PatternError(SpecError):
    pass


# ORDERS
def common_centroid(counts: dict) -> list:
    half = []
    remaining = {name: n // 2 for name, n in counts.items()}
    middle = [name for name, n in counts.items() if n % 2]
    if len(middle) > 1:
        odd = ", ".join(f"{name}={counts[name]}" for name in middle)
        raise PatternError(f"a common-centroid row can centre only one odd unit count, not {odd}")
    while any(remaining.values()):
        for name in sorted(remaining, key=lambda k: (counts[k], k)):
            if remaining[name]:
                half.append(name)
                remaining[name] -= 1
    return half + middle + half[::-1]


def interleaved(counts: dict) -> list:
    remaining = dict(counts)
    order = []
    while any(remaining.values()):
        for name in remaining:
            if remaining[name]:
                order.append(name)
                remaining[name] -= 1
    return order


def arrange(counts: dict, pattern: str, dummies: int) -> list:
    if pattern == "abba":
        body = common_centroid(counts)
    elif pattern == "abab":
        body = interleaved(counts)
    else:
        raise PatternError(f"unknown pattern '{pattern}' (abba or abab)")
    if dummies < 0:
        raise PatternError("the dummy count cannot be negative")
    return ["dummy"] * dummies + body + ["dummy"] * dummies


# ROWS
def row_counts(counts: dict, row: str) -> dict:
    return {name: counts[name] for name in ROWS[row]}


def check_rows(counts: dict) -> None:
    """Refuse unit counts that no common-centroid row can hold, before anything is written or drawn."""
    for row in ROWS:
        common_centroid(row_counts(counts, row))
