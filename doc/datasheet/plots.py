#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from readers import (InputError, compliance_edge, read_cycle, read_hold,  # noqa: E402
                     read_model_residuals, read_sweep, read_train, read_transistor_residuals)

SIZE = (6.4, 4.4)
DPI = 90
SINK_LIMIT_V = 0.62
SOURCE_MARGIN_V = 0.68
OFFSET_LIMIT_MV = 50


def save(figure, out, title):
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


# FULL-SCALE CYCLE
def plot_cycle(args):
    trace = read_cycle(args.trace)
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(SIZE[0], 5.6))
    rows = [("i_elec_ua", "Electrode current (uA)"),
            ("v_ch_mv", "C_H voltage (mV)"),
            ("v_int_mv", "Integrator output (mV)")]
    for axis, (name, label) in zip(axes, rows):
        axis.plot(trace["t_us"], trace[name], linewidth=1)
        axis.set_ylabel(label, fontsize=8)
        axis.grid(alpha=0.3)
    axes[-1].set_xlabel("Time (us)")
    save(figure, args.out, f"One full-scale cycle at tt\nmodel, {args.run}")


# RESIDUAL AGAINST CODE
def plot_residual(args):
    model = read_model_residuals(args.model)
    schematic = read_transistor_residuals(args.schematic)
    extracted = read_transistor_residuals(args.extracted)
    shared = sorted(set(schematic) & set(extracted))
    if shared:
        raise InputError(f"code {shared[0]} given as both schematic and extracted")
    figure, axis = plt.subplots(figsize=SIZE)
    codes = sorted(model)
    axis.plot(codes, [model[code] for code in codes], "-", color="0.5", marker=".",
              label="model")
    for runs, marker, label in ((schematic, "o", "transistors, schematic"),
                                (extracted, "s", "transistors, extracted splitters")):
        codes = sorted(runs)
        axis.plot(codes, [runs[code] for code in codes], marker, linestyle="none",
                  fillstyle="none", markersize=7, label=label)
    axis.axhline(0, color="black", linewidth=0.5)
    axis.set_xlabel("Code")
    axis.set_ylabel("Residual charge (nC)")
    axis.set_xlim(0, 32)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    save(figure, args.out, f"Residual charge against code at tt, trim 16/16\n{args.run}")


# OUTPUT CURRENT AGAINST ELECTRODE VOLTAGE
def plot_compliance(args):
    figure, axis = plt.subplots(figsize=SIZE)
    for pair in args.sweep:
        corner, sign, path = pair.partition("=")
        if not sign or not corner:
            raise InputError(f"{pair}: expected CORNER=FILE")
        sweep = read_sweep(path)
        vdd = sweep["sink_v"][0] + sweep["source_v"][0]
        sink_edge = compliance_edge(sweep["sink_v"], sweep["sink_i"])
        source_edge = compliance_edge(sweep["source_v"], sweep["source_i"])
        print(f"{corner}: vdd = {vdd:.3f} V, within 2 % from {sink_edge:.3f} V "
              f"to {source_edge:.3f} V (VDD - {vdd - source_edge:.3f} V)")
        line, = axis.plot(sweep["sink_v"], [1e6 * i for i in sweep["sink_i"]], linewidth=1.2,
                          label=f"{corner} ({vdd:.1f} V), sinking and sourcing")
        axis.plot(sweep["source_v"], [1e6 * i for i in sweep["source_i"]], linewidth=1.2,
                  color=line.get_color())
        axis.axvline(vdd - SOURCE_MARGIN_V, color=line.get_color(), linestyle=":", linewidth=1)
    axis.axvline(SINK_LIMIT_V, color="black", linestyle=":", linewidth=1,
                 label="limits 0.62 V and VDD - 0.68 V")
    axis.set_xlabel("Electrode voltage (V)")
    axis.set_ylabel("Output current magnitude (uA)")
    axis.set_ylim(bottom=0)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8, loc="lower center")
    save(figure, args.out, f"Output current at code 31 against electrode voltage\n{args.run}")


# OFFSET OVER THE 5 HZ TRAIN
def plot_offset(args):
    train = read_train(args.trace)
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(train["cycle"], train["offset_mv"], marker=".", linewidth=1)
    for limit in (-OFFSET_LIMIT_MV, OFFSET_LIMIT_MV):
        axis.axhline(limit, color="black", linestyle=":", linewidth=1)
    axis.set_xlabel("Cycle")
    axis.set_ylabel("Electrode offset from VREF (mV)")
    axis.grid(alpha=0.3)
    save(figure, args.out, f"Electrode offset over a 5 Hz train at tt, trim 16/16\nmodel, {args.run}")


# REST VOLTAGE WITH AND WITHOUT INSERTION
def plot_hold(args):
    traces = read_hold(args.without, args.inserted)
    figure, axis = plt.subplots(figsize=SIZE)
    for name, label, color in (("without", "INSERT_EN low", "0.5"),
                               ("inserted", "INSERT_EN high", "C0")):
        axis.plot(traces[name]["cycle"], traces[name]["offset_mv"], color=color,
                  linewidth=1, label=label)
    if args.window_mv is not None:
        for edge in (-args.window_mv, args.window_mv):
            axis.axhline(edge, color="black", linestyle=":", linewidth=1)
    axis.set_xlabel("Cycle")
    axis.set_ylabel("Electrode rest voltage from VREF (mV)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    save(figure, args.out, f"Electrode rest voltage over a 5 Hz train, {args.sample}\nmodel, {args.run}")


def main():
    parser = argparse.ArgumentParser()
    plots = parser.add_subparsers(dest="plot", required=True)

    cycle = plots.add_parser("cycle")
    cycle.add_argument("--trace", required=True)
    cycle.set_defaults(draw=plot_cycle)

    residual = plots.add_parser("residual")
    residual.add_argument("--model", required=True, help="folder of model-codes output")
    residual.add_argument("--schematic", nargs="+", required=True, metavar="CODE=LOG")
    residual.add_argument("--extracted", nargs="+", required=True, metavar="CODE=LOG")
    residual.set_defaults(draw=plot_residual)

    compliance = plots.add_parser("compliance")
    compliance.add_argument("--sweep", nargs="+", required=True, metavar="CORNER=FILE")
    compliance.set_defaults(draw=plot_compliance)

    offset = plots.add_parser("offset")
    offset.add_argument("--trace", required=True)
    offset.set_defaults(draw=plot_offset)

    hold = plots.add_parser("hold")
    hold.add_argument("--without", required=True, help="train trace with INSERT_EN low")
    hold.add_argument("--inserted", required=True, help="train trace with INSERT_EN high")
    hold.add_argument("--sample", required=True, help="figure file named in the title")
    hold.add_argument("--window-mv", type=float, help="monitor edge drawn at +- this value")
    hold.set_defaults(draw=plot_hold)

    for sub in (cycle, residual, compliance, offset, hold):
        sub.add_argument("--run", required=True, help="run named in the title")
        sub.add_argument("--out", required=True)

    args = parser.parse_args()
    try:
        args.draw(args)
    except InputError as error:
        print(f"plots.py {args.plot}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
