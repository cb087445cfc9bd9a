"""The closing lines of our own layout checks, and their exit status."""

import sys


def verdict(check, failures, cells):
    if failures:
        print(f"{check} check FAILED on {len(failures)} item(s):", file=sys.stderr)
        for failure in failures:
            print(f"  {failure}", file=sys.stderr)
        return 1
    print(f"{check} check passed: {cells} cells")
    return 0
