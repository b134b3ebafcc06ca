#!/usr/bin/env python3
import math
import re
import sys

LINE = re.compile(r"^residual_nc = (\S+)$")


class FigureError(Exception):
    pass


def residual(path):
    found = []
    with open(path) as log:
        for line in log:
            match = LINE.match(line.strip())
            if match:
                try:
                    value = float(match.group(1))
                except ValueError:
                    raise FigureError(f"{path}: residual_nc is not a number: {match.group(1)}")
                if not math.isfinite(value):
                    raise FigureError(f"{path}: residual_nc is not finite")
                found.append(value)
    if len(found) != 1:
        raise FigureError(f"{path}: {len(found)} residual_nc lines, expected one")
    return found[0]


def main():
    if len(sys.argv) != 3:
        print("usage: model_error.py TRANSISTOR_LOG MODEL_LOG", file=sys.stderr)
        return 2
    try:
        transistors = residual(sys.argv[1])
        model = residual(sys.argv[2])
    except (OSError, FigureError) as error:
        print(f"model error: {error}", file=sys.stderr)
        return 1
    print(f"model_residual_nc = {model:.6g}")
    print(f"model_error_nc = {model - transistors:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
