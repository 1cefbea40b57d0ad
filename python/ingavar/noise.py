"""Noise figure from .noise output."""

import math

BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0


def reference_density(source_gain, source_ohms=50.0):
    """Output noise density of the source resistor alone at 290 K."""
    return math.sqrt(4 * BOLTZMANN * REFERENCE_KELVIN * source_ohms) * source_gain


def noise_figure_db(output_density, source_gain, source_density=None, source_ohms=50.0):
    """NF in dB, against a source resistor at 290 K.

    output_density is the total output noise in V/sqrt(Hz). source_gain is the magnitude
    of the transfer from the source's open-circuit voltage to the output. source_density is
    the source resistor's own part of the output noise, at whatever temperature the simulator
    gave it; it is replaced by the 290 K part. Without it the source is taken to be at 290 K.
    """
    if output_density <= 0 or source_gain <= 0 or source_ohms <= 0:
        raise ValueError("noise density, gain and source resistance must be positive")
    reference = reference_density(source_gain, source_ohms)
    source = reference if source_density is None else source_density
    if source <= 0:
        raise ValueError("the source's own output noise must be positive")
    factor = (output_density**2 - source**2 + reference**2) / reference**2
    if factor < 1 - 1e-6:
        raise ValueError(f"output noise is below the source's own ({factor:.4f} of it); the record is inconsistent")
    return 10 * math.log10(factor)


def device_of(vector):
    """The instance that an onoise vector belongs to, and its block."""
    name = vector.split(".", 1)[1] if vector.startswith("onoise.") else vector[len("onoise_"):]
    parts = name.split(".")
    path = [part for part in parts if part.startswith("x")]
    if not path:
        return name, "board"
    if path[0] != "xdut" or len(path) < 2:
        return ".".join(path), "board"

    # an element placed in the block itself, such as an extracted wiring resistor
    if len(path) == 2:
        return ".".join(path + parts[-1:]), path[1][1:]
    return ".".join(path[:3]), path[1][1:]


def contributions(densities, source_gain, source="onoise_rsource", source_ohms=50.0):
    """F - 1 of every device and block, against the source resistor's output noise at 290 K.

    densities holds the onoise vectors of a one-point .noise run. Parts of a device's noise
    (channel, flicker, a resistor's head and body terms) are named as its total plus a suffix,
    and only totals are summed.
    """
    if source not in densities or densities[source] <= 0:
        raise ValueError(f"no output noise from the source {source}")
    reference = reference_density(source_gain, source_ohms)
    totals = [name for name in densities if name.startswith(("onoise.", "onoise_")) and name != "onoise_spectrum"]
    names = set(totals)
    totals = [name for name in totals
              if not any(name[:cut] in names for cut, letter in enumerate(name) if letter in "._")]
    devices, blocks = {}, {}
    for name in totals:
        if name == source:
            continue
        share = (densities[name] / reference) ** 2
        device, block = device_of(name)
        devices[device] = devices.get(device, 0.0) + share
        blocks[block] = blocks.get(block, 0.0) + share
    return devices, blocks
