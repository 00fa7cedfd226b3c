#!/usr/bin/env python3
"""Coupling of the ringamp pair's floating nets, side against side, from the extracted netlist."""

import argparse
import re
import sys

FLOATING = ("IN", "GN", "G2N")
INTERNAL = ("V1", "CP", "CN", "GN", "G2N", "IN")


class NetlistError(Exception):
    pass


def read_subckt(text, name):
    text = text.replace("\n+", " ")
    match = re.search(r"^\.subckt\s+%s\s+(.*?)$(.*?)^\.ends" % name, text, re.M | re.S | re.I)
    if not match:
        raise NetlistError(f"no subcircuit {name}")
    lines = [line.split("$")[0].split() for line in match.group(2).splitlines()]
    return match.group(1).split(), [words for words in lines if words and words[0][0] in "xX"]


class Side:
    """A ringamp instance of the pair: its port map and the prefix of its inner nets."""

    def __init__(self, mapping, prefix):
        self.mapping = mapping
        self.prefix = prefix

    def __call__(self, net):
        return self.mapping.get(net, self.prefix + net.lower())

    def inner(self, flat):
        """The ringamp net of a flat name, or None when the net is not this side's own."""
        ports = {outer: inner for inner, outer in self.mapping.items()}
        if flat in ports:
            return ports[flat]
        if flat.startswith(self.prefix):
            return flat[len(self.prefix):].upper()
        return None


def sides_of(amplifier_text, pair_text, amplifier="ringamp", pair="ringamp_pair"):
    ports, _ = read_subckt(amplifier_text, amplifier)
    _, instances = read_subckt(pair_text, pair)
    sides = []
    for words in instances:
        if words[-1] != amplifier:
            continue
        if len(words) - 2 != len(ports):
            raise NetlistError(f"{words[0]} has {len(words) - 2} nets, {amplifier} {len(ports)} ports")
        sides.append(Side(dict(zip(ports, words[1:-1])), words[0].lower() + "_"))
    if len(sides) != 2:
        raise NetlistError(f"{pair} holds {len(sides)} {amplifier} instances, not 2")
    return sides


def read_capacitors(text):
    """Net pair to capacitance in F, summed over the extracted capacitors."""
    couplings = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0][0] not in "cC":
            continue
        if len(words) < 4:
            raise NetlistError(f"line {number}: '{line.strip()}' is no capacitor")
        try:
            value = float(words[3])
        except ValueError:
            raise NetlistError(f"line {number}: '{words[3]}' is not a number") from None
        if value < 0:
            raise NetlistError(f"line {number}: negative capacitance {value}")
        if words[1] == words[2]:
            continue
        key = frozenset(words[1:3])
        couplings[key] = couplings.get(key, 0.0) + value
    if not couplings:
        raise NetlistError("no capacitors in the extracted netlist")
    return couplings


def twin_of(sides):
    """The net on the other side that matches a flat net; shared nets are their own twins."""
    def twin(net):
        for here, there in ((0, 1), (1, 0)):
            inner = sides[here].inner(net)
            if inner is not None and sides[there](inner) != net:
                return sides[there](inner)
        return net
    return twin


def coupling_table(couplings, sides, nets=FLOATING):
    """Rows (net, other net on side P, fF on P, fF on N) for every neighbour of either side."""
    twin = twin_of(sides)
    rows = []
    for net in nets:
        here, there = sides[0](net), sides[1](net)
        if not any(here in key for key in couplings) or not any(there in key for key in couplings):
            raise NetlistError(f"{net} of one side has no capacitance in the extracted netlist")
        others = {other for key in couplings if here in key for other in key if other != here}
        others |= {twin(other) for key in couplings if there in key for other in key if other != there}
        for other in sorted(others):
            p = couplings.get(frozenset((here, other)), 0.0) * 1e15
            n = couplings.get(frozenset((there, twin(other))), 0.0) * 1e15
            rows.append((net, other, p, n))
    return rows


def totals(couplings, sides, nets=INTERNAL):
    """Total wiring capacitance in fF of each net on both sides."""
    result = []
    for net in nets:
        values = [sum(value for key, value in couplings.items() if side(net) in key) * 1e15 for side in sides]
        result.append((net, values[0], values[1]))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", nargs="?", default="build/extracted/ringamp_pair.spice")
    parser.add_argument("--amplifier", default="circuits/ringamp.spice")
    parser.add_argument("--pair", default="circuits/ringamp_pair.spice")
    parser.add_argument("--names", nargs=2, default=["ringamp", "ringamp_pair"], metavar=("AMPLIFIER", "PAIR"),
                        help="subcircuit names of the amplifier and the pair")
    parser.add_argument("--nets", nargs="+", default=list(FLOATING), help="nets of the amplifier to compare")
    parser.add_argument("--all", action="store_true", help="list every neighbour, not only unequal ones")
    parser.add_argument("--threshold", type=float, default=0.05, help="fF below which a difference is not listed")
    args = parser.parse_args(argv)
    try:
        with open(args.amplifier) as handle:
            amplifier_text = handle.read()
        with open(args.pair) as handle:
            pair_text = handle.read()
        with open(args.extracted) as handle:
            couplings = read_capacitors(handle.read())
        sides = sides_of(amplifier_text, pair_text, *args.names)
        rows = coupling_table(couplings, sides, args.nets)
    except (OSError, NetlistError) as error:
        print(f"pair_coupling.py: {error}", file=sys.stderr)
        return 1

    print(f"{'net':<5} {'neighbour (side P)':<20} {'P fF':>8} {'N fF':>8} {'P-N fF':>8}")
    for net, other, p, n in sorted(rows, key=lambda row: -abs(row[2] - row[3])):
        if args.all or abs(p - n) >= args.threshold:
            print(f"{net:<5} {other:<20} {p:8.3f} {n:8.3f} {p - n:8.3f}")
    print()
    print(f"{'net':<5} {'P fF':>8} {'N fF':>8}")
    for net, p, n in totals(couplings, sides, [net for net in INTERNAL if any(sides[0](net) in key for key in couplings)]):
        print(f"{net:<5} {p:8.2f} {n:8.2f}")
    worst = max(rows, key=lambda row: abs(row[2] - row[3]))
    print()
    print(f"worst: {worst[0]} to {worst[1]}")
    print(f"worst_difference_ff = {abs(worst[2] - worst[3]):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
