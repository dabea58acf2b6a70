"""Print the CPU time of the ngspice process that runs this script, as `cpu_s = N`.

ngspice keeps its own CPU time out of reach of vectors, so a deck's control block ends with
`shell python3 $ROOT/scripts/cpu_seconds.py`. The shell command runs under a shell whose
parent is ngspice, or directly under ngspice; the time is read from /proc.
"""

import os


def fields(pid):
    """The fields of /proc/PID/stat after the command name."""
    with open(f"/proc/{pid}/stat") as stat:
        return stat.read().rsplit(")", 1)[1].split()


def comm(pid):
    with open(f"/proc/{pid}/comm") as name:
        return name.read().strip()


def main():
    pid = os.getppid()
    if comm(pid) != "ngspice":
        pid = int(fields(pid)[1])
    if comm(pid) != "ngspice":
        raise SystemExit("cpu_seconds: not started by ngspice")
    stat = fields(pid)
    seconds = (int(stat[11]) + int(stat[12])) / os.sysconf("SC_CLK_TCK")
    print(f"cpu_s = {seconds:.1f}")


if __name__ == "__main__":
    main()
