# ------------------------------------------------------------------
# cli.py: command line of ulucap
# ------------------------------------------------------------------

import argparse
import sys

from .errors import UlucapError

DESCRIPTION = "The command line: ulucap tables | size | build | check-guard."


def _tables(args):
    from . import tables
    tables.main(args)


def _size(args):
    from . import spec
    point = spec.load(args.spec)
    from . import flow
    flow.size(point, args)


def _build(args):
    from . import spec
    point = spec.load(args.spec)
    from . import flow
    flow.build(point, args)


def _predict(args):
    from . import spec
    point = spec.load(args.spec)
    from . import flow
    flow.predict(point, args)


def _netlist(args):
    from . import flow, spec
    flow.rewrite(spec.load(args.spec), args)


def _check_centroid(args):
    from .checks import centroid
    centroid.main(args)


def _check_guard(args):
    from .checks import guard_ring
    guard_ring.main(args)


def _costs(args):
    from . import costs
    costs.main(args)


def parser():
    top = argparse.ArgumentParser(prog="ulucap", description=DESCRIPTION)
    verbs = top.add_subparsers(dest="verb", required=True)
    tables = verbs.add_parser("tables", help="sweep the gm/ID tables of the kit's 3.3 V devices into build/tables")
    tables.add_argument("--kit", default="sky130")
    tables.add_argument("--out", default="build/tables")
    tables.add_argument("--jobs", type=int, default=None,
                        help="ngspice runs at once, one thread each (default: min(3, cores))")
    tables.add_argument("--reduced", action="store_true", help="the small grid of the committed test table")
    tables.set_defaults(run=_tables)
    for name, run, text in (("size", _size, "size the cells and write build/POINT/design.json"),
                            ("build", _build, "size, then write netlists, benches and layout into build/POINT"),
                            ("predict", _predict, "the integrator's predictions from its extracted cells, and its benches"),
                            ("netlist", _netlist, "the netlists of build/POINT again from its design.json, no sizing")):
        verb = verbs.add_parser(name, help=text)
        verb.add_argument("spec", nargs="?", default="specs/neuron.toml")
        verb.add_argument("--tables", default="build/tables")
        verb.add_argument("--out", default="build")
        verb.set_defaults(run=run)
    guard = verbs.add_parser("check-guard", help="the input-pair guard-ring check on a GDS")
    guard.add_argument("gds")
    guard.add_argument("--cell", default="ota_fc")
    guard.set_defaults(run=_check_guard)
    centroid = verbs.add_parser("check-centroid", help="the common-centroid check on cap_array's GDS or a design.json")
    centroid.add_argument("path")
    centroid.add_argument("--cell", default="cap_array")
    centroid.set_defaults(run=_check_centroid)
    costs = verbs.add_parser("costs", help="core-seconds of the ngspice runs of a sign-off folder, as Markdown")
    costs.add_argument("folder", help="build/signoff/NAME")
    costs.add_argument("--runs", action="store_true", help="a row a run as well")
    costs.set_defaults(run=_costs)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        args.run(args)
    except UlucapError as error:
        print(f"ulucap {args.verb}: {error}", file=sys.stderr)
        return error.code
    return 0


if __name__ == "__main__":
    sys.exit(main())
