"""tallycheck command line."""

import argparse
import sys

from tallycheck import config


def run_template(args):
    from tallycheck import template
    template.write_template(args.flow_home, args.output)


def run_netlist(args):
    from tallycheck import netlist
    netlist.netlist_cells(config.pick_cells(args.cells))


def run_layout(args):
    from tallycheck import layout
    layout.draw_cells(config.pick_cells(args.cells))


def run_abstract(args):
    from tallycheck import layout
    layout.abstract_cells(config.pick_cells(args.cells))


def run_extract(args):
    from tallycheck import layout
    layout.extract_cells(config.pick_cells(args.cells))


def run_cells(args):
    print("\n".join(config.listed_cells()))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tallycheck")
    steps = parser.add_subparsers(dest="step", required=True)

    step = steps.add_parser("template", help="row template from the platform LEF")
    step.add_argument("--flow-home", default=None, help="default: $FLOW_HOME")
    step.add_argument("--output", default=None, help="default: build/template.tcl")
    step.set_defaults(func=run_template)

    for name, func, text in (
        ("netlist", run_netlist, "xschem netlists into build/schematic"),
        ("layout", run_layout, "Magic layouts into build/mag and build/gds"),
        ("abstract", run_abstract, "LEF abstracts into build/lef"),
        ("extract", run_extract, "signoff extract into build/extracted"),
    ):
        step = steps.add_parser(name, help=text)
        step.add_argument("cells", nargs="*", help="default: every listed cell")
        step.set_defaults(func=func)

    step = steps.add_parser("cells", help="print the listed cells")
    step.set_defaults(func=run_cells)

    args = parser.parse_args(argv)
    try:
        args.func(args)
    except config.ConfigError as error:
        print(f"tallycheck: {error}", file=sys.stderr)
        return 1
    return 0
