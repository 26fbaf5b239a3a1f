import argparse
import sys

from . import __version__, pdk, spec
from .errors import FescueError


def layout_command(arguments):
    # CHECKS BEFORE ANY WRITE
    spec.check_cell(arguments.cell)
    pdk.magic_rc(arguments.kit)
    spec.load(f"spec/{arguments.cell}.toml")
    from . import layout
    gds = layout.build(spec_path=f"spec/{arguments.cell}.toml",
                       tcl_path=f"layout/{arguments.cell}.tcl",
                       gds_path=f"build/gds/{arguments.cell}.gds",
                       kit=arguments.kit)
    print(f"wrote layout/{arguments.cell}.tcl and {gds}")
    return 0


def hand_command(arguments):
    from . import hand
    if arguments.example == (arguments.spec is not None):
        raise FescueError("give either a spec file or --example")
    hand.run(arguments.spec, example_case=arguments.example)
    return 0


def signoff_command(arguments):
    from . import signoff
    return signoff.run(arguments.cell, kit=arguments.kit)


def parser():
    top = argparse.ArgumentParser(prog="fescue-sizer",
                                  description="Sizes, lays out and signs off the ffota OTA and its ffbias bias cell on sky130A.")
    top.add_argument("--version", action="version", version=f"fescue-sizer {__version__}")
    commands = top.add_subparsers(dest="command", required=True)

    hand = commands.add_parser("hand", help="the article's pole-zero sizing of the OTA")
    hand.add_argument("spec", nargs="?")
    hand.add_argument("--example", action="store_true", help="the article's worked case, section 5")
    hand.set_defaults(run=hand_command)

    layout = commands.add_parser("layout", help="write the Magic Tcl and the GDS of a cell")
    layout.add_argument("cell")
    layout.add_argument("--kit", default="sky130A")
    layout.set_defaults(run=layout_command)

    signoff = commands.add_parser("signoff", help="build the GDS, then run 'signoff run signoff/CELL.toml'")
    signoff.add_argument("cell")
    signoff.add_argument("--kit", default="sky130A")
    signoff.set_defaults(run=signoff_command)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        return arguments.run(arguments)
    except FescueError as error:
        print(f"fescue-sizer: error: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
