"""Command line for the measurements, for benches that call them from a shell.

    python3 -m sika_meas.cli settle RAW --node 'v(out)' --t0 1e-6 --band 1e-3 [--final V | --window S] [--plot N]
    python3 -m sika_meas.cli vos RAW --out 'v(out)' --inp 'v(inp)' --start S --stop S [--plot N]
    python3 -m sika_meas.cli mean RAW --node 'v(out)' --start S --stop S [--plot N]
    python3 -m sika_meas.cli first-code --vos0 V --s-nom V
    python3 -m sika_meas.cli second-code --c1 N --vos-c1 V --step V
    python3 -m sika_meas.cli pins CODE
    python3 -m sika_meas.cli crossings RAW --nodes 'v(a)' 'v(b)' --level V --t-from S [--plot N]

settle --expect V --tolerance T fails unless the final value lies within T of V (a settled
but wrong state, such as a dead bias, is not a settling time).
settle, vos and mean take --scale K (the figure is printed times K, e.g. 1e6 for us or uV)
and --name. crossings prints the total count of crossings of the level over the nodes.

Each prints "name = number" lines. Anything it cannot read or measure is an
error: a message on stderr and exit status 1 (2 for bad arguments).
"""

import argparse
import sys

from .common import MeasureError
from .events import count_crossings
from .offset import vos, window_mean
from .raw import read_raw
from .settle import final_value, settle_time
from .trim import code_to_pins, first_code, second_code


def _plot(args):
    return read_raw(args.raw, args.plot)


def _real(plot, name):
    v = plot[name.lower()]
    if v.dtype.kind == "c":
        raise MeasureError(f"vector {name!r} is complex; a transient vector is needed")
    return v


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m sika_meas.cli", description=__doc__.split("\n")[0])
    sub = ap.add_subparsers(dest="cmd", required=True)

    p = sub.add_parser("settle", help="settling time of a node after t0 into a band")
    p.add_argument("raw")
    p.add_argument("--node", required=True)
    p.add_argument("--t0", type=float, required=True)
    p.add_argument("--band", type=float, required=True)
    g = p.add_mutually_exclusive_group()
    g.add_argument("--final", type=float)
    g.add_argument("--window", type=float, help="final-value window at the end, seconds")
    p.add_argument("--plot", type=int, default=-1)
    p.add_argument("--name", default="settle_s", help="figure name to print")
    p.add_argument("--expect", type=float, help="fail unless the final value is within --tolerance of this")
    p.add_argument("--tolerance", type=float)
    p.add_argument("--scale", type=float, default=1.0, help="factor on the printed figure")

    p = sub.add_parser("vos", help="mean of OUT - INP over a window")
    p.add_argument("raw")
    p.add_argument("--out", required=True)
    p.add_argument("--inp", required=True)
    p.add_argument("--start", type=float, required=True)
    p.add_argument("--stop", type=float, required=True)
    p.add_argument("--plot", type=int, default=-1)
    p.add_argument("--name", default="vos_v")
    p.add_argument("--scale", type=float, default=1.0, help="factor on the printed figure")

    p = sub.add_parser("mean", help="trapezoid mean of a node over a window")
    p.add_argument("raw")
    p.add_argument("--node", required=True)
    p.add_argument("--start", type=float, required=True)
    p.add_argument("--stop", type=float, required=True)
    p.add_argument("--plot", type=int, default=-1)
    p.add_argument("--name", default="mean_v")
    p.add_argument("--scale", type=float, default=1.0, help="factor on the printed figure")

    p = sub.add_parser("first-code", help="first trim code from Vos(0)")
    p.add_argument("--vos0", type=float, required=True)
    p.add_argument("--s-nom", type=float, required=True)

    p = sub.add_parser("second-code", help="second trim code from Vos(c1) and the part's step")
    p.add_argument("--c1", type=int, required=True)
    p.add_argument("--vos-c1", type=float, required=True)
    p.add_argument("--step", type=float, required=True)

    p = sub.add_parser("pins", help="trim pins S M3 M2 M1 M0 of a code")
    p.add_argument("code", type=int)

    p = sub.add_parser("crossings", help="crossings of a level after a time, summed over nodes")
    p.add_argument("raw")
    p.add_argument("--nodes", nargs="+", required=True)
    p.add_argument("--level", type=float, required=True)
    p.add_argument("--t-from", type=float, required=True)
    p.add_argument("--plot", type=int, default=-1)
    p.add_argument("--name", default="crossings")

    args = ap.parse_args(argv)
    if args.cmd == "settle" and (args.expect is None) != (args.tolerance is None):
        ap.error("--expect and --tolerance go together")
    try:
        if args.cmd == "settle":
            plot = _plot(args)
            t = _real(plot, plot.scale)
            v = _real(plot, args.node)
            val = settle_time(t, v, args.t0, args.band, final=args.final, final_window=args.window)
            if args.expect is not None:
                end = final_value(t, v, args.t0, args.window)
                if not abs(end - args.expect) <= args.tolerance:
                    raise MeasureError(f"{args.node} ends at {end:.6g} V, not within "
                                       f"{args.tolerance:g} V of {args.expect:g} V")
            print(f"{args.name} = {val * args.scale:.9g}")
        elif args.cmd == "vos":
            plot = _plot(args)
            t = _real(plot, plot.scale)
            val = vos(t, _real(plot, args.out), _real(plot, args.inp), args.start, args.stop)
            print(f"{args.name} = {val * args.scale:.9g}")
        elif args.cmd == "mean":
            plot = _plot(args)
            t = _real(plot, plot.scale)
            val = window_mean(t, _real(plot, args.node), args.start, args.stop)
            print(f"{args.name} = {val * args.scale:.9g}")
        elif args.cmd == "first-code":
            print(f"c1 = {first_code(args.vos0, args.s_nom)}")
        elif args.cmd == "second-code":
            print(f"c2 = {second_code(args.c1, args.vos_c1, args.step)}")
        elif args.cmd == "crossings":
            plot = _plot(args)
            t = _real(plot, plot.scale)
            n = sum(count_crossings(t, _real(plot, node), args.level, args.t_from) for node in args.nodes)
            print(f"{args.name} = {n}")
        elif args.cmd == "pins":
            s, m3, m2, m1, m0 = code_to_pins(args.code)
            print(f"s = {s}\nm3 = {m3}\nm2 = {m2}\nm1 = {m1}\nm0 = {m0}")
    except MeasureError as exc:
        print(f"sika_meas: error: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
