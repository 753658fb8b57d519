"""Primitive cells at the relaxation clock tile's sizes."""

from aeglay import cells
from aeglay.blocks import relaxation_clock as block
from aeglay.layout import cap_array, mos_mirror, npn_group, resistor_array


def tail_mirror(layout):
    return mos_mirror.build(layout, block.tail_mirror_size())


def tail_sources(layout):
    return mos_mirror.build(layout, block.tail_sources_size())


def bias_mirror(layout):
    return mos_mirror.build(layout, block.bias_mirror_size())


def cascode_pair(layout):
    return npn_group.build(layout, block.cascode_pair_size())


def follower_clamps(layout):
    return npn_group.build(layout, block.follower_clamps_size())


def reference_npn(layout):
    return npn_group.build(layout, block.reference_npn_size())


def bias_npn(layout):
    return npn_group.build(layout, block.bias_npn_size())


def load_strings(layout):
    return resistor_array.build(layout, block.load_strings_size())


def reference_resistor(layout):
    return resistor_array.build(layout, block.reference_resistor_size())


def timing_cap(layout):
    return cap_array.build(layout, block.timing_cap_size())


def cascode_resistor(layout):
    return resistor_array.build_folded(layout, block.cascode_resistor_size())


def npn_pair(layout):
    return npn_group.build(layout, cells.npn_pair_group())
