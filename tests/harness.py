"""Reporting shared by the Python test programs: one 'PASS: name' or 'FAIL: name' line a case."""
import subprocess
import sys
import traceback

failures = []
cases = []


def report(name, passed, detail=()):
    if not passed:
        for line in detail:
            print(f"    {line}")
        failures.append(name)
    print(f"{'PASS' if passed else 'FAIL'}: {name}")
    sys.stdout.flush()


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
        raise AssertionError(text)


def run_cases(expected=(AssertionError,)):
    """Run every function marked @case; an error of the expected kinds prints its text, others a traceback."""
    for function in cases:
        try:
            function()
        except Exception as error:
            detail = str(error) if isinstance(error, expected) else traceback.format_exc(limit=3)
            report(function.__name__, False, [detail.rstrip()])
        else:
            report(function.__name__, True)
    return 1 if failures else 0
