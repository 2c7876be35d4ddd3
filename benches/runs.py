"""Errors, environment and ngspice runs shared by the command testbenches."""

import os
import re
import resource
import subprocess

# a failed gmin step is no failure while a later method converges, so only the
# outcome is matched
FAILURE = re.compile(r"error|aborted|timestep too small|transient op|without convergence", re.IGNORECASE)


class BenchError(Exception):
    """A simulation that failed or an output that cannot be read."""


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def check_log(name, text, failure=FAILURE):
    """The first line of an ngspice log that reports a failure, as an error."""
    for line in text.splitlines():
        if failure.search(line):
            raise BenchError(f"{name}: {line.strip()}")


def messages_of(log):
    """The file beside a run's log that holds ngspice's messages on standard error."""
    return log.with_suffix(".err")


def ngspice(folder, deck, log, failure=FAILURE):
    """Run a deck in batch mode in its folder, and return its log once it is clean.

    The log holds ngspice's standard output, which the benches parse, and its messages on
    standard error go to a file of their own: written into one file, a message such as the
    listing's truncation warning landed inside a printed line wherever the output's buffer
    ended, which moved with the length of the run's folder path."""
    messages = messages_of(log)
    with log.open("w") as output, messages.open("w") as errors:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=errors)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}, see {log} and {messages}")
    check_log(log.name, text, failure)
    check_log(messages.name, messages.read_text(errors="replace"), failure)
    return text


def run_text(log):
    """A run's output and its messages together, for the checks that look for either."""
    return log.read_text(errors="replace") + messages_of(log).read_text(errors="replace")
