#!/usr/bin/env python3
"""signoff's -j for this machine: one run a core, and no more whole-macro runs than memory holds."""

import argparse
import os
import sys

# peak resident size of one whole-macro deck, 4.29 GB in the CI run of 8b78472, with headroom
MACRO_RUN_KB = 4.5e6


def available_kb(meminfo):
    for line in meminfo.splitlines():
        fields = line.split()
        if fields and fields[0] == "MemAvailable:":
            if len(fields) != 3 or fields[2] != "kB" or not fields[1].isdigit():
                raise ValueError(f"unreadable line in meminfo: {line!r}")
            return int(fields[1])
    raise ValueError("meminfo has no MemAvailable line")


def jobs(cores, memory_kb):
    if cores < 1:
        raise ValueError(f"no cores: {cores}")
    by_memory = int(memory_kb // MACRO_RUN_KB)
    if by_memory < 1:
        raise ValueError(f"{memory_kb / 1e6:.1f} GB available holds no whole-macro run")
    return min(cores, by_memory)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--meminfo", default="/proc/meminfo")
    parser.add_argument("--cores", type=int, help="default: the cores this process may run on")
    args = parser.parse_args()
    cores = args.cores if args.cores is not None else len(os.sched_getaffinity(0))
    try:
        with open(args.meminfo) as handle:
            count = jobs(cores, available_kb(handle.read()))
    except (OSError, ValueError) as error:
        sys.exit(f"ci_jobs: {error}")
    print(count)


if __name__ == "__main__":
    main()
