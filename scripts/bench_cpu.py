#!/usr/bin/env python3
"""CPU seconds that every bench printed, by configuration, bench and corner."""

import pathlib
import re
import sys

CPU_LINE = re.compile(r"^\s*cpu_s\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)


def bench_cpu(root):
    """{(config, bench, corner): seconds} from every command.log under root/CONFIG/spec/BENCH/CORNER."""
    root = pathlib.Path(root)
    found = {}
    for log in sorted(root.glob("*/spec/*/**/command.log")):
        parts = log.relative_to(root).parts
        config, bench, corner = parts[0], parts[2], "/".join(parts[3:-1])
        values = CPU_LINE.findall(log.read_text(errors="replace"))
        found[(config, bench, corner)] = float(values[-1]) if values else None
    if not found:
        raise FileNotFoundError(f"no bench logs under {root}")
    return found


def main(root):
    found = bench_cpu(root)
    total = 0.0
    for (config, bench, corner), seconds in sorted(found.items()):
        if seconds is None:
            print(f"cpu: {config} {bench} {corner}: printed no cpu_s")
            continue
        total += seconds
        print(f"cpu: {config} {bench} {corner}: {seconds:.0f} s")
    print(f"cpu: benches {total:.0f} s ({total / 3600:.2f} h) by their own figures")
    return 0 if all(value is not None for value in found.values()) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff"))
