"""Copies of the gain network with both Cf scaled, for the loop and step runs outside CI."""

import argparse
import math
import os
import re
import sys

# kit cmim, typical: 1.5 fF/um2 of plate and 0.04 fF/um of edge
AREA_F_PER_UM2 = 1.5e-15
EDGE_F_PER_UM = 40e-18
GRID_UM = 0.005
CF_LINE = re.compile(r"^(xcf[pn]\s+\S+\s+\S+\s+cap_cmim\s+)w=([0-9.]+)u\s+l=([0-9.]+)u(.*)$")


def capacitance(width, length):
    return AREA_F_PER_UM2 * width * length + EDGE_F_PER_UM * 2 * (width + length)


def scaled_size(width, length, factor):
    """Sides with the same aspect ratio whose capacitance is factor times that of width x length."""
    target = factor * capacitance(width, length)
    a = AREA_F_PER_UM2 * width * length
    b = EDGE_F_PER_UM * 2 * (width + length)
    scale = (-b + math.sqrt(b * b + 4 * a * target)) / (2 * a)
    return (round(width * scale / GRID_UM) * GRID_UM, round(length * scale / GRID_UM) * GRID_UM)


def variant(text, factor):
    lines, found = [], 0
    for line in text.splitlines():
        match = CF_LINE.match(line)
        if match:
            width, length = float(match.group(2)), float(match.group(3))
            new_width, new_length = scaled_size(width, length, factor)
            ratio = capacitance(new_width, new_length) / capacitance(width, length)
            if abs(ratio - factor) > 1e-3:
                raise ValueError(f"{line.split()[0]}: grid leaves Cf at {ratio:.4f}, not {factor}")
            line = f"{match.group(1)}w={new_width:.3f}u l={new_length:.3f}u{match.group(4)}"
            found += 1
        lines.append(line)
    if found != 2:
        raise ValueError(f"expected the two Cf instances xcfp and xcfn, found {found}")
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--cell", default="cells/sense_gain_network.spice")
    parser.add_argument("--out", default="build/crossings")
    args = parser.parse_args(argv[1:])
    try:
        with open(args.cell, encoding="ascii") as handle:
            text = handle.read()
        for name, factor in (("cf_plus10", 1.1), ("cf_minus10", 0.9)):
            folder = os.path.join(args.out, name)
            os.makedirs(folder, exist_ok=True)
            with open(os.path.join(folder, "sense_gain_network.spice"), "w", encoding="ascii") as handle:
                handle.write(variant(text, factor))
    except (OSError, ValueError) as error:
        print(f"cf_variants: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
