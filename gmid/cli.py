import argparse
import sys
import tomllib
from pathlib import Path

from gmid import kit, netlist, oppoint, plot, sweep, table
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
    except mixer.Refusal as error:
        print_report(error.spec, error.design, error.rows, sys.stderr)
        print_misses(error, sys.stderr)
        raise
    except mixer.SizingError:
        spec = mixer.read_spec(args.spec)
        print_report(spec, None, mixer.targets(spec, {}, unreached=True), sys.stderr)
        raise
    print_report(design["spec"], design, rows, sys.stdout)
    print(f"wrote {path}")


# Figures of the prediction that the sizer holds at every corner, by spec key
LIMITS = [("gain_min_db", "cg_db", 1, "dB", min), ("iip3_min_dbm", "iip3_dbm", 1, "dBm", min),
          ("core_current_max", "core_ma_nominal", 1e3, "mA", max)]


def print_report(spec, design, rows, stream):
    corners = list(kit.CORNERS)
    print(f"{'spec limit':24} {'limit':>8} " + " ".join(f"{name:>8}" for name in corners) + "  unit", file=stream)
    for key, figure, scale, unit, worst in LIMITS:
        values = [design["predicted"][name][figure] for name in corners] if design else []
        limit = spec[key] * scale
        missed = values and (worst(values) < limit if worst is min else worst(values) > limit)
        cells = " ".join(f"{value:8.3f}" for value in values) if values else " ".join(f"{'-':>8}" for _ in corners)
        print(f"{key:24} {limit:8.4g} {cells}  {unit:4}{'  missed' if missed else ''}", file=stream)
    count = sum(entry["ng"] for entry in design["devices"] if "ng" in entry) if design else None
    missed = count is not None and count > spec["transistor_max"]
    print(f"{'transistor_max':24} {spec['transistor_max']:8.4g} {count if count is not None else '-':>8}"
          f"{'':18}  {'':4}{'  missed' if missed else ''}", file=stream)
    if design:
        print(f"{'tail voltage':24} {'':8} " + " ".join(f"{design['predicted'][name]['tail_v']:8.3f}" for name in corners)
              + "  V", file=stream)
    print(file=stream)
    print_targets(rows, stream)


def print_targets(rows, stream):
    print(f"{'spec key at tt':32} {'target':>10} {'reached':>10}  {'unit':5} tolerance", file=stream)
    for row in rows:
        key = row["key_format"]
        reached = f"{row['reached']:10.4g}" if row["reached"] is not None else f"{'-':>10}"
        mark = "  missed" if row["holds"] is False else ""
        print(f"{row['key']:32} {row['target']:10.4g} {reached}  {key.unit:5} {key.allowed()}{mark}", file=stream)


def print_misses(refusal, stream):
    print(file=stream)
    printed = []
    for miss in refusal.misses:
        print(f"refused: {miss.message}", file=stream)
        # Misses of one part share their advice, which is printed once.
        if miss.advice and all(line in printed for line in miss.advice):
            print("    What moves it is given above.", file=stream)
            continue
        for line in miss.advice:
            print(f"    {line}", file=stream)
        printed += miss.advice
    found = mixer.nearest_spec(refusal.spec, refusal.found) if refusal.found else None
    print(file=stream)
    rounds = f"in up to {mixer.SUGGESTION_ROUNDS} rounds of taking the first suggestion of every miss"
    if found is None:
        print(f"No spec that sizes was found {rounds}.", file=stream)
        return
    edits, design = found
    print(f"A spec that sizes, found {rounds}:", file=stream)
    for key, value in edits.items():
        section, _, name = key.rpartition(".")
        print(f"    {mixer.section_name(section or 'mixer')} {name} = {value:g}", file=stream)
    predicted = design["predicted"]
    count = sum(entry["ng"] for entry in design["devices"] if "ng" in entry)
    print(f"It predicts a gain of {min(predicted[name]['cg_db'] for name in kit.CORNERS):.2f} dB or more, an IIP3 of "
          f"{min(predicted[name]['iip3_dbm'] for name in kit.CORNERS):+.2f} dBm or more and a core current of "
          f"{max(predicted[name]['core_ma_nominal'] for name in kit.CORNERS):.3f} mA or less, in {count} transistors.",
          file=stream)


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


def op_points_command(args):
    rows, corners = oppoint.operating_points(args.design, args.netlist, args.out, args.corners, args.workers)
    text = oppoint.markdown(rows, corners)
    out = Path(args.out)
    path = out / "operating_points.md"
    path.write_text(f"Generated by gmid op-points from {args.netlist}; run it again, do not edit.\n\n{text}")
    print(text, end="")
    print(f"wrote {path}")


