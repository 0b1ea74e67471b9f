#!/usr/bin/env python3
# Ovaleye bench processes: one run to its end, with its CPU time

import os
import subprocess
import time


class TimeOut(Exception):
    pass


class Failure(Exception):
    pass


def figure(text, name):
    """The last value printed as 'name = number' in an ngspice or bench log."""
    found = [(line.split("=", 1)[1].split() or [""])[0] for line in text.split("\n")
             if line.split("=", 1)[0].strip().lower() == name.lower() and "=" in line]
    if not found:
        raise Failure(f"the log printed no {name}")
    try:
        return float(found[-1])
    except ValueError:
        raise Failure(f"{name} is not a number: {found[-1]}") from None


def cores():
    """Cores this process may run on, as nproc counts them."""
    return max(1, len(os.sched_getaffinity(0)))


def run(command, folder, log, environment=None, minutes=30):
    """Run one process to its end, its output into log, and return its exit code and the CPU
    seconds (user and system) of it and its children. Raises TimeOut after minutes of wall time."""
    with open(log, "w") as stream:
        process = subprocess.Popen(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL, env=environment)
        deadline = time.time() + minutes * 60
        while True:
            pid, status, usage = os.wait4(process.pid, os.WNOHANG)
            if pid:
                break
            if time.time() > deadline:
                process.kill()
                os.wait4(process.pid, 0)
                raise TimeOut(f"{command[0]} had not finished after {minutes} minutes; see {log}")
            time.sleep(0.2)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime
