import os
import subprocess
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def unit_tests():
    suite = unittest.defaultTestLoader.discover(os.path.join(ROOT, "tests"), top_level_dir=ROOT)
    result = unittest.TextTestRunner(verbosity=1).run(suite)
    failed = len(result.failures) + len(result.errors)
    return result.testsRun - failed, failed


def command_test(name, command, expect):
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    output = run.stdout + run.stderr
    good = run.returncode == 0 and all(line in output.splitlines() for line in expect)
    print(f"{'ok  ' if good else 'FAIL'} {name}")
    if not good:
        print(output[-2000:])
    return good


def main():
    sys.path.insert(0, ROOT)
    passed, failed = unit_tests()
    commands = [
        ("configuration reads", ["signoff", "validate", "signoff/arrcyc.toml"], []),
        ("sequencer reset test", ["make", "-s", "seq_reset"], ["unknown_outputs = 0"]),
        ("sequencer bench", ["make", "-s", "seq_tb"], ["failures = 0"]),
    ]
    for name, command, expect in commands:
        if command_test(name, command, expect):
            passed += 1
        else:
            failed += 1
    print(f"{passed} passed, {failed} failed")
    return 0 if failed == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