def plot_command(args):
    out = Path(args.out)
    if out.exists() and not out.is_dir():
        raise UsageError(f"{out} is a file; --out takes the folder that the plots go into")
    for path in plot.write(args.tables, out, vds=args.vds, vsb=args.vsb):
        print(f"wrote {path}")


def build_parser():
    parser = argparse.ArgumentParser(prog="gmid", description="gm/ID sizing of downconversion mixers on IHP SG13G2. "
                                     "Every --out names the folder that a command writes into.")
    commands = parser.add_subparsers(dest="command", required=True)

    def command(name, text):
        return commands.add_parser(name, help=text, description=text)

    tables = command("tables", "sweep the kit's devices into gm/ID tables")
    tables.add_argument("--out", default="build/tables", help="folder of the tables (default build/tables)")
    tables.add_argument("--workers", type=int,
                        help="ngspice runs at once, one thread each (default: the cores that gmid may run on)")
    tables.add_argument("--corners", nargs="+", choices=list(kit.CORNERS), help="corners to sweep (default: all)")
    tables.add_argument("--devices", nargs="+", choices=list(kit.DEVICES), help="devices to sweep (default: both)")
    tables.add_argument("--lengths", nargs="+", type=float, help="channel lengths in um (default: the sweep's eight)")
    tables.add_argument("--quiet", action="store_true", help="draw no progress bar")
    tables.set_defaults(run=tables_command)

    sizing = command("size", "size the mixer core from a spec file into mixer.json")
    sizing.add_argument("spec", help="spec file, such as specs/mixer.toml (format in doc/spec_format.md)")
    sizing.add_argument("--out", default=f"{GENERATED}/design", help=f"folder of mixer.json (default {GENERATED}/design)")
    sizing.add_argument("--tables", default="build/tables", help="folder of the tables (default build/tables)")
    sizing.set_defaults(run=size_command)

    cell = command("netlist", "write the core's subcircuit from a design file")
    cell.add_argument("design", nargs="?", default=f"{GENERATED}/design/mixer.json",
                      help=f"design file (default {GENERATED}/design/mixer.json)")
    cell.add_argument("--out", default=f"{GENERATED}/cells", help=f"folder of the netlist (default {GENERATED}/cells)")
    cell.set_defaults(run=netlist_command)

    benches = command("bench", "write the op, gain and twotone benches from a design file")
    benches.add_argument("design", nargs="?", default=f"{GENERATED}/design/mixer.json",
                         help=f"design file, whose recorded spec sets the benches' frequencies and levels "
                              f"(default {GENERATED}/design/mixer.json)")
    benches.add_argument("--out", default=f"{GENERATED}/benches/mixer",
                         help=f"folder of the benches (default {GENERATED}/benches/mixer)")
    benches.set_defaults(run=bench_command)

    formats = command("spec-format", "write the spec format's key table as spec_format.md")
    formats.add_argument("--out", default=f"{GENERATED}/doc", help=f"folder of spec_format.md (default {GENERATED}/doc)")
    formats.set_defaults(run=spec_format_command)
    points = command("op-points", "region, VDS less VDSAT and gm/ID of every transistor at each corner")
    points.add_argument("design", nargs="?", default=f"{GENERATED}/design/mixer.json",
                        help=f"design file (default {GENERATED}/design/mixer.json)")
    points.add_argument("--netlist", default=f"{GENERATED}/cells/mixer_core.spice",
                        help=f"schematic of the core (default {GENERATED}/cells/mixer_core.spice)")
    points.add_argument("--corners", nargs="+", choices=list(kit.CORNERS), help="corners to run (default: all)")
    points.add_argument("--workers", type=int, default=3, help="ngspice runs at once, one thread each (default 3)")
    points.add_argument("--out", default="build/op-points", help="folder of the runs and the table (default build/op-points)")
    points.set_defaults(run=op_points_command)

    charts = command("plot", "draw the gm/ID charts of both devices at each corner as PNG files")
    charts.add_argument("--tables", default="build/tables", help="folder of the wide tables (default build/tables)")
    charts.add_argument("--out", default="build/plots", help="folder of the PNG files (default build/plots)")
    charts.add_argument("--vds", type=float, default=plot.VDS,
                        help=f"drain-source voltage in V, VSD for the PMOS (default {plot.VDS:g})")
    charts.add_argument("--vsb", type=float, default=plot.VSB,
                        help=f"source-bulk voltage in V, VBS for the PMOS (default {plot.VSB:g})")
    charts.set_defaults(run=plot_command)
    return parser


def main(argv=None):
    args = build_parser().parse_args(argv)
    try:
        args.run(args)
    except (UsageError, mixer.SpecError, netlist.DesignError, table.TableError, table.RangeError, sweep.SweepError,
            kit.KitError, oppoint.OperatingPointError, tomllib.TOMLDecodeError, OSError) as error:
        print(f"gmid {args.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
