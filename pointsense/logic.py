import argparse
import os
import subprocess
import sys

from pointsense.wrdata import printed_figure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join("rtl", "sense_gain_ctrl.sv")
BENCHES = {"bench": ("logic.sv", "failures"), "reset": ("logic_reset.sv", "unknown_outputs")}
SIMULATION_MINUTES = 10


def read_count(text, name):
    """The one count that a bench prints as 'name = N'."""
    value = printed_figure(text, name, "the bench's output")
    if value < 0 or value != int(value):
        raise ValueError(f"{name} = {value:g} is not a count")
    return int(value)


def run(kind, folder, root=ROOT, count_only=False):
    """Compile one bench with the RTL in Icarus, run it in the folder and return its count.

    A bench stops with a non-zero status when its count is not zero, unless count_only is set.
    """
    bench, figure = BENCHES[kind]
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    image = os.path.join(folder, f"{kind}.vvp")
    compile_command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", image,
                       os.path.join(root, "benches", bench), os.path.join(root, RTL)]
    result = subprocess.run(compile_command, capture_output=True, text=True)
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        raise ValueError(f"iverilog stopped with exit status {result.returncode}")

    command = ["vvp", "-n", image] + (["+count_only"] if count_only else [])
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                            timeout=SIMULATION_MINUTES * 60)
    with open(os.path.join(folder, f"{kind}.log"), "w") as log:
        log.write(result.stdout + result.stderr)
    sys.stdout.write(result.stdout)
    sys.stderr.write(result.stderr)
    count = read_count(result.stdout, figure)
    if (result.returncode != 0) != (count != 0 and not count_only):
        raise ValueError(f"the bench stopped with exit status {result.returncode} "
                         f"after {figure} = {count}")
    return count


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m pointsense.logic")
    parser.add_argument("kind", choices=sorted(BENCHES))
    parser.add_argument("--out", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--count-only", action="store_true",
                        help="exit 0 once the count is read, and leave its verdict to the row")
    args = parser.parse_args(argv[1:])
    folder = args.out or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("no run folder: give --out or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        count = run(args.kind, folder, count_only=args.count_only)
    except (ValueError, OSError, subprocess.TimeoutExpired) as error:
        print(f"{args.kind}: {error}", file=sys.stderr)
        return 1
    return 1 if count and not args.count_only else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
