"""Diode current for 10 MHz from the ring need bench"""

import math
import re
import sys

TARGET_MHZ = 10.0


def main(path):
    levels = []
    for line in open(path, encoding="utf-8"):
        match = re.match(r"\s*level_point\s+(\S+)\s+(\S+)", line)
        if match:
            current = float(match.group(1).replace("u", "e-6"))
            levels.append((current, float(match.group(2))))
    if len(levels) < 2:
        print(f"error: {path}: fewer than two current levels", file=sys.stderr)
        return 1

    # Interpolate ln f against ln I between the two levels around 10 MHz
    for (low_i, low_f), (high_i, high_f) in zip(levels, levels[1:]):
        if low_f <= TARGET_MHZ <= high_f:
            slope = math.log(high_f / low_f) / math.log(high_i / low_i)
            need = low_i * (TARGET_MHZ / low_f) ** (1 / slope)
            print(f"need_ua = {need * 1e6:.4g}")
            print(f"slope = {slope:.4g}")
            for current, freq in levels:
                print(f"freq_at_{current * 1e6:g}ua = {freq:.5g}")
            return 0
    print(f"error: {path}: 10 MHz is not bracketed by {levels}", file=sys.stderr)
    return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
