"""Floating conductors taken out of a capacitance netlist."""

from collections import defaultdict

import numpy

# Couplings below this are left out of the reduced netlist
LEAST_FARADS = 1e-21


class ReductionError(RuntimeError):
    """A capacitor network that cannot be reduced."""


def components(capacitors, floating):
    """Groups of floating nets joined by capacitors, each a sorted list."""
    parent = {net: net for net in floating}

    def root(net):
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for first, second, _ in capacitors:
        if first in parent and second in parent:
            parent[root(first)] = root(second)
    groups = defaultdict(list)
    for net in floating:
        groups[root(net)].append(net)
    return [sorted(group) for group in groups.values()]


def eliminate(capacitors, kept):
    """Capacitors between kept nets once every other net, which only capacitors touch, is eliminated.

    A floating conductor holds no charge, so each group of them is removed exactly by the Schur
    complement of the capacitance matrix, C_kk - C_kf inv(C_ff) C_fk. A group with no capacitor to a
    kept net carries no charge from the circuit and is dropped. Returns the capacitors as
    (first, second, farads), merged per pair, and the count of nets eliminated.
    """
    kept = set(kept)
    for first, second, farads in capacitors:
        if not farads >= 0:
            raise ReductionError(f"the capacitor {first} to {second} has {farads} F")
    floating = sorted({net for first, second, _ in capacitors for net in (first, second)} - kept)

    # Direct couplings between kept nets
    pairs = defaultdict(float)
    for first, second, farads in capacitors:
        if first != second and first in kept and second in kept:
            pairs[tuple(sorted((first, second)))] += farads

    # Each floating group through its Schur complement
    touching = defaultdict(list)
    for first, second, farads in capacitors:
        if first == second:
            continue
        if first not in kept:
            touching[first].append((second, farads))
        if second not in kept:
            touching[second].append((first, farads))
    for group in components(capacitors, floating):
        index = {net: number for number, net in enumerate(group)}
        neighbours = sorted({other for net in group for other, _ in touching[net] if other in kept})
        if not neighbours:
            continue
        column = {net: number for number, net in enumerate(neighbours)}
        inner = numpy.zeros((len(group), len(group)))
        outer = numpy.zeros((len(group), len(neighbours)))
        for net in group:
            row = index[net]
            for other, farads in touching[net]:
                inner[row, row] += farads
                if other in index:
                    inner[row, index[other]] -= farads
                else:
                    outer[row, column[other]] -= farads
        try:
            solved = numpy.linalg.solve(inner, outer)
        except numpy.linalg.LinAlgError as error:
            raise ReductionError(f"the floating group of {group[0]} cannot be solved: {error}") from error
        # Off-diagonal terms of -C_kf inv(C_ff) C_fk are the added couplings, with the sign of a Maxwell matrix
        added = outer.T @ solved
        for row, first in enumerate(neighbours):
            for col in range(row + 1, len(neighbours)):
                farads = added[row, col]
                if farads > LEAST_FARADS:
                    pairs[(first, neighbours[col])] += farads
    reduced = [(first, second, farads) for (first, second), farads in sorted(pairs.items()) if farads > LEAST_FARADS]
    return reduced, len(floating)
