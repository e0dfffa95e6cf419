import argparse
import re
import resource
import tomllib
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from gmid import kit, measure, netlist
from gmid.sweep import check_log

TIGHT_OPTIONS = ".option reltol=1e-4 vntol=1e-7 abstol=1e-13"
TIGHT_STEP = "2e-12"


def bench_options(config="signoff/mixer.toml"):
    return tomllib.loads(Path(config).read_text()).get("spice", {}).get("options", "")


def deck(bench, corner, cells, tight):
    text = netlist.corner_deck(bench, corner, cells)
    if not tight and bench_options():
        lines = text.splitlines()
        text = "\n".join(lines[:1] + [f".option {bench_options()}"] + lines[1:]) + "\n"
    if tight:
        text = re.sub(r"(?m)^tran (\S+) (\S+)$", rf"tran \1 \2 0 {TIGHT_STEP}", text)
        lines = text.splitlines()
        text = "\n".join(lines[:1] + [TIGHT_OPTIONS] + lines[1:]) + "\n"
    return text


def run(folder, text):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    env = kit.environment(folder)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    with (folder / "ngspice.log").open("w") as log:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, stdin=subprocess.DEVNULL,
                              stdout=log, stderr=subprocess.STDOUT)
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    check_log((folder / "ngspice.log").read_text(errors="replace"), folder / "deck.sp", done.returncode)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return {"wall_s": wall, "cpu_s": cpu, "cg_db": measure.gain_figures(folder)["cg_db"]}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gmid.budget")
    parser.add_argument("netlist", help="netlist of mixer_core to simulate, such as the extracted one")
    parser.add_argument("--bench", default="benches/mixer/gain.sp")
    parser.add_argument("--corner", default="tt", choices=list(kit.CORNERS))
    parser.add_argument("--out", default="build/budget")
    args = parser.parse_args(argv)
    if not Path(args.netlist).is_file():
        print(f"error: {args.netlist}: no such netlist", file=sys.stderr)
        return 1
    corner = kit.corner(args.corner)
    folders = [Path(args.out, name) for name in ("bench", "tight")]
    texts = [deck(args.bench, corner, [args.netlist], tight) for tight in (False, True)]
    with ProcessPoolExecutor(max_workers=2) as pool:
        bench, tight = pool.map(run, folders, texts)
    simulated = measure.GAIN_WINDOW[1] * 1e6
    for name, result in (("bench", bench), ("tight", tight)):
        print(f"{name:6} cg {result['cg_db']:.3f} dB  cpu {result['cpu_s']:.0f} s  wall {result['wall_s']:.0f} s  "
              f"{result['cpu_s'] / simulated:.1f} s per simulated us")
    print(f"difference {bench['cg_db'] - tight['cg_db']:+.3f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
