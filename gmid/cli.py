import argparse
import sys
import tomllib
from pathlib import Path

from gmid import kit, netlist, sweep, table
from gmid.size import mixer

GENERATED = "build/generated"


class UsageError(ValueError):
    pass


def tables_command(args):
    lengths = None
    if args.lengths:
        low, high = kit.L_MIN * 1e6, table.L_MAX * 1e6
        for value in args.lengths:
            if not low * (1 - 1e-9) <= value <= high * (1 + 1e-9):
                raise UsageError(f"--lengths {value:g}: the lengths are in um, from the kit's minimum {low:g} um "
                                 f"to {high:g} um")
        lengths = [value * 1e-6 for value in args.lengths]
    out = Path(args.out)
    if out.exists() and not out.is_dir():
        raise UsageError(f"{out} is a file; --out takes the folder that the tables go into")
    # Only NMOS devices are drawn narrow, so the narrow set holds the NMOS alone.
    narrow = [device for device in (args.devices or kit.DEVICES) if device == "sg13_lv_nmos"]
    for folder, geometry, devices in ((out, table.SWEEP, args.devices), (out / "narrow", table.NARROW, narrow)):
        if not devices and devices is not None:
            continue
        paths = sweep.build_tables(folder, workers=args.workers, corners=args.corners, devices=devices,
                                   lengths=lengths, progress=not args.quiet, sweep=geometry)
        for path in paths:
            print(path)


def size_command(args):
    try:
        design, rows, path = mixer.write(args.spec, args.out, args.tables)
    except mixer.TargetError as error:
        print_targets(error.rows, sys.stderr)
        raise
    print(f"{'corner':8} {'gain':>9} {'IIP3':>10} {'core at vdd':>12} {'tail':>8}")
    for corner in kit.CORNERS:
        figures = design["predicted"][corner]
        print(f"{corner:8} {figures['cg_db']:6.2f} dB {figures['iip3_dbm']:6.2f} dBm {figures['core_ma_nominal']:9.3f} mA "
              f"{figures['tail_v']:6.3f} V")
    print()
    print_targets(rows, sys.stdout)
    print(f"wrote {path}")


def print_targets(rows, stream):
    print(f"{'spec key at tt':32} {'target':>10} {'reached':>10}  {'unit':5} tolerance", file=stream)
    for row in rows:
        key = row["key_format"]
        allowed = key.allowed() or "none, assumed while sizing"
        mark = "  missed" if row["holds"] is False else ""
        print(f"{row['key']:32} {row['target']:10.4g} {row['reached']:10.4g}  {key.unit:5} {allowed}{mark}", file=stream)


def netlist_command(args):
    print(f"wrote {netlist.write_cell(args.design, args.out)}")


def bench_command(args):
    for path in netlist.write_benches(args.design, args.out):
        print(f"wrote {path}")


def spec_format_command(args):
    out = Path(args.out)
    if out.exists() and not out.is_dir():
        raise UsageError(f"{out} is a file; --out takes the folder that spec_format.md goes into")
    out.mkdir(parents=True, exist_ok=True)
    path = out / "spec_format.md"
    path.write_text(mixer.spec_format())
    print(f"wrote {path}")


def build_parser():
    parser = argparse.ArgumentParser(prog="gmid", description="gm/ID sizing of downconversion mixers on IHP SG13G2. "
                                     "Every --out names the folder that a command writes into.")
    commands = parser.add_subparsers(dest="command", required=True)

    tables = commands.add_parser("tables", help="sweep the kit's devices into gm/ID tables")
    tables.add_argument("--out", default="build/tables", help="folder of the tables (default build/tables)")
    tables.add_argument("--workers", type=int, help="ngspice runs at once, one thread each (default: all cores)")
    tables.add_argument("--corners", nargs="+", choices=list(kit.CORNERS), help="corners to sweep (default: all)")
    tables.add_argument("--devices", nargs="+", choices=list(kit.DEVICES), help="devices to sweep (default: both)")
    tables.add_argument("--lengths", nargs="+", type=float, help="channel lengths in um (default: the sweep's eight)")
    tables.add_argument("--quiet", action="store_true", help="draw no progress bar")
    tables.set_defaults(run=tables_command)

    sizing = commands.add_parser("size", help="size the mixer core from a spec file into mixer.json")
    sizing.add_argument("spec", help="spec file, such as specs/mixer.toml (format in doc/spec_format.md)")
    sizing.add_argument("--out", default=f"{GENERATED}/design", help=f"folder of mixer.json (default {GENERATED}/design)")
    sizing.add_argument("--tables", default="build/tables", help="folder of the tables (default build/tables)")
    sizing.set_defaults(run=size_command)

    cell = commands.add_parser("netlist", help="write the core's subcircuit from a design file")
    cell.add_argument("design", nargs="?", default=f"{GENERATED}/design/mixer.json",
                      help=f"design file (default {GENERATED}/design/mixer.json)")
    cell.add_argument("--out", default=f"{GENERATED}/cells", help=f"folder of the netlist (default {GENERATED}/cells)")
    cell.set_defaults(run=netlist_command)

    benches = commands.add_parser("bench", help="write the op and gain benches from a design file")
    benches.add_argument("design", nargs="?", default=f"{GENERATED}/design/mixer.json",
                         help=f"design file, whose recorded spec sets the benches' frequencies and levels "
                              f"(default {GENERATED}/design/mixer.json)")
    benches.add_argument("--out", default=f"{GENERATED}/benches/mixer",
                         help=f"folder of the benches (default {GENERATED}/benches/mixer)")
    benches.set_defaults(run=bench_command)

    formats = commands.add_parser("spec-format", help="write the spec format's key table as spec_format.md")
    formats.add_argument("--out", default=f"{GENERATED}/doc", help=f"folder of spec_format.md (default {GENERATED}/doc)")
    formats.set_defaults(run=spec_format_command)
    return parser


def main(argv=None):
    args = build_parser().parse_args(argv)
    try:
        args.run(args)
    except (UsageError, mixer.SpecError, netlist.DesignError, table.TableError, table.RangeError, sweep.SweepError,
            kit.KitError, tomllib.TOMLDecodeError, OSError) as error:
        print(f"gmid {args.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
