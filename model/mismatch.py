import dataclasses

from .dac import draw_errors


def draw(channel, rng):
    """One mismatch sample: the DAC's unit cells, the cells' averager offsets, the mean's offset and the
    comparator's random offset, each about the channel's systematic value."""
    error_a, error_b = draw_errors(channel.dac, rng)
    dac = dataclasses.replace(channel.dac, error_a=error_a, error_b=error_b)
    cell = channel.geomean
    offsets = tuple(1e-3 * (cell.offset_mv + rng.normal(0.0, cell.sigma_mv)) for _ in range(2))
    averager = dataclasses.replace(
        channel.averager, offset_mv=channel.averager.offset_mv + rng.normal(0.0, channel.averager.sigma_mv))
    comparator = dataclasses.replace(
        channel.comparator, offset_mv=channel.comparator.offset_mv + rng.normal(0.0, channel.comparator.sigma_mv))
    return dataclasses.replace(channel, dac=dac, averager=averager, comparator=comparator, cell_offset_v=offsets)
