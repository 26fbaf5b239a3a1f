import argparse
import math
import os
import signal
import sys
import threading

from . import __version__, pdk, spec
from .errors import FescueError, Stopped, message

# RANGES
# signoff sim takes 0 samples, or 2 and more. It draws sample n of seed s as (|s| mod 100000) 10000
# + n, so seeds 1 to 99999 keep up to 10000 samples apart from each other and from seed 0, the
# draw that signoff run judges.
SAMPLES = (2, 10_000)
SEEDS = (1, 99_999)
LEAST_PASSES = 1


def cores():
    """The cores this process may use, which taskset narrows and os.cpu_count() ignores."""
    return len(os.sched_getaffinity(0)) or 1


def within(argument, value, low, high, what):
    if not low <= value <= high:
        raise FescueError(f"{argument} is {value:g}, outside {low:g} to {high:g}, {what}")
    return value


def names(argument, text):
    """A comma list, refused when it or any name in it is empty."""
    if text is None:
        return None
    listed = text.split(",")
    if not all(name.strip() for name in listed):
        raise FescueError(f"{argument} has an empty name in '{text}': give names with commas between them")
    return listed


def grid_within_kit(grid, name):
    from .lut import table
    axes = (("temps_c", "temp", grid.temps), ("vgs_v", "vgs", grid.vgs), ("vds_v", "vds", grid.vds),
            ("vsb_v", "vsb", grid.vsb), ("noise_vgs_v", "vgs", grid.noise_vgs),
            ("noise_vds_v", "vds", grid.noise_vds))
    for key, axis, values in axes:
        for index, value in enumerate(values):
            table.within_kit(f"spec key '{name}.{key}' step {index}", axis, value)


def layout_command(arguments):
    # CHECKS BEFORE ANY WRITE
    from . import layout
    if arguments.cell not in layout.GENERATORS:
        raise FescueError(f"unknown cell '{arguments.cell}': this step draws {', '.join(layout.GENERATORS)}")
    pdk.magic_rc(arguments.kit)
    spec.load(f"spec/{arguments.cell}.toml")
    gds = layout.build(spec_path=f"spec/{arguments.cell}.toml",
                       tcl_path=arguments.tcl or f"layout/{arguments.cell}.tcl",
                       gds_path=f"build/gds/{arguments.cell}.gds",
                       kit=arguments.kit)
    print(f"wrote {arguments.tcl or f'layout/{arguments.cell}.tcl'} and {gds}")
    return 0


def hand_command(arguments):
    from . import hand
    if arguments.example == (arguments.spec is not None):
        raise FescueError("give either a spec file or --example")
    hand.run(arguments.spec, example_case=arguments.example, tables=arguments.tables)
    return 0


def lut_command(arguments):
    from .lut import sweep
    devices = sweep.DEVICES if arguments.device == "all" else (arguments.device,)
    corners = sweep.CORNERS if arguments.corner == "all" else (arguments.corner,)
    for device in devices:
        for corner in corners:
            sweep.check(device, corner)
    grid = sweep.grid(arguments.grid, arguments.grids)
    grid_within_kit(grid, arguments.grid)
    if arguments.jobs is not None:
        within("--jobs", arguments.jobs, 1, cores(), "the cores this process may use")
    for result in sweep.build_all(devices, corners, grid, arguments.out, arguments.kit, arguments.jobs):
        print(sweep.summary(result))
    return 0


def lookup_command(arguments):
    from .lut import sweep, table
    sweep.check(arguments.device, arguments.corner)
    if (arguments.vgs is None) == (arguments.gm_id is None):
        raise FescueError("give either --vgs or --gm-id")
    given = {"temp": arguments.temp, "l": arguments.l, "vgs": arguments.vgs, "vds": arguments.vds,
             "vsb": arguments.vsb}
    for axis, number in given.items():
        if axis in table.KIT and number is not None:
            table.within_kit(f"--{axis}", axis, number)
    if arguments.gm_id is not None:
        table.gm_id_within("--gm-id", arguments.gm_id, arguments.temp)
    data = table.load(arguments.device, arguments.corner, arguments.tables)
    for axis, number in given.items():
        if number is not None:
            data.covers(f"--{axis}", axis, number)
    where = dict(l=arguments.l, vds=arguments.vds, vsb=arguments.vsb, temp=arguments.temp)
    vgs = arguments.vgs if arguments.vgs is not None else data.vgs_for("gm_id", arguments.gm_id, **where)
    rows = [
        ("VGS", f"{vgs:.3f} V"),
        ("id/W", f"{data.value('id_w', vgs=vgs, **where) * 1e6:.4g} uA/um"),
        ("gm/ID", f"{data.gm_id(vgs=vgs, **where):.2f} 1/V"),
        ("gm/gds", f"{data.gm_gds(vgs=vgs, **where):.1f} V/V"),
        ("Cgg/W", f"{data.value('cgg', vgs=vgs, **where) / data.width * 1e15:.3f} fF/um"),
        ("fT", f"{data.ft(vgs=vgs, **where) / 1e9:.3g} GHz"),
        ("VTH", f"{data.value('vth', vgs=vgs, **where):.3f} V"),
        ("VDSAT", f"{data.value('vdsat', vgs=vgs, **where):.3f} V"),
    ]
    print(f"{data.device} {data.corner}, L = {arguments.l:g} um, VDS = {arguments.vds:g} V, "
          f"VSB = {arguments.vsb:g} V, {arguments.temp:g} C ({data.path})")
    for name, text in rows:
        print(f"  {name:<7} {text}")
    return 0


