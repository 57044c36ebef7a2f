"""Frequency table of a corner file"""

import argparse
import sys

from . import frequencies, read_corner


def main():
    parser = argparse.ArgumentParser(prog="python3 -m model.table", description="frequency at every trim code")
    parser.add_argument("corner", help="corner file written by the model bench")
    arguments = parser.parse_args()
    try:
        params = read_corner(arguments.corner)
        table = frequencies(params)
    except ValueError as error:
        sys.exit(f"model.table: {error}")
    for code, hertz in enumerate(table):
        print(f"{code} {hertz:.6f}")


if __name__ == "__main__":
    main()
