"""Reporting shared by the Python test programs: one 'PASS: name' or 'FAIL: name' line a case."""
import contextlib
import subprocess
import sys
import traceback

failures = []
cases = []


def report(name, passed, detail=()):
    if not passed:
        for item in detail:
            for line in str(item).splitlines() or [""]:
                print(f"    {line}")
        failures.append(name)
    print(f"{'PASS' if passed else 'FAIL'}: {name}")
    sys.stdout.flush()


@contextlib.contextmanager
def guarded(name, expected=(AssertionError,)):
    """Code of one case: an exception in it is the case's FAIL line, and the program goes on.
    An error of the expected kinds prints its text, any other a traceback."""
    try:
        yield
    except Exception as error:
        detail = str(error) if isinstance(error, expected) else traceback.format_exc(limit=-4)
        report(name, False, [detail.rstrip() or type(error).__name__])


def run_program(arguments, timeout=60):
    """Exit status and output lines of a command; a time-out gives None."""
    try:
        result = subprocess.run([str(argument) for argument in arguments],
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        return None, ["timed out"]
    return result.returncode, (result.stdout + result.stderr).splitlines()


def case(function):
    cases.append(function)
    return function


def expect(condition, text=""):
    if not condition:
        if isinstance(text, (list, tuple)):
            text = "\n".join(str(line) for line in text)
        raise AssertionError(text)


def run_cases(expected=(AssertionError,)):
    """Run every function marked @case, each under guarded()."""
    for function in cases:
        with guarded(function.__name__, expected):
            function()
            report(function.__name__, True)
    return 1 if failures else 0