def size_command(arguments):
    if arguments.cell == "ffbias":
        from .cells import ffbias
        print(f"wrote {ffbias.write('spec/ffbias.toml', 'cells/ffbias.spice', arguments.kit)}")
        return 0
    if arguments.cell != "ffota":
        raise FescueError(f"unknown cell '{arguments.cell}': size builds ffota and ffbias")
    from .size import ffota
    passes = ffota.PASSES if arguments.passes is None else arguments.passes
    if passes < LEAST_PASSES:
        raise FescueError(f"--passes is {passes}, under {LEAST_PASSES}: each pass is one operating point")
    ffota.build(tables=arguments.tables, out=arguments.out, kit=arguments.kit, passes=passes,
                wiring_path=arguments.wiring)
    print(f"wrote {arguments.out} and build/size/ffota.json")
    return 0


def sim_command(arguments):
    from . import sim
    corners = names("--corners", arguments.corners)
    benches = names("--benches", arguments.benches)
    # sim.run refuses a negative count
    if arguments.mc > 0:
        within("--mc", arguments.mc, *SAMPLES, "the samples that signoff sim draws apart, or 0 for none")
    if arguments.seed is not None:
        within("--seed", arguments.seed, *SEEDS, "the seeds whose draws differ from signoff run's own")
    if arguments.jobs is not None:
        within("-j", arguments.jobs, 1, cores(), "the cores this process may use")
    folder, runs = sim.run(arguments.cell, corners, arguments.mc, arguments.seed, arguments.extracted,
                           arguments.jobs, benches=benches)
    print(f"{len(runs)} runs; wrote {folder / 'results.csv'} and {folder / 'summary.md'}")
    return 0


def guardring_command(arguments):
    from .layout import guardring
    if arguments.cell not in guardring.GUARDED:
        raise FescueError(f"unknown cell '{arguments.cell}': guardring checks {', '.join(guardring.GUARDED)}")
    gds = arguments.gds or f"build/gds/{arguments.cell}.gds"
    return guardring.run(gds, guardring.GUARDED[arguments.cell])


def views_command(arguments):
    from . import views
    views.ports_of(arguments.cell)
    pdk.magic_rc(arguments.kit)
    out = views.lef(arguments.cell, arguments.gds, arguments.lef, arguments.kit)
    print(f"wrote {out}")
    return 0


def wiring_command(arguments):
    from . import wiring
    if arguments.cell != "ffota":
        raise FescueError(f"unknown cell '{arguments.cell}': wiring reads ffota")
    out, found = wiring.write(arguments.netlist, arguments.out)
    for part, sides in found.items():
        print(f"{part}: {sides['worst_f'] * 1e15:.2f} fF on the worse side")
    print(f"wrote {out}")
    return 0


def signoff_command(arguments):
    from . import signoff
    return signoff.run(arguments.cell, kit=arguments.kit)


def finite(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a number: {text!r}") from None
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"not a finite number: {text!r}")
    return value


