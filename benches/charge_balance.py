#!/usr/bin/env python3
import math
import re
import sys

CATHODIC_S = 100e-6
TIMEOUT_S = 150e-6
CODES = (31, 1)
PATH_FIGURES = (
    "tap_n", "elec_n", "tap_p", "elec_p", "offset_n", "offset_p", "cap",
    "edge_tap_n_on", "edge_elec_n_on", "edge_tap_n_off", "edge_elec_n_off",
    "edge_tap_p_on", "edge_elec_p_on", "edge_tap_p_off", "edge_elec_p_off",
)
COMPARATOR_FIGURES = ("comparator_offset", "comparator_delay")
LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


class FigureError(Exception):
    pass


def read_figures(lines):
    figures = {}
    for line in lines:
        match = LINE.match(line.strip())
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise FigureError(f"{name} is not a number: {text}")
        if not math.isfinite(value):
            raise FigureError(f"{name} is not finite: {text}")
        if name in figures:
            raise FigureError(f"{name} is given twice")
        figures[name] = value
    needed = [f"{name}_{code}" for code in CODES for name in PATH_FIGURES]
    needed += list(COMPARATOR_FIGURES)
    missing = [name for name in needed if name not in figures]
    if missing:
        raise FigureError("missing " + ", ".join(missing))
    for code in CODES:
        for name in ("tap_n", "elec_n", "tap_p", "elec_p", "cap"):
            if figures[f"{name}_{code}"] <= 0:
                raise FigureError(f"{name}_{code} is not positive")
    return figures


def cycle(figures, code):
    """Residual (C) and anodic width (s) of one cycle at this code."""
    def at_code(name):
        return figures[f"{name}_{code}"]

    # CATHODIC PHASE
    record = (at_code("tap_n") * CATHODIC_S
              + at_code("edge_tap_n_on") + at_code("edge_tap_n_off"))
    taken = (at_code("elec_n") * CATHODIC_S
             + at_code("edge_elec_n_on") + at_code("edge_elec_n_off"))

    # ANODIC PHASE
    trip_s = (record - at_code("cap") * figures["comparator_offset"]
              - at_code("edge_tap_p_on")) / at_code("tap_p")
    anodic_s = trip_s + figures["comparator_delay"]
    returned = (at_code("elec_p") * min(anodic_s, TIMEOUT_S)
                + at_code("edge_elec_p_on") + at_code("edge_elec_p_off"))
    return returned - taken, anodic_s


def share(figures, side, code):
    tap = figures[f"tap_{side}_{code}"]
    return tap / (tap + figures[f"elec_{side}_{code}"])


def main():
    try:
        figures = read_figures(sys.stdin)
    except FigureError as error:
        print(f"charge balance: {error}", file=sys.stderr)
        return 1
    residual, _ = cycle(figures, 31)
    _, anodic_code1 = cycle(figures, 1)
    results = [
        ("residual_nc", residual * 1e9),
        ("code1_anodic_us", anodic_code1 * 1e6),
        ("tap_share_n", share(figures, "n", 31)),
        ("tap_share_p", share(figures, "p", 31)),
        ("tap_share_n_code1", share(figures, "n", 1)),
        ("tap_share_p_code1", share(figures, "p", 1)),
        ("booster_offset_n_mv", figures["offset_n_31"] * 1e3),
        ("booster_offset_p_mv", figures["offset_p_31"] * 1e3),
        ("comparator_offset_mv", figures["comparator_offset"] * 1e3),
        ("comparator_delay_ns", figures["comparator_delay"] * 1e9),
    ]
    for name, value in results:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
