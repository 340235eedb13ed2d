#!/usr/bin/env python3
"""Reset test of ctrl_top in Icarus: prints unknown_outputs = N."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from lugvane import logic  # noqa: E402


def main(argv):
    if len(argv) != 2:
        print("usage: logic_reset.py BUILD_DIR", file=sys.stderr)
        return 2
    try:
        image = os.path.join(argv[1], "reset.vvp")
        if not os.path.isfile(image):
            image = logic.build("reset", argv[1])
        result = logic.figures(logic.run(image), ["unknown_outputs"])
    except logic.LogicError as error:
        print(f"logic_reset: {error}", file=sys.stderr)
        return 1
    print(f"unknown_outputs = {result['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
