#!/usr/bin/env python3
"""Print the CPU time that the calling ngspice has used so far, for the run logs.

A deck ends its .control section with `shell python3 $ROOT/benches/cpu_time.py`. ngspice's own
`rusage` gives wall time only, which counts the waits of a loaded machine; this reads the kernel's
count for the nearest ngspice process above this one. benches/run_times.py adds the lines up.
"""
import os
import sys


def stat(pid):
    with open(f"/proc/{pid}/stat") as handle:
        text = handle.read()
    name = text[text.index("(") + 1:text.rindex(")")]
    fields = text[text.rindex(")") + 2:].split()
    return name, int(fields[1]), int(fields[11]) + int(fields[12])  # comm, ppid, utime + stime


def main():
    pid = os.getppid()
    while pid > 1:
        name, parent, ticks = stat(pid)
        if name == "ngspice":
            print(f"ngspice cpu time: {ticks / os.sysconf('SC_CLK_TCK'):.1f} s", flush=True)
            return 0
        pid = parent
    print("cpu_time.py: no ngspice process above this one", file=sys.stderr)
    return 1


if __name__ == "__main__":
    sys.exit(main())
