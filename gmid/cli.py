import argparse
import sys
import tomllib

from gmid import kit, netlist, sweep, table
from gmid.size import mixer


def tables_command(args):
    lengths = [value * 1e-6 for value in args.lengths] if args.lengths else None
    # Only NMOS devices are drawn narrow, so the narrow set holds the NMOS alone.
    narrow = [device for device in (args.devices or kit.DEVICES) if device == "sg13_lv_nmos"]
    for folder, geometry, devices in ((args.out, table.SWEEP, args.devices), (f"{args.out}/narrow", table.NARROW, narrow)):
        if not devices and devices is not None:
            continue
        paths = sweep.build_tables(folder, workers=args.workers, corners=args.corners, devices=devices,
                                   lengths=lengths, progress=not args.quiet, sweep=geometry)
        for path in paths:
            print(path)


def size_command(args):
    design = mixer.write(args.spec, args.out, args.tables)
    for corner, figures in design["predicted"].items():
        if isinstance(figures, dict):
            print(f"{corner:8} cg {figures['cg_db']:6.2f} dB  iip3 {figures['iip3_dbm']:6.2f} dBm  "
                  f"core {figures['core_ma_nominal']:5.3f} mA  tail {figures['tail_v']:.3f} V")
    print(f"wrote {args.out}")


def netlist_command(args):
    print(f"wrote {netlist.write_cell(args.design, args.out)}")


def bench_command(args):
    spec = mixer.read_spec(args.spec)
    settings = dict(spec["bench"], f_lo=spec["f_lo"], ibias=spec["ibias"])
    for path in netlist.write_benches(args.design, settings, args.out):
        print(f"wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gmid")
    commands = parser.add_subparsers(dest="command", required=True)

    tables = commands.add_parser("tables", help="sweep the kit's devices into gm/ID tables")
    tables.add_argument("--out", default="build/tables")
    tables.add_argument("--workers", type=int)
    tables.add_argument("--corners", nargs="+", choices=list(kit.CORNERS))
    tables.add_argument("--devices", nargs="+", choices=list(kit.DEVICES))
    tables.add_argument("--lengths", nargs="+", type=float, help="channel lengths in um")
    tables.add_argument("--quiet", action="store_true")
    tables.set_defaults(run=tables_command)

    sizing = commands.add_parser("size", help="size the mixer core from a spec file")
    sizing.add_argument("spec")
    sizing.add_argument("--out", default="design/mixer.json")
    sizing.add_argument("--tables", default="build/tables")
    sizing.set_defaults(run=size_command)

    cell = commands.add_parser("netlist", help="write the cell's subcircuit")
    cell.add_argument("design", nargs="?", default="design/mixer.json")
    cell.add_argument("--out", default="cells")
    cell.set_defaults(run=netlist_command)

    benches = commands.add_parser("bench", help="write the op and gain benches")
    benches.add_argument("design", nargs="?", default="design/mixer.json")
    benches.add_argument("--spec", default="specs/mixer.toml")
    benches.add_argument("--out", default="benches/mixer")
    benches.set_defaults(run=bench_command)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (mixer.SpecError, netlist.DesignError, table.TableError, table.RangeError, sweep.SweepError,
            kit.KitError, tomllib.TOMLDecodeError) as error:
        print(f"gmid {args.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
