# ------------------------------------------------------------------------------
# prbs.py   PRBS7 and PRBS15 bit strings
# ------------------------------------------------------------------------------

import sys

# order: feedback taps of x^order + x^tap + 1
TAPS = {7: 6, 15: 14}


def prbs(order, length=None):
    if order not in TAPS:
        raise ValueError(f"PRBS order {order} not supported (have {sorted(TAPS)})")
    period = 2**order - 1
    if length is None:
        length = period
    if length < 1:
        raise ValueError(f"length {length} must be positive")

    # Fibonacci register, seed all ones. Stage 1 is bit 0, the output is
    # the last stage, so the string starts with the seed.
    tap = TAPS[order]
    state = period
    bits = []
    for _ in range(length):
        out = (state >> (order - 1)) & 1
        feedback = out ^ ((state >> (tap - 1)) & 1)
        state = ((state << 1) | feedback) & period
        bits.append("1" if out else "0")
    return "".join(bits)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 2):
        print("usage: python3 -m leeward.prbs ORDER [LENGTH]", file=sys.stderr)
        return 2
    try:
        order = int(argv[0])
        length = int(argv[1]) if len(argv) == 2 else None
        print(prbs(order, length))
    except ValueError as error:
        print(f"leeward.prbs: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
