import sys

from bench import BenchError

failures = []
count = 0


def check(name, condition):
    global count
    count += 1
    if not condition:
        failures.append(name)


def close(name, value, expected, tolerance):
    check(f"{name}: {value!r} against {expected!r}", abs(value - expected) <= tolerance * abs(expected))


def fails(name, action, text=""):
    try:
        action()
    except BenchError as error:
        check(name, text in str(error))
        return
    check(name + " (no failure)", False)


def report():
    for name in failures:
        print(f"# failed: {name}")
    print(f"{count - len(failures)} passed, {len(failures)} failed")
    sys.exit(1 if failures else 0)