def parser():
    top = argparse.ArgumentParser(prog="fescue-sizer",
                                  description="Sizes, lays out and signs off the ffota OTA and its ffbias bias cell on sky130A.")
    top.add_argument("--version", action="version", version=f"fescue-sizer {__version__}")
    commands = top.add_subparsers(dest="command", required=True)

    hand = commands.add_parser("hand", help="the article's pole-zero sizing of the OTA")
    hand.add_argument("spec", nargs="?")
    hand.add_argument("--example", action="store_true", help="the article's worked case, section 5")
    hand.add_argument("--tables", default="build/lut", help="the device tables' folder")
    hand.set_defaults(run=hand_command)

    lut = commands.add_parser("lut", help="device tables from ngspice sweeps, one model load per device and corner")
    lut.add_argument("--device", required=True, help="a device name or all")
    lut.add_argument("--corner", required=True, help="tt, ss, ff, sf, fs or all")
    lut.add_argument("--grid", default="full", help="a grid of the grids file")
    lut.add_argument("--grids", default="spec/lut.toml")
    lut.add_argument("--out", default="build/lut")
    lut.add_argument("--jobs", type=int, default=None, help="parallel ngspice runs, default the core count")
    lut.add_argument("--kit", default="sky130A")
    lut.set_defaults(run=lut_command)

    lookup = commands.add_parser("lookup", help="read a device table at one bias point")
    lookup.add_argument("--device", required=True)
    lookup.add_argument("--corner", required=True)
    lookup.add_argument("--l", type=finite, required=True, help="um")
    lookup.add_argument("--vgs", type=finite, help="V")
    lookup.add_argument("--gm-id", type=finite, help="1/V, inverted to VGS")
    lookup.add_argument("--vds", type=finite, default=0.9, help="V")
    lookup.add_argument("--vsb", type=finite, default=0.0, help="V")
    lookup.add_argument("--temp", type=finite, default=27.0, help="C")
    lookup.add_argument("--tables", default="build/lut")
    lookup.set_defaults(run=lookup_command)

    size = commands.add_parser("size", help="W, L and units from the hand figures and the device tables, then the netlist")
    size.add_argument("cell")
    size.add_argument("--tables", default="build/lut")
    size.add_argument("--out", default="cells/ffota.spice", help="the ffota netlist")
    size.add_argument("--passes", type=int, help="closure passes, each one operating point (5 unless given)")
    size.add_argument("--kit", default="sky130A")
    size.add_argument("--wiring", help="extracted wiring figures that 'wiring ffota' wrote, for x1, gff and the outputs")
    size.set_defaults(run=size_command)

    sim = commands.add_parser("sim", help="every bench of a cell through 'signoff sim', with a summary")
    sim.add_argument("cell")
    sim.add_argument("--corners", help="corners with commas between them, default all of the limits file")
    sim.add_argument("--mc", type=int, default=0, help="mismatch samples of the mismatch rows")
    sim.add_argument("--seed", type=int, help="another draw than signoff run's own")
    sim.add_argument("--extracted", action="store_true", help="the extracted netlists where there are layouts")
    sim.add_argument("--benches", help="benches with commas between them, default every bench of the cell")
    sim.add_argument("-j", dest="jobs", type=int, help="cores for signoff sim")
    sim.set_defaults(run=sim_command)

    layout = commands.add_parser("layout", help="write the Magic Tcl and the GDS of a cell")
    layout.add_argument("cell")
    layout.add_argument("--tcl", help="where the Magic Tcl goes (default layout/CELL.tcl)")
    layout.add_argument("--kit", default="sky130A")
    layout.set_defaults(run=layout_command)

    guardring = commands.add_parser("guardring", help="the tap guard rings of a cell's GDS round its guarded devices")
    guardring.add_argument("cell")
    guardring.add_argument("--gds", help="the GDS to read, default build/gds/CELL.gds")
    guardring.set_defaults(run=guardring_command)

    views = commands.add_parser("views", help="the abstract of a cell's layout for a user of the block")
    views.add_argument("cell")
    views.add_argument("--gds", help="the GDS to read, default build/gds/CELL.gds")
    views.add_argument("--lef", help="where the LEF goes, default lef/CELL.lef")
    views.add_argument("--kit", default="sky130A")
    views.set_defaults(run=views_command)
    wiring = commands.add_parser("wiring", help="the extracted capacitance on x1, gff and the outputs, for size --wiring")
    wiring.add_argument("cell")
    wiring.add_argument("--netlist", default="build/signoff/ffota/netlists/ffota.spice")
    wiring.add_argument("--out", default="cells/ffota-wiring.toml")
    wiring.set_defaults(run=wiring_command)
    signoff = commands.add_parser("signoff", help="build the GDS, then run 'signoff run signoff/CELL.toml'")
    signoff.add_argument("cell")
    signoff.add_argument("--kit", default="sky130A")
    signoff.set_defaults(run=signoff_command)
    return top


def stop(number, frame):
    raise Stopped(number)


def main(argv=None):
    arguments = parser().parse_args(argv)
    # TERM and HUP unwind like Ctrl-C, so that children are ended and no output is written
    handlers = {}
    if threading.current_thread() is threading.main_thread():
        handlers = {number: signal.signal(number, stop) for number in (signal.SIGTERM, signal.SIGHUP)}
    try:
        return arguments.run(arguments)
    except (FescueError, OSError) as error:
        print(message(error), file=sys.stderr)
        return 2
    except KeyboardInterrupt:
        return stopped(signal.SIGINT)
    except Stopped as error:
        return stopped(error.number)
    finally:
        for number, handler in handlers.items():
            signal.signal(number, handler)


def stopped(number):
    print(f"fescue-sizer: stopped by {signal.Signals(number).name}; the runs under way were ended "
          "and wrote nothing", file=sys.stderr)
    return 128 + number


if __name__ == "__main__":
    sys.exit(main())
