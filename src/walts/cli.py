import argparse
import sys
import time
from pathlib import Path

from walts import WaltsError, card, cells, crossings, ota_corners, predict
from walts.files import stale_files, write_all
from walts.spec import named

BUILD = Path("build/walts")


# SIZING

def _finish(arguments, outputs, text, summary_path):
    """Write the generated files, or with --check compare them with the files that are there
    and fail on any that the sizing would change."""
    summary_path.parent.mkdir(parents=True, exist_ok=True)
    summary_path.write_text(text)
    print(text, end="")
    if arguments.check:
        stale = stale_files(outputs)
        for path in outputs:
            print(f"{'STALE' if path in stale else 'current':<9} {path}")
        print(f"summary   {summary_path}")
        if stale:
            print(f"walts size --check failed: sizing the table changes {len(stale)} of "
                  f"{len(outputs)} generated files of {arguments.cell} (run walts size and "
                  "commit them)")
            return 1
        return 0
    changed = write_all(outputs)
    for path in outputs:
        print(f"{'written' if path in changed else 'unchanged':<9} {path}")
    print(f"summary   {summary_path}")
    return 0


def command_size(arguments):
    root = Path(arguments.root)
    spec_path = Path(arguments.spec)
    cell = cells.module(arguments.cell)
    tables = cells.read_tables(cell, spec_path)
    netlists = cells.read_netlists(cell, root, cells.netlist_options(arguments.netlist))
    source = cells.relative(spec_path, root)
    job = cells.Job(root, source, tables, netlists, root / BUILD)

    start = time.perf_counter()
    with named(spec_path, cell.SECTIONS[0]):
        sized = cell.size_cell(job)
    elapsed = time.perf_counter() - start

    for path, text in sized.build_files.items():
        (root / path).parent.mkdir(parents=True, exist_ok=True)
        (root / path).write_text(text)
    outputs = {root / path: text
               for path, text in cells.generated(cell, sized.drawing, source).items()}
    code = _finish(arguments, outputs, sized.summary, root / BUILD / "size" / f"{cell.NAME}.md")
    print(f"sized     {cell.NAME} in {elapsed:.1f} s")
    return code


# COMMAND LINE

def parser():
    main_parser = argparse.ArgumentParser(prog="walts", description="WALTS sizing tool")
    main_parser.add_argument("--root", default=".", help="project root (default: .)")
    commands = main_parser.add_subparsers(dest="command", required=True)

    size = commands.add_parser("size", help="size a cell and write its schematic and sizes")
    size.add_argument("spec", help="specification table, e.g. spec/tempsens.toml")
    size.add_argument("--cell", choices=cells.CELLS, default=cells.CELLS[0],
                      help="cell to size (default: the first of the flow)")
    size.add_argument("--netlist", action="append", metavar="CELL=PATH",
                      help="netlist of a cell that the sizing needs, in place of its build file")
    size.add_argument("--check", action="store_true",
                      help="write no generated file, and fail if the sizing would change one")
    size.set_defaults(handler=command_size)

    for name, module in (("predict", predict), ("card", card), ("crossings", crossings),
                         ("ota-corners", ota_corners)):
        command = commands.add_parser(name, help=module.HELP)
        module.add_arguments(command)
        command.set_defaults(handler=module.command)
    return main_parser


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        return arguments.handler(arguments)
    except WaltsError as error:
        print(f"walts: error: {error}", file=sys.stderr)
        return 2
