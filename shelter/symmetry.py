import argparse
import re
import sys
from pathlib import Path

# MIRROR OF THE FIRST INTEGRATOR
# Each pair names the two halves of one differential node, as a whole word between
# underscores of an extracted net name. The P half runs vinp, bp, tp, vgn, x1p.
MIRRORED = [
    ("vinp", "vinn"), ("bp", "bn"), ("tp", "tn"), ("vgn", "vgp"), ("x1p", "x1n"),
    ("v1", "v1b"), ("gpp", "gpn"), ("gnp", "gnn"), ("xgpp", "xgpn"), ("xgnp", "xgnn"),
    ("xsip", "xsin"), ("samplep", "samplen"),
    ("foldp", "foldn"), ("topp", "topn"), ("clampp", "clampn"), ("xclampoutp", "xclampoutn"),
    ("rpa", "rna"), ("rpb", "rnb"), ("sharepa", "sharena"), ("sharepb", "sharenb"),
    ("xshareoutpa", "xshareoutna"), ("xshareoutpb", "xshareoutnb"),
]
SWAP = {**dict(MIRRORED), **{second: first for first, second in MIRRORED}}
CAPACITOR = re.compile(r"^(C\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.IGNORECASE)
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}


class NetlistError(ValueError):
    """An extracted netlist that cannot be read as a list of capacitors."""


def mirror(net):
    return "_".join(SWAP.get(part, part) for part in net.split("_"))


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnu]?)", text.lower())
    if not match:
        raise NetlistError(f"capacitance {text!r} is not a number")
    return float(match[1]) * SUFFIX.get(match[2], 1.0)


def read_capacitors(text):
    """Wiring capacitance between each pair of nets, in farads, keyed by the sorted pair."""
    capacitors = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line[:1] in ("C", "c"):
            continue
        match = CAPACITOR.match(line)
        if not match:
            raise NetlistError(f"line {number}: {line.strip()!r} is not a two-terminal capacitor")
        pair = tuple(sorted((match[2], match[3])))
        capacitors[pair] = capacitors.get(pair, 0.0) + value(match[4])
    if not capacitors:
        raise NetlistError("no capacitor in the netlist")
    return capacitors


def mirrored_pair(pair):
    return tuple(sorted(mirror(net) for net in pair))


def asymmetries(capacitors):
    """Each coupling with its mirror image, largest difference first.

    A coupling that is its own mirror (x1p to x1n, or p1 to vdd) has no partner and is
    left out. A partner that the extraction lacks counts as zero.
    """
    rows = []
    for pair, farads in capacitors.items():
        partner = mirrored_pair(pair)
        if partner == pair or partner < pair and partner in capacitors:
            continue
        rows.append((pair, farads, partner, capacitors.get(partner, 0.0)))
    return sorted(rows, key=lambda row: abs(row[1] - row[3]), reverse=True)


def symmetrized(text):
    """The netlist with each coupling and its mirror set to their mean."""
    capacitors = read_capacitors(text)
    means = {}
    for pair, farads in capacitors.items():
        partner = mirrored_pair(pair)
        means[pair] = (farads + capacitors.get(partner, 0.0)) / 2
        means.setdefault(partner, means[pair])
    lines = [line for line in text.splitlines() if line[:1] not in ("C", "c")]
    ends = [index for index, line in enumerate(lines) if line.strip().lower().startswith(".ends")]
    if len(ends) != 1:
        raise NetlistError(f"{len(ends)} .ends lines, expected one subcircuit")
    added = [f"Cmirror{index} {first} {second} {farads:.6g}"
             for index, ((first, second), farads) in enumerate(sorted(means.items())) if farads > 0]
    return "\n".join(lines[:ends[0]] + added + lines[ends[0]:]) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m shelter.symmetry")
    parser.add_argument("netlist", help="extracted subcircuit (capacitance only)")
    parser.add_argument("--rows", type=int, default=20, help="couplings to print")
    parser.add_argument("--write", help="write the symmetrized netlist here")
    options = parser.parse_args(arguments)
    try:
        text = Path(options.netlist).read_text()
        rows = asymmetries(read_capacitors(text))
        if options.write:
            Path(options.write).write_text(symmetrized(text))
    except (OSError, NetlistError) as error:
        print(f"shelter.symmetry: {error}", file=sys.stderr)
        return 1
    print(f"{'coupling':44s} {'fF':>8s}  {'mirror':44s} {'fF':>8s}")
    for pair, farads, partner, partner_farads in rows[:options.rows]:
        print(f"{' to '.join(pair):44s} {farads * 1e15:8.3f}  {' to '.join(partner):44s} "
              f"{partner_farads * 1e15:8.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
