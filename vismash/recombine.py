"""Digital recombination of the stage codes"""

import numpy as np

FLASH_BITS = 8
QUANT2_BITS = 4
FLASH_DELAY = 2


def code_from_bits(bits, width):
    """Thermometer bits (one row per sample, bit 0 first) to a signed code centred on zero."""
    bits = np.asarray(bits)
    if bits.ndim != 2 or bits.shape[1] != width:
        raise ValueError(f"expected {width} bits a sample, got shape {bits.shape}")
    if not np.isin(bits, (0, 1)).all():
        raise ValueError("a bit is neither 0 nor 1")
    return bits.sum(axis=1).astype(int) - width // 2


def recombine(t1, t2, bypass=False):
    """Y(n) = 2 K1(n-2) + K2(n), in units of Vref/8; the first two outputs use K1 = 0."""
    k2 = code_from_bits(t2, QUANT2_BITS)
    k1 = np.zeros_like(k2) if bypass else code_from_bits(t1, FLASH_BITS)
    if k1.size != k2.size:
        raise ValueError(f"{k1.size} flash codes against {k2.size} second-stage codes")
    delayed = np.concatenate([np.zeros(FLASH_DELAY, dtype=int), k1[:-FLASH_DELAY]])
    return 2 * delayed + k2


def recombine_cycles(t1, t2, bypass, rst_n):
    """Output y of the recombination logic after each rising clk edge, from the pins at that edge.

    Cycles before the first are taken as reset. Sample n is taken at edge n and appears on y after
    edge n + 1. Bypass applies to a sample as the pin was at the edge before it. The first two samples
    after reset give 0, as do the first two samples taken after a change of that bypass state.
    """
    k2 = code_from_bits(t2, QUANT2_BITS)
    k1 = code_from_bits(t1, FLASH_BITS)
    bypass = np.asarray(bypass)
    rst_n = np.asarray(rst_n)
    count = k1.size
    if k2.size != count or bypass.shape != (count,) or rst_n.shape != (count,):
        raise ValueError(f"t1, t2, bypass and rst_n differ in length "
                         f"({count}, {k2.size}, {bypass.shape}, {rst_n.shape})")
    for name, pins in (("bypass", bypass), ("rst_n", rst_n)):
        if not np.isin(pins, (0, 1)).all():
            raise ValueError(f"{name} has a value other than 0 and 1")

    # Pad the history with reset
    pad = 3
    running = np.concatenate([np.zeros(pad, dtype=int), rst_n.astype(int)])
    pins = np.concatenate([np.zeros(pad, dtype=int), bypass.astype(int)])
    k1 = np.concatenate([np.zeros(pad, dtype=int), k1])

    # Synchronise bypass through two registers that reset clears
    synchronised = np.zeros_like(pins)
    synchronised[1:] = running[1:] * running[:-1] * pins[:-1]
    k1 = np.where(synchronised == 1, 0, k1)

    # Take sample n = i - 1 with its flash code from n - 2
    y = np.zeros(count, dtype=int)
    for i in range(count):
        edge = i + pad
        n = edge - 1
        if not running[edge - 3:edge + 1].all():
            continue
        window = synchronised[n - 2:n + 1]
        if window.min() != window.max():
            continue
        y[i] = 2 * k1[n - 2] + k2[i - 1]
    return y
