# ---------------------------------------------------------------------------
#  cli.py : imptune command line
# ---------------------------------------------------------------------------
import argparse
import sys

from . import bias_cell
from . import design as design_file
from . import line as line_model
from . import loaded as loaded_line
from . import bias, cases, crossings, loss, mirror, model_line, openend, preview, reduce, render, search, size, startup, summary, tune, varactor
from .errors import ImptuneError

SUCCESS = 0
FAILURE = 1


def check(args):
    design = design_file.load(args.design)
    print(f"{args.design}: {design['name']} on {design['kit']}, {design['line']['cells']} cells")
    return True


def render_sources(args):
    for path in render.render_all(args.design, args.out, args.bias):
        print(path)
    return True


def line(args):
    design = design_file.load(args.design)
    print(loaded_line.report(design, args.design, args.freq_ghz * 1e9,
                             args.pair_ff, args.pad_ff, args.shunt), end="")
    if args.model:
        print(model_line.write(args.design, args.model, args.freq_ghz * 1e9, args.shunt))
    return True


def write_model_line(args):
    if args.geometry:
        print(model_line.write_measured(args.geometry, args.out, metal=args.metal))
    elif args.metal != "typical":
        raise model_line.ModelLineError("metal corners are built from the measured geometry only")
    else:
        print(model_line.write(args.design, args.out))
    return True


def parser():
    top = argparse.ArgumentParser(prog="imptune", description="standing-wave VCO sizing on IHP SG13G2")
    commands = top.add_subparsers(dest="command", required=True, metavar="command")

    check_parser = commands.add_parser("check", help="read and check a design file")
    check_parser.add_argument("design")
    check_parser.set_defaults(handler=check)

    render_parser = commands.add_parser("render", help="write the generated sources")
    render_parser.add_argument("design")
    render_parser.add_argument("--bias", default=str(bias_cell.DEFAULT), help="device sizes of the bias cell")
    render_parser.add_argument("--out", default="build")
    render_parser.set_defaults(handler=render_sources)

    line_parser = commands.add_parser("line", help="report the closed-form line of a design")
    line_parser.add_argument("design")
    line_parser.add_argument("--freq-ghz", type=float, default=24.0, help="frequency of the line figures")
    line_parser.add_argument("--pair-ff", type=float, default=0.0, help="pair load per conductor at the open end")
    line_parser.add_argument("--pad-ff", type=float, default=0.0, help="pad load per conductor at the open end")
    line_parser.add_argument("--shunt", action="store_true", help="TopMetal1 under TopMetal2")
    line_parser.add_argument("--model", metavar="FILE", help="also write the RLGC model line to FILE")
    line_parser.set_defaults(handler=line)

    model_parser = commands.add_parser("model-line", help="write the RLGC model line from measured or planned geometry")
    source = model_parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--geometry", metavar="FILE", help="geometry that the line check measured on the drawn core")
    source.add_argument("--design", metavar="FILE", help="design file, as planned and not measured")
    model_parser.add_argument("--out", metavar="FILE", required=True)
    model_parser.add_argument("--metal", choices=sorted(line_model.METAL_CORNERS), default="typical",
                              help="metal corner of the line")
    model_parser.set_defaults(handler=write_model_line)

    preview_parser = commands.add_parser("preview", help="tuning preview of a core on the model line")
    preview.add_arguments(preview_parser)
    preview_parser.set_defaults(handler=preview.command)

    openend_parser = commands.add_parser("openend", help="open-end admittance of a core on the model line")
    openend.add_arguments(openend_parser)
    openend_parser.set_defaults(handler=openend.command)

    varactor_parser = commands.add_parser("varactor", help="varactor C and Q table at the corners")
    varactor.add_arguments(varactor_parser)
    varactor_parser.set_defaults(handler=varactor.command)

    mirror_parser = commands.add_parser("mirror", help="tail mirror start-up from the ramped reference")
    mirror.add_arguments(mirror_parser)
    mirror_parser.set_defaults(handler=mirror.command)

    reduce_parser = commands.add_parser("reduce", help="merge the parallel fingers of an extracted netlist")
    reduce.add_arguments(reduce_parser)
    reduce_parser.set_defaults(handler=reduce.command)

    size_parser = commands.add_parser("size", help="size a design for a specification by equations")
    size.add_arguments(size_parser)
    size_parser.set_defaults(handler=size.command)

    check_size_parser = commands.add_parser("size-check", help="predicted tuning ends against the tune runs at tt")
    size.add_check_arguments(check_size_parser)
    check_size_parser.set_defaults(handler=size.check_command)

    cases_parser = commands.add_parser("cases", help="size and check specification cases, one line each")
    cases.add_arguments(cases_parser)
    cases_parser.set_defaults(handler=cases.command)

    crossings_parser = commands.add_parser("crossings", help="open-end sweep of the extracted cell at the crossings, figures only")
    crossings.add_arguments(crossings_parser)
    crossings_parser.set_defaults(handler=crossings.command)

    search_parser = commands.add_parser("search", help="Optuna search on the extracted cell around the equations")
    search.add_arguments(search_parser)
    search_parser.set_defaults(handler=search.command)

    startup_parser = commands.add_parser("startup", help="one run of the start-up testbench")
    startup.add_arguments(startup_parser)
    startup_parser.set_defaults(handler=startup.command)

    tune_parser = commands.add_parser("tune-figures", help="figures of one run of the tune testbench")
    tune.add_arguments(tune_parser)
    tune_parser.set_defaults(handler=tune.command)

    loss_parser = commands.add_parser("loss", help="open-end loss of the extracted cell and the model, by part")
    loss.add_arguments(loss_parser)
    loss_parser.set_defaults(handler=loss.command)

    bias_parser = commands.add_parser("bias", help="one run of the bias testbench")
    bias.add_arguments(bias_parser)
    bias_parser.set_defaults(handler=bias.command)

    summary_parser = commands.add_parser("summary", help="corner table of a signoff run for the datasheet")
    summary.add_arguments(summary_parser)
    summary_parser.set_defaults(handler=summary.command)
    return top


def main(argv=None):
    # argparse exits 2 on a usage error, which is mapped to the one failure code
    try:
        args = parser().parse_args(argv)
    except SystemExit as stop:
        return SUCCESS if stop.code in (0, None) else FAILURE
    try:
        passed = args.handler(args)
    except ImptuneError as error:
        print(f"imptune {args.command}: {error}", file=sys.stderr)
        return FAILURE
    return SUCCESS if passed else FAILURE


if __name__ == "__main__":
    sys.exit(main())
