"""tallycheck command line."""

import argparse
import sys

from tallycheck import config, measure, studies
from tallycheck.block import BlockError
from tallycheck.cells import FunctionError
from tallycheck.characterise import CharacteriseError
from tallycheck.libread import LibertyReadError
from tallycheck.session import SessionError
from tallycheck.liberty import LibertyError
from tallycheck.pending import PendingError
from tallycheck.squarelaw import FitError
from tallycheck.verilog import ModelError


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
    if args.parasitics == "c":
        layout.extract_cells_c(config.pick_cells(args.cells))
        return
    layout.extract_cells(config.pick_cells(args.cells))


def run_characterise(args):
    from tallycheck import characterise
    characterise.characterise_library(config.pick_cells(args.cells), args.workers)


def run_kit_reference(args):
    from tallycheck import characterise
    characterise.characterise_kit_reference(args.workers)


def run_benchmark(args):
    from tallycheck import benchmark
    for line in benchmark.run_benchmark(args.workers, args.repeats):
        print(line, flush=True)


def run_models(args):
    from tallycheck import verilog
    for path in verilog.write_models(args.liberty or verilog.default_library(), args.output):
        print(f"models: wrote {path}", flush=True)


def run_block(args):
    from tallycheck import block
    block.build_block()


def run_cells(args):
    print("\n".join(config.listed_cells()))


def run_kit_compare(args):
    studies.kit_compare(args.netlist, args.workers)


def run_hold_sweep(args):
    studies.hold_sweep(args.netlist, args.workers)


def run_stuck_on(args):
    studies.stuck_on(args.netlist, args.workers)


def run_decoder_load(args):
    results = studies.decoder_delays(args.loads, netlist=args.netlist, workers=args.workers, cp_high_ns=args.cp_high)
    netlist = args.netlist or studies.default_netlist()
    print(studies.load_table(results, args.loads, netlist, args.cp_high), end="", flush=True)


def load_list(text):
    """Loads in fF, separated by commas."""
    loads = [measure.to_number(word) for word in text.split(",")]
    if None in loads:
        raise argparse.ArgumentTypeError(f"{text}: not numbers in fF separated by commas")
    return loads


def run_sizing(args):
    from tallycheck import sizing
    if args.resume or args.reuse:
        sizing.resume_study(args.workers, args.doc, args.sizes, reuse=args.reuse)
    else:
        sizing.run_study(args.workers, args.doc, args.sizes)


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
        if name == "extract":
            step.add_argument("--parasitics", choices=("c",), default=None,
                              help="c: without wire resistance, into build/extracted_c, leaving build/extracted "
                              "as it was (default: as signoff/tallycheck.toml sets, into build/extracted)")

    step = steps.add_parser("characterise", help="Liberty of every corner into build/lib")
    step.add_argument("cells", nargs="*", help="default: every listed cell")
    step.add_argument("--workers", type=int, default=None, help="default: the cores present")
    step.set_defaults(func=run_characterise)

    step = steps.add_parser("kit-reference", help="the kit's cells of signoff/kit_reference.toml into "
                            "build/kit_reference/lib")
    step.add_argument("--workers", type=int, default=None, help="default: the cores present")
    step.set_defaults(func=run_kit_reference)

    step = steps.add_parser("benchmark", help="CPU-seconds a transient of the characteriser and its largest "
                            "difference from a finer run, on tc_bdec3_1's C and RC netlists")
    step.add_argument("--workers", type=int, default=4, help="default: 4")
    step.add_argument("--repeats", type=int, default=3, help="runs of each setting, of which the least CPU time "
                      "counts (default: 3)")
    step.set_defaults(func=run_benchmark)

    step = steps.add_parser("models", help="Verilog models with delays from the Liberty file into build/verilog")
    step.add_argument("--liberty", default=None, help="default: build/lib/tallycheck__tt_025C_1v80.lib")
    step.add_argument("--output", default="build/verilog", help="default: build/verilog")
    step.set_defaults(func=run_models)

    step = steps.add_parser("block", help="tc_link_check placed and routed into build/block")
    step.set_defaults(func=run_block)

    step = steps.add_parser("cells", help="print the listed cells")
    step.set_defaults(func=run_cells)

    for name, func, text in (
        ("kit-compare", run_kit_compare, "tc_bdec3_1 against the kit's gates, extracted as the library is, "
         "at tt and ss"),
        ("hold-sweep", run_hold_sweep, "decoder_hold.sp over 16 corners"),
        ("stuck-on", run_stuck_on, "tc_bdec3_1 with the C0 nfet of D2 stuck on, at tt and ss"),
    ):
        step = steps.add_parser(name, help=text)
        step.add_argument("--netlist", default=None, help="default: build/extracted/tc_bdec3_1.spice")
        step.add_argument("--workers", type=int, default=None, help="default: the number of CPUs")
        step.set_defaults(func=func)

    step = steps.add_parser("decoder-load", help="tc_bdec3_1's evaluation delay and precharge time on each line "
                            "at given line loads, at tt and ss")
    step.add_argument("--loads", type=load_list, required=True, help="eight loads in fF for D0 to D7, "
                      "separated by commas")
    step.add_argument("--cp-high", type=float, default=studies.CP_HIGH_NS, help="CP high time in ns, longer where "
                      "the heaviest line does not fall below 10%% of VPWR in time (default: 8, as decoder_kit.sp)")
    step.add_argument("--netlist", default=None, help="default: build/extracted/tc_bdec3_1.spice")
    step.add_argument("--workers", type=int, default=None, help="default: the number of CPUs")
    step.set_defaults(func=run_decoder_load)

    step = steps.add_parser("sizing", help="sizing study of the threshold module into doc/sizing.rst and "
                            "xschem/tc_bthr7_1_sizes.toml")
    step.add_argument("--workers", type=int, default=None, help="default: the cores present")
    step.add_argument("--doc", default=None, help="default: doc/sizing.rst")
    step.add_argument("--sizes", default=None, help="default: xschem/tc_bthr7_1_sizes.toml")
    step.add_argument("--resume", action="store_true",
                      help="run the verdict delays again on the other runs of the last study in build/sizing")
    step.add_argument("--reuse", action="store_true",
                      help="as --resume, but read the delay runs in build/sizing whose decks have not changed")
    step.set_defaults(func=run_sizing)

    args = parser.parse_args(argv)
    try:
        args.func(args)
    except (BlockError, config.ConfigError, measure.MeasureError, studies.StudyError, CharacteriseError, LibertyError,
            LibertyReadError, ModelError, FunctionError, FitError, SessionError, PendingError) as error:
        print(f"tallycheck: {error}", file=sys.stderr)
        return 1
    return 0
