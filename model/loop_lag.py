#!/usr/bin/env python3
"""Time-stepped ideal loop with first-order lags on both integrators."""

import argparse

C1 = 15e-12
C2 = 2e-12
R2 = 100e3
RZ2 = 60e3
PERIOD = 50e-9
I_DAC = 62.5e-6
I_PEDESTAL = 3.125e-6


def simulate(iin, clocks=400, lag1=0.0, lag2=0.0, rz2=RZ2, step=0.05e-9, start=-0.13, fraction=1.0):
    """Bits of the loop for an input current iin; start is OUT1 - VCM2 at release.

    fraction is the part of the zero's step that OTA2 delivers at its loaded gain.
    """
    sink = iin / 8 + I_PEDESTAL
    out1_ideal = out1 = start
    charge2 = out2 = 0.0
    bit = 0
    bits = []
    half = int(round(PERIOD / 2 / step))
    for _ in range(clocks):
        for high in (True, False):
            for _ in range(half):
                # Integrate the net current into SUM on C1, inverted at OUT1
                into_sum = (I_DAC if high and bit else 0.0) - sink
                out1_ideal -= into_sum / C1 * step
                out1 = out1_ideal if lag1 == 0 else out1 + (out1_ideal - out1) * step / lag1

                # Second integrator with its zero, inverted at OUT2
                current = out1 / R2
                charge2 += current / C2 * step
                target = -(charge2 + current * rz2 * fraction)
                out2 = target if lag2 == 0 else out2 + (target - out2) * step / lag2

            # Decide at the falling edge, for the next high phase
            if high:
                bit = 1 if out2 < 0 else 0
                bits.append(bit)
    return bits


def longest_run(bits):
    longest = current = 1
    for previous, bit in zip(bits, bits[1:]):
        current = current + 1 if bit == previous else 1
        longest = max(longest, current)
    return longest


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--iin", type=float, default=100e-6)
    parser.add_argument("--lag1", type=float, nargs="*", default=[0, 5e-9, 10e-9, 20e-9])
    parser.add_argument("--lag2", type=float, nargs="*", default=[0, 5e-9, 10e-9, 20e-9])
    parser.add_argument("--rz2", type=float, default=RZ2)
    parser.add_argument("--fraction", type=float, default=1.0)
    args = parser.parse_args()
    print(f"r = {args.rz2 * C2 / PERIOD:.2f}, zero step fraction {args.fraction:.2f}")
    print("lag1_ns lag2_ns density longest_run (after 100 clocks)")
    for lag1 in args.lag1:
        for lag2 in args.lag2:
            bits = simulate(args.iin, lag1=lag1, lag2=lag2, rz2=args.rz2, fraction=args.fraction)[100:]
            print(f"{lag1 * 1e9:7.0f} {lag2 * 1e9:7.0f} {sum(bits) / len(bits):7.3f} {longest_run(bits):4d}")


if __name__ == "__main__":
    main()
